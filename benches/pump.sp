tektrs pump: deep n-well bias from EN rising, transient of the whole top
* The whole top (rf, drv, pump) in the Tx state (TX high), ports 1-3 in 50 ohm, trim
* code 4 (t2 t1 t0 = 1 0 0, mid-range), CLK a 25 MHz square from the bench. EN rises at
* 20 ns. vdd feeds the pump and the gate drivers only: vddd, rst_n, TX and the trim pins
* have their own sources, so i(Vdd) is the supply-current row's current.
* Start from a discharged pump: every pump node and both deep n-wells are set to 0 V by
* .ic (not uic: the operating point at t = 0 is solved with those nodes held at 0, so the
* supplies and the logic start settled). The stage-1 wells pull the flying nodes up
* within a diode of VDD in the first nanoseconds, as they would in silicon.
* rsub at its estimate: from 20 to 6500 ohm every figure here moves by less than 3 mV
* (the wells sit reverse-biased several volts above the substrate).
* 20 us: about three regulation cycles at ff (the architecture, Benches) and many at tt.
* Prints (the architecture, Benches; design review R1, R2, R5):
*   vdnw_v twice: least, then greatest, of dnw1 and dnw2 from 2 us after EN to the end
*   idd_ua     mean current from vdd over whole regulation cycles after 2 us (between
*              the first and the last restart of the clock, from the transient)
*   n1_v n2_v  the stage outputs at 2 us after EN; dnw1_2us_v, dnw2_2us_v likewise
*   t_ok_us    EN to dnw_ok (READY) rising
*   t_33_us    EN to both deep n-wells at 3.3 V (the architecture's start-up budget: 1 us)
*   vdnw_max_v greatest voltage on any pump node (output, stage outputs, flying nodes,
*              gate doublers) over the whole run (5 V devices)
*   reg_cycles_n  regulation cycles (clock restarts) averaged in idd_ua

.include ../ip/tektrs_top.spice

.param ten = 20n
.param rsub_est = 200

Vdd   vdd   0 {vdd}
Vddd  vddd  0 {vdd}
Vtx   tx    0 {vdd}
Vrst  rst_n 0 {vdd}
Ven   en    0 pulse(0 {vdd} {ten} 1n 1n 1 2)
Vclk  clk   0 pulse(0 {vdd} 0 200p 200p 19.8n 40n)
Vt0   t0    0 0
Vt1   t1    0 0
Vt2   t2    0 {vdd}
Rl1   p1    0 50
Rl2   p2    0 50
Rl3   p3    0 50

Xdut p1 p2 p3 tx en clk rst_n t0 t1 t2 ready vdd vddd 0 tektrs_top rsub={rsub_est}

.ic v(xdut.vdnw)=0 v(xdut.xrf.dnw1)=0 v(xdut.xrf.dnw2)=0
+ v(xdut.xpump.n1)=0 v(xdut.xpump.n2)=0
+ v(xdut.xpump.f1a)=0 v(xdut.xpump.f1b)=0 v(xdut.xpump.f2a)=0 v(xdut.xpump.f2b)=0
+ v(xdut.xpump.h1a)=0 v(xdut.xpump.h1b)=0 v(xdut.xpump.h2a)=0 v(xdut.xpump.h2b)=0

.control
set num_threads=1
save v(en) v(ready) i(vdd) v(xdut.xrf.dnw1) v(xdut.xrf.dnw2) v(xdut.vdnw)
+ v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.run)
+ v(xdut.xpump.f1a) v(xdut.xpump.f1b) v(xdut.xpump.f2a) v(xdut.xpump.f2b)
+ v(xdut.xpump.h1a) v(xdut.xpump.h1b) v(xdut.xpump.h2a) v(xdut.xpump.h2b)
tran 0.2n 20.02u 0 1n

* the measures write into meas.log in the run folder; only the figures below are printed
* time of EN's edge, and of 2 us after it
meas tran t_en when v(en)=0.9 rise=1 >> meas.log
let t2u = t_en + 2u

* --- the bias row: least and greatest of both deep n-wells from 2 us on -------------
meas tran dnw1_lo min v(xdut.xrf.dnw1) from=$&t2u to=20.02u >> meas.log
meas tran dnw2_lo min v(xdut.xrf.dnw2) from=$&t2u to=20.02u >> meas.log
meas tran dnw1_hi max v(xdut.xrf.dnw1) from=$&t2u to=20.02u >> meas.log
meas tran dnw2_hi max v(xdut.xrf.dnw2) from=$&t2u to=20.02u >> meas.log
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
foreach nd n1 n2 f1a f1b f2a f2b h1a h1b h2a h2b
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
let ncyc = mean(ups)*length(ups)
echo "reg_cycles_n = $&ncyc"
.endc
.end
