tektrs pump: deep n-well bias from EN rising, transient of the switch
* The switch (tektrs_sw: rf, drv, pump; the top less its controller) in the Tx state:
* tx1 and tx2 come from the bench, both high (TX high). Ports 1-3 in 50 ohm, trim code 4
* (t2 t1 t0 = 1 0 0, mid-range), CLK a 25 MHz square and the pump's EN from the bench.
* EN rises at 20 ns. vdd feeds the pump and the gate drivers only: TX and the trim pins
* have their own sources, so i(Vdd) is the supply-current row's current.
* Start from a discharged pump: every pump node (the stages, their wells, the linear
* stage's vg and oe) and both deep n-wells are set to 0 V by .ic (not uic: the operating
* point at t = 0 is solved with those nodes held at 0, so the supplies and the logic
* start settled, the pump in its off mode). The stage-1 p-wells pull the flying nodes
* up within a diode of VDD, and the wells' pre-biases pull the wells up to within
* 0.2-0.35 V of VDD, in the first nanoseconds, as they would in silicon; the forward
* biases are judged from EN on.
* rsub at its estimate: from 20 to 6500 ohm every figure here moves by less than 3 mV
* (the wells sit reverse-biased several volts above the substrate).
* 6 us: at least three regulation cycles at ff (the architecture, Benches): from 2 us
* after EN to the end, 9 at ff_cold, 7 at ff_hot, 8 at tt, 6 at ss_cold and at ss_hot
* (reg_cycles_n; signoff sim ... pump --corner <each> --samples 0, the off mode's and
* the soft start's design runs).
* Prints (the architecture, Benches; design review R1, R2, R5; the design review of the
* first cut, F2, F5, F7):
*   vdnw_v twice: least, then greatest, of dnw1 and dnw2 from 2 us after EN to the end
*   idd_ua     mean current from vdd over whole regulation cycles after 2 us (between
*              the first and the last restart of the clock, from the transient)
*   n1_v n2_v  the stage outputs at 2 us after EN; dnw1_2us_v, dnw2_2us_v likewise
*   t_ok_us    EN to dnw_ok (READY) rising
*   t_33_us    EN to both deep n-wells at 3.3 V (the architecture's start-up budget: 1 us)
*   vdnw_max_v greatest voltage on any pump node (output, stage outputs, flying nodes,
*              gate doublers, transfer switches' n-wells) over the whole run (5 V devices)
*   reg_cycles_n  regulation cycles (clock restarts) averaged in idd_ua
*   overshoot_v   each burst: VDNW's peak past its stop point (where the stop tap
*              passes vref), less VDNW there; the greatest over the bursts
*   overshoot_run_v  each burst: VDNW's peak after run falls (the clock stops), less
*              VDNW at that instant; the greatest over the bursts
*   ripple_v   greatest less least of VDNW from the first stop to the end
*   bursts_n   the bursts that overshoot_v looked at (stops of the clock)
*   mim_max_v  greatest voltage across the plates of any MIM of the pump (the kit's
*              documented range: 5.0 V)
*   mos5_max_v greatest voltage between any two terminals of any 5 V device of the pump
*              (g5v0d10v5; the project's row: 5.5 V)
*   res_max_v  greatest voltage across any res_high_po of the pump, the divider's
*              among them (the kit's documented range: 5.0 V)
*   pfwd_v     greatest forward bias of the listed pump junctions (ja to jb below),
*              whose emitters would inject into the substrate, from EN rising to the
*              end (the start from a discharged pump included; row 0.3 V; the review of
*              the signed-off design, S4): the p+ nodes of the transfer PMOS, the
*              start-up diodes and the gate doublers (the flying nodes, n1, n2, h1a to
*              h2b, which the well-bias rectifiers' channels join) to wb1 and wb2, vdnw
*              and vg to the linear stage's n-well on n2, and stage 2's isolated p-well
*              (on n1) to its deep n-well (wb2); stage 1's p-well and deep n-well both
*              sit on vdd. Not in the list: the rectifiers' bootstrapped gates ga1, gb1
*              (the clamp pair's p+ drains in wb1) and ga2, gb2 (in wb2), which
*              forward-bias to their well past 0.3 V at the first clock edge of every
*              start (failing; in the pending list)
*   pfwd_run_v the same from READY rising to the end: every restart of the regulation
*   wb1_sub_v  greatest voltage of stage 1's PMOS n-well (wb1) to the substrate over
*              the whole run; wb2_sub_v stage 2's PMOS n-well and its NMOS' isolating
*              deep n-well (wb2), n2_sub_v the linear stage's n-well (n2), vdd_sub_v the
*              rest (stage 1's deep n-well and the 1.8 V PMOS n-wells on vdd; the
*              bandgap's PNPs sit in n-wells on vss). The kit's documented range for its
*              diodes, 5.0 V (S5)
* The other device figures are over the whole run, from the discharged start.

.include ../ip/tektrs_sw.spice

.param ten = 20n
.param rsub_est = 200
* wellcj: 0 (the default) the kit's well diodes as DC-only copies, for the drawn core's
* extraction; 1 in full, for a schematic run (--schematic --at wellcj=1)
.param wellcj = 0

Vdd   vdd   0 {vdd}
Vtx   tx    0 {vdd}
Ven   en    0 pulse(0 {vdd} {ten} 1n 1n 1 2)
Vclk  clk   0 pulse(0 {vdd} 0 200p 200p 19.8n 40n)
Vt0   t0    0 0
Vt1   t1    0 0
Vt2   t2    0 {vdd}
* a named 0 V node, for the device figures' pairs to ground
Vz    nz    0 0
Rl1   p1    0 50
Rl2   p2    0 50
Rl3   p3    0 50

Xdut p1 p2 p3 tx tx en clk t0 t1 t2 ready vdd 0 tektrs_sw rsub={rsub_est} wellcj={wellcj}

.ic v(xdut.vdnw)=0 v(xdut.xrf.dnw1)=0 v(xdut.xrf.dnw2)=0
+ v(xdut.xpump.n1)=0 v(xdut.xpump.n2)=0
+ v(xdut.xpump.f1a)=0 v(xdut.xpump.f1b)=0 v(xdut.xpump.f2a)=0 v(xdut.xpump.f2b)=0
+ v(xdut.xpump.h1a)=0 v(xdut.xpump.h1b)=0 v(xdut.xpump.h2a)=0 v(xdut.xpump.h2b)=0
+ v(xdut.xpump.wb1)=0 v(xdut.xpump.wb2)=0 v(xdut.xpump.vg)=0 v(xdut.xpump.oe)=0

.control
set num_threads=1
* KLU: the figures of ngspice's default solver within 1 mV at tt, in less time (design
* runs of pump, pump_mc and pump_off)
option klu
save v(en) v(ready) i(vdd) v(vdd) v(nz) v(xdut.xrf.dnw1) v(xdut.xrf.dnw2) v(xdut.vdnw)
+ v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.run) v(xdut.xpump.p1) v(xdut.xpump.p2)
+ v(xdut.xpump.f1a) v(xdut.xpump.f1b) v(xdut.xpump.f2a) v(xdut.xpump.f2b)
+ v(xdut.xpump.h1a) v(xdut.xpump.h1b) v(xdut.xpump.h2a) v(xdut.xpump.h2b)
+ v(xdut.xpump.wb1) v(xdut.xpump.wb2)
+ v(xdut.xpump.nb) v(xdut.xpump.vref) v(xdut.xpump.ts) v(xdut.xpump.tr)
+ v(xdut.xpump.tk) v(xdut.xpump.tf) v(xdut.xpump.vrn) v(xdut.xpump.treg) v(xdut.xpump.vg)
+ v(xdut.xpump.oe) v(xdut.xpump.vbg) v(xdut.xpump.og) v(xdut.xpump.qa) v(xdut.xpump.qb) v(xdut.xpump.bb)
+ v(xdut.xpump.nbb) v(xdut.xpump.cl1) v(xdut.xpump.cl2) v(xdut.xpump.cb1) v(xdut.xpump.cb2)
+ v(xdut.xpump.hd) v(xdut.xpump.hm) v(xdut.xpump.sg) v(xdut.xpump.sm) v(xdut.xpump.vdrv)
+ v(xdut.xpump.ga1) v(xdut.xpump.gb1) v(xdut.xpump.ga2) v(xdut.xpump.gb2) v(xdut.xpump.q1)
+ v(xdut.xpump.q1n) v(xdut.xpump.q2) v(xdut.xpump.q2n) v(xdut.xpump.stq)
tran 0.2n 6.02u 0 1n
* start-up and regulation for the datasheet's plot (the output and READY only)
set wr_singlescale
set wr_vecnames
wrdata pump_vdnw.txt v(xdut.vdnw) v(ready)

* the measures write into meas.log in the run folder; only the figures below are printed
* time of EN's edge, and of 2 us after it
meas tran t_en when v(en)=0.9 rise=1 >> meas.log
let t2u = t_en + 2u

* --- the bias row: least and greatest of both deep n-wells from 2 us on -------------
meas tran dnw1_lo min v(xdut.xrf.dnw1) from=$&t2u to=6.02u >> meas.log
meas tran dnw2_lo min v(xdut.xrf.dnw2) from=$&t2u to=6.02u >> meas.log
meas tran dnw1_hi max v(xdut.xrf.dnw1) from=$&t2u to=6.02u >> meas.log
meas tran dnw2_hi max v(xdut.xrf.dnw2) from=$&t2u to=6.02u >> meas.log
let vlo = dnw1_lo
if dnw2_lo < vlo
  let vlo = dnw2_lo
end
let vhi = dnw1_hi
if dnw2_hi > vhi
  let vhi = dnw2_hi
end
echo "vdnw_v = $&vlo"
echo "vdnw_v = $&vhi"

* --- stage outputs and wells at 2 us (design review R1) --------------------------------
meas tran n1_2u find v(xdut.xpump.n1) at=$&t2u >> meas.log
meas tran n2_2u find v(xdut.xpump.n2) at=$&t2u >> meas.log
meas tran dnw1_2u find v(xdut.xrf.dnw1) at=$&t2u >> meas.log
meas tran dnw2_2u find v(xdut.xrf.dnw2) at=$&t2u >> meas.log
echo "n1_v = $&n1_2u"
echo "n2_v = $&n2_2u"
echo "dnw1_2us_v = $&dnw1_2u"
echo "dnw2_2us_v = $&dnw2_2u"

* --- EN to dnw_ok ----------------------------------------------------------------------
meas tran t_rdy when v(ready)=0.9 rise=1 >> meas.log
let tok = (t_rdy - t_en)*1e6
echo "t_ok_us = $&tok"
meas tran t_d1 when v(xdut.xrf.dnw1)=3.3 rise=1 >> meas.log
meas tran t_d2 when v(xdut.xrf.dnw2)=3.3 rise=1 >> meas.log
let t33 = t_d1
if t_d2 > t33
  let t33 = t_d2
end
let t33 = (t33 - t_en)*1e6
echo "t_33_us = $&t33"

* --- greatest pump node voltage (design review R5) -----------------------------------
* over the whole run: the output, the stage outputs, the flying nodes and the gate doublers
let pv = vecmax(v(xdut.vdnw))
foreach nd n1 n2 f1a f1b f2a f2b h1a h1b h2a h2b wb1 wb2
  let pn = vecmax(v(xdut.xpump.$nd))
  if pn > pv
    let pv = pn
  end
end
echo "vdnw_max_v = $&pv"

* --- supply current over whole regulation cycles --------------------------------------
* a regulation cycle runs from one restart of the gated clock (run rising) to the next;
* average i(Vdd) from the first restart after 2 us to the last one in the run
meas tran t_ra when v(xdut.xpump.run)=0.9 rise=1 td=$&t2u >> meas.log
meas tran t_rb when v(xdut.xpump.run)=0.9 rise=last >> meas.log
meas tran iavg avg i(vdd) from=$&t_ra to=$&t_rb >> meas.log
let idd = -iavg*1e6
echo "idd_ua = $&idd"
let rb = v(xdut.xpump.run) gt 0.9
let np = length(rb)
let rb0 = rb[0,np-2]
let rb1 = rb[1,np-1]
let tm1 = time[1,np-1]
let ups = (rb1 gt rb0) and (tm1 gt t_ra + 1n) and (tm1 le t_rb + 1n)
let ncyc = floor(mean(ups)*length(ups) + 0.5)
echo "reg_cycles_n = $&ncyc"

* --- bursts: overshoot past each stop, and the ripple (the design review of the first
* cut, F2) ---------------------------------------------------------------------------
* the stops (run falling) after EN counted on the samples, then each read by meas: so no
* measure looks for a stop that isn't there. A burst runs from EN, or from the restart
* before its stop, to 400 ns after its stop. Its stop point is where the stop tap ts
* first passes vref in the burst (where an ideal comparator would stop the clock);
* overshoot: VDNW's peak after it, less VDNW there. Should ts never pass vref (an
* offset that stops the clock early), the burst's overshoot counts as 0.
* overshoot_run: VDNW's peak after run falls, less VDNW at run's fall.
let vh = v(vdd)[0]/2
let rh = v(xdut.xpump.run) gt vh
let rh0 = rh[0,np-2]
let rh1 = rh[1,np-1]
let dn = (rh0 gt rh1) and (tm1 gt t_en)
let nst = floor(mean(dn)*length(dn) + 0.5)
if nst < 1
  echo "no stop of the clock in the run: overshoot and ripple can't be measured"
  quit 1
end
let tend = time[np-1]
let dts = v(xdut.xpump.ts) - v(xdut.xpump.vrn)
let ov = 0
let ovr = 0
let tb = t_en
let k = 1
while k <= nst
  set kk = "$&k"
  meas tran tst when v(xdut.xpump.run)=$&vh fall=$kk >> meas.log
  let tw = tst + 400n
  if tw > tend
    let tw = tend
  end
  meas tran vst find v(xdut.xpump.n2) at=$&tst >> meas.log
  meas tran vpr max v(xdut.xpump.n2) from=$&tst to=$&tw >> meas.log
  if vpr - vst > ovr
    let ovr = vpr - vst
  end
  let inw = (time ge tb) and (time le tw)
  let pass = vecmax((dts gt 0)*inw)
  if pass > 0
    meas tran tx when v(xdut.xpump.ts)=v(xdut.xpump.vrn) rise=1 td=$&tb >> meas.log
    meas tran vx find v(xdut.xpump.n2) at=$&tx >> meas.log
    meas tran vpk max v(xdut.xpump.n2) from=$&tx to=$&tw >> meas.log
    if vpk - vx > ov
      let ov = vpk - vx
    end
  end
  if k = 1
    let tfirst = tst
  end
  if k < nst
    meas tran tb when v(xdut.xpump.run)=$&vh rise=1 td=$&tst >> meas.log
  end
  let k = k + 1
end
echo "overshoot_v = $&ov"
echo "overshoot_run_v = $&ovr"
meas tran rmax max v(xdut.vdnw) from=$&tfirst to=$&tend >> meas.log
meas tran rmin min v(xdut.vdnw) from=$&tfirst to=$&tend >> meas.log
let rip = rmax - rmin
echo "ripple_v = $&rip"
echo "bursts_n = $&nst"

* --- device voltages against the kit's documented ranges (F5) and the junctions of the
* transfer switches' n-wells (F7). Each pair of lists holds node pairs, first and second.
* MIMs: every one of the pump, in its netlist's order (the reference's, the dividers'
* speed-up capacitors, the output's, the clock-loss and hold timers', the soft start's,
* the flying capacitors and gate doublers on their drivers, the rectifiers' bootstrap
* capacitors, the well biases', the reservoirs)
set ma = ( xdut.xpump.og xdut.xpump.vref xdut.xpump.vbg xdut.xpump.vrn xdut.vdnw xdut.xpump.treg xdut.xpump.n2 xdut.xpump.ts xdut.vdnw xdut.xpump.cl1 xdut.xpump.cl2 xdut.xpump.hd xdut.xpump.sg xdut.xpump.vdrv xdut.xpump.f1a xdut.xpump.f1b xdut.xpump.h1a xdut.xpump.h1b xdut.xpump.ga1 xdut.xpump.gb1 xdut.xpump.wb1 xdut.xpump.n1 xdut.xpump.f2a xdut.xpump.f2b xdut.xpump.h2a xdut.xpump.h2b xdut.xpump.ga2 xdut.xpump.gb2 xdut.xpump.wb2 xdut.xpump.n2 )
set mb = ( xdut.xpump.vbg nz nz nz xdut.xpump.treg nz xdut.xpump.ts nz nz nz nz nz nz nz xdut.xpump.p1 xdut.xpump.p2 xdut.xpump.p1 xdut.xpump.p2 xdut.xpump.q2 xdut.xpump.q2n vdd nz xdut.xpump.p2 xdut.xpump.p1 xdut.xpump.p2 xdut.xpump.p1 xdut.xpump.q1 xdut.xpump.q1n xdut.xpump.n1 vdd )
* res_high_po: every one of the pump
set ra = ( vdd xdut.xpump.vbg xdut.xpump.vbg xdut.xpump.bb xdut.xpump.vbg xdut.xpump.vref xdut.xpump.vbg xdut.xpump.vrn xdut.xpump.treg xdut.xpump.tk xdut.xpump.tf xdut.vdnw xdut.xpump.ts xdut.xpump.tr xdut.xpump.n2 xdut.xpump.cb1 xdut.xpump.cb2 xdut.xpump.hd xdut.xpump.sg )
set rb = ( xdut.xpump.nbb xdut.xpump.qa xdut.xpump.bb xdut.xpump.qb xdut.xpump.vref nz xdut.xpump.vrn nz nz xdut.xpump.treg xdut.xpump.tk xdut.xpump.tf nz xdut.xpump.ts xdut.xpump.tr xdut.xpump.cl1 xdut.xpump.cl2 xdut.xpump.hm xdut.xpump.sm )
* 5 V devices: every pair of distinct terminals of every g5v0d10v5 and nfet_05v0_nvt
* of the pump
set qa = ( xdut.xpump.f1a xdut.xpump.f1a xdut.xpump.f1a xdut.xpump.f1a xdut.xpump.f1a xdut.xpump.f1b xdut.xpump.f1b xdut.xpump.f1b xdut.xpump.f1b xdut.xpump.f2a xdut.xpump.f2a xdut.xpump.f2a xdut.xpump.f2a xdut.xpump.f2a xdut.xpump.f2b xdut.xpump.f2b xdut.xpump.f2b xdut.xpump.f2b xdut.xpump.ga1 xdut.xpump.ga1 xdut.xpump.ga1 xdut.xpump.ga1 xdut.xpump.ga1 xdut.xpump.ga1 xdut.xpump.ga2 xdut.xpump.ga2 xdut.xpump.ga2 xdut.xpump.ga2 xdut.xpump.ga2 xdut.xpump.ga2 xdut.xpump.gb1 xdut.xpump.gb1 xdut.xpump.gb1 xdut.xpump.gb1 xdut.xpump.gb1 xdut.xpump.gb2 xdut.xpump.gb2 xdut.xpump.gb2 xdut.xpump.gb2 xdut.xpump.gb2 xdut.xpump.h1a xdut.xpump.h1a xdut.xpump.h1a xdut.xpump.h1b xdut.xpump.h1b xdut.xpump.h2a xdut.xpump.h2a xdut.xpump.h2a xdut.xpump.h2b xdut.xpump.h2b xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.n2 xdut.xpump.n2 xdut.xpump.oe xdut.xpump.oe xdut.xpump.oe xdut.xpump.stq xdut.xpump.stq vdd vdd vdd vdd xdut.vdnw xdut.xpump.vg nz nz )
set qb = ( xdut.xpump.f1b xdut.xpump.h1b xdut.xpump.n1 vdd xdut.xpump.wb1 xdut.xpump.h1a xdut.xpump.n1 vdd xdut.xpump.wb1 xdut.xpump.f2b xdut.xpump.h2b xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.wb2 xdut.xpump.h2a xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.wb2 xdut.xpump.gb1 xdut.xpump.h1a xdut.xpump.stq vdd nz xdut.xpump.wb1 xdut.xpump.gb2 xdut.xpump.h2a xdut.xpump.stq vdd nz xdut.xpump.wb2 xdut.xpump.h1b xdut.xpump.stq vdd nz xdut.xpump.wb1 xdut.xpump.h2b xdut.xpump.stq vdd nz xdut.xpump.wb2 xdut.xpump.h1b vdd xdut.xpump.wb1 vdd xdut.xpump.wb1 xdut.xpump.h2b xdut.xpump.n1 xdut.xpump.wb2 xdut.xpump.n1 xdut.xpump.wb2 xdut.xpump.wb1 xdut.vdnw xdut.xpump.vg xdut.xpump.wb2 vdd xdut.xpump.vg nz vdd nz xdut.xpump.vg nz xdut.xpump.wb1 xdut.xpump.wb2 xdut.xpump.vg nz xdut.xpump.wb1 xdut.xpump.wb2 )
* p+ nodes in the pump's n-wells (flying nodes, stage outputs, the rectifiers'
* sources, the linear stage's drains) and stage 2's isolated p-well (n1), then the
* n-well or deep n-well (stage 1's p-well and deep n-well both sit on vdd)
set ja = ( xdut.xpump.f1a xdut.xpump.f1b xdut.xpump.n1 xdut.xpump.h1a xdut.xpump.h1b xdut.xpump.f2a xdut.xpump.f2b xdut.xpump.n2 xdut.xpump.h2a xdut.xpump.h2b xdut.xpump.n1 xdut.vdnw xdut.xpump.vg )
set jb = ( xdut.xpump.wb1 xdut.xpump.wb1 xdut.xpump.wb1 xdut.xpump.wb1 xdut.xpump.wb1 xdut.xpump.wb2 xdut.xpump.wb2 xdut.xpump.wb2 xdut.xpump.wb2 xdut.xpump.wb2 xdut.xpump.wb2 xdut.xpump.n2 xdut.xpump.n2 )

let gmim = 0
let k = 1
let nlist = $#ma
while k <= nlist
  set kk = "$&k"
  set na = $ma[$kk]
  set nb = $mb[$kk]
  let d = vecmax(abs(v($na)-v($nb)))
  if d > gmim
    let gmim = d
  end
  let k = k + 1
end
echo "mim_max_v = $&gmim"

let gres = 0
let k = 1
let nlist = $#ra
while k <= nlist
  set kk = "$&k"
  set na = $ra[$kk]
  set nb = $rb[$kk]
  let d = vecmax(abs(v($na)-v($nb)))
  if d > gres
    let gres = d
  end
  let k = k + 1
end
echo "res_max_v = $&gres"

let gmos = 0
let k = 1
let nlist = $#qa
while k <= nlist
  set kk = "$&k"
  set na = $qa[$kk]
  set nb = $qb[$kk]
  let d = vecmax(abs(v($na)-v($nb)))
  if d > gmos
    let gmos = d
  end
  let k = k + 1
end
echo "mos5_max_v = $&gmos"

* forward bias from EN rising (the start from a discharged pump included) and, for the
* record, from READY rising (every restart of the regulation lies in it)
let ien = time ge t_en
let iok = time ge t_rdy
let gfwd = -10
let gfrun = -10
let k = 1
let nlist = $#ja
while k <= nlist
  set kk = "$&k"
  set na = $ja[$kk]
  set nb = $jb[$kk]
  let d = vecmax((v($na)-v($nb))*ien - 10*(1-ien))
  if d > gfwd
    let gfwd = d
  end
  let d = vecmax((v($na)-v($nb))*iok - 10*(1-iok))
  if d > gfrun
    let gfrun = d
  end
  let k = k + 1
end
echo "pfwd_v = $&gfwd"
echo "pfwd_run_v = $&gfrun"

* the pump's wells to the substrate (vss), over the whole run
let w1 = vecmax(v(xdut.xpump.wb1))
let w2 = vecmax(v(xdut.xpump.wb2))
let w3 = vecmax(v(xdut.xpump.n2))
let w4 = vecmax(v(vdd))
echo "wb1_sub_v = $&w1"
echo "wb2_sub_v = $&w2"
echo "n2_sub_v = $&w3"
echo "vdd_sub_v = $&w4"
.endc
.end
