tektrs pump_mc: the pump bench shortened for the mismatch samples, the pump alone
* The pump bench's start (EN rising at 20 ns, 25 MHz clock, every pump node and both
* deep n-wells at 0 V by .ic) cut to 5 us: the start (about 1.6 us at ss_cold with the
* off mode and the soft start) and the regulation cycles after it, 11-18 stops of the
* clock at ff_cold in the 5 us over 30 samples (stops_n; signoff sim ... pump_mc
* --corner ff_cold --samples 30, design runs). Run in 30 fixed-seed samples at
* ff_cold and ss_cold for the greatest pump node, the bias row and the pump's wells to
* the substrate (the design review of the first cut, F2; the review of the signed-off
* design, S5): the comparators' and the reference's offsets move the stop, the restart
* and VDNW's level.
* The pump alone, so that the samples stay short: 24-25 s a run at ff_cold and ss_cold
* (one thread), against about 90-135 s for the pump bench's 6 us of the whole switch.
* The deep n-wells are stand-ins of the same size: each switch's Rdnw (res_high_po
* 1.41 x 85.6 um, as in the core) into the well's capacitance, 0.10 pF (M1) and 0.13 pF
* (M2; the design notes, Bias networks and node admittances), and the vdnw route's
* 9.3 fF. At tt the bias row reads 3.4219-3.4308 V here against 3.4222-3.4304 V in the
* pump bench (signoff sim ... pump_mc and pump --corner tt); the first round checked the
* stand-ins against the whole top at tt, ss_cold and ff_cold (within 5 mV over 10 us);
* that check was not repeated for round 2.
* Prints:
*   vdnw_v twice: least, then greatest, of dnw1 and dnw2 from 2 us after EN to the end
*   vdnw_max_v greatest voltage on any pump node over the whole run (5 V devices)
*   mim_max_v  greatest voltage across the plates of any MIM of the pump
*   stops_n    stops of the clock in the run (the start's and each regulation cycle's)
*   wb1_sub_v, wb2_sub_v, n2_sub_v  greatest voltage of stage 1's wells (wb1), stage
*              2's (wb2) and the linear stage's n-well (n2) to the substrate over the run
*              (the kit's documented range for its diodes, 5.0 V; S5)

.include ../ip/tektrs_pump.spice

.param ten = 20n

Vdd   vdd   0 {vdd}
Ven   en    0 pulse(0 {vdd} {ten} 1n 1n 1 2)
Vclk  clk   0 pulse(0 {vdd} 0 200p 200p 19.8n 40n)
* a named 0 V node, for the MIMs to ground
Vz    nz    0 0

Xp clk en vdnw ready hold vdd 0 tektrs_pump
* stand-in deep n-wells
xrd1  vdnw dnw1 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
cd1   dnw1 0 0.10p
xrd2  vdnw dnw2 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
cd2   dnw2 0 0.13p
cwd   vdnw 0 9.3f

.ic v(vdnw)=0 v(dnw1)=0 v(dnw2)=0
+ v(xp.n1)=0 v(xp.n2)=0
+ v(xp.f1a)=0 v(xp.f1b)=0 v(xp.f2a)=0 v(xp.f2b)=0
+ v(xp.h1a)=0 v(xp.h1b)=0 v(xp.h2a)=0 v(xp.h2b)=0
+ v(xp.wb1)=0 v(xp.wb2)=0 v(xp.vg)=0 v(xp.oe)=0

.control
set num_threads=1
* KLU: the figures of ngspice's default solver within 1 mV at tt, in less time (design
* runs of pump, pump_mc and pump_off)
option klu
save v(en) v(vdd) v(nz) v(dnw1) v(dnw2) v(vdnw)
+ v(xp.n1) v(xp.n2) v(xp.run) v(xp.p1) v(xp.p2)
+ v(xp.f1a) v(xp.f1b) v(xp.f2a) v(xp.f2b)
+ v(xp.h1a) v(xp.h1b) v(xp.h2a) v(xp.h2b)
+ v(xp.wb1) v(xp.wb2) v(xp.vref) v(xp.ts) v(xp.vbg) v(xp.og) v(xp.vrn) v(xp.treg)
+ v(xp.vg) v(xp.qa) v(xp.qb) v(xp.bb) v(xp.tk) v(xp.tf) v(xp.tr) v(xp.oe)
+ v(xp.cl1) v(xp.cl2) v(xp.hd) v(xp.sg) v(xp.vdrv) v(xp.ga1) v(xp.gb1) v(xp.ga2) v(xp.gb2)
+ v(xp.q1) v(xp.q1n) v(xp.q2) v(xp.q2n)
tran 0.2n 5.02u 0 1n

* the measures write into meas.log in the run folder; only the figures below are printed
meas tran t_en when v(en)=0.9 rise=1 >> meas.log
let t2u = t_en + 2u
meas tran dnw1_lo min v(dnw1) from=$&t2u to=5.02u >> meas.log
meas tran dnw2_lo min v(dnw2) from=$&t2u to=5.02u >> meas.log
meas tran dnw1_hi max v(dnw1) from=$&t2u to=5.02u >> meas.log
meas tran dnw2_hi max v(dnw2) from=$&t2u to=5.02u >> meas.log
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

let pv = vecmax(v(vdnw))
foreach nd n1 n2 f1a f1b f2a f2b h1a h1b h2a h2b wb1 wb2
  let pn = vecmax(v(xp.$nd))
  if pn > pv
    let pv = pn
  end
end
echo "vdnw_max_v = $&pv"

* MIMs: every one of the pump, as in the pump bench
set ma = ( xp.og xp.vref xp.vbg xp.vrn vdnw xp.treg xp.n2 xp.ts vdnw xp.cl1 xp.cl2 xp.hd xp.sg xp.vdrv xp.f1a xp.f1b xp.h1a xp.h1b xp.ga1 xp.gb1 xp.wb1 xp.n1 xp.f2a xp.f2b xp.h2a xp.h2b xp.ga2 xp.gb2 xp.wb2 xp.n2 )
set mb = ( xp.vbg nz nz nz xp.treg nz xp.ts nz nz nz nz nz nz nz xp.p1 xp.p2 xp.p1 xp.p2 xp.q2 xp.q2n vdd nz xp.p2 xp.p1 xp.p2 xp.p1 xp.q1 xp.q1n xp.n1 vdd )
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

* stops of the clock: the start must end and at least three cycles follow in the run
let vh = v(vdd)[0]/2
let rh = v(xp.run) gt vh
let np = length(rh)
let rh0 = rh[0,np-2]
let rh1 = rh[1,np-1]
let tm1 = time[1,np-1]
let dn = (rh0 gt rh1) and (tm1 gt t_en)
let nst = floor(mean(dn)*length(dn) + 0.5)
echo "stops_n = $&nst"
let w1 = vecmax(v(xp.wb1))
let w2 = vecmax(v(xp.wb2))
let w3 = vecmax(v(xp.n2))
echo "wb1_sub_v = $&w1"
echo "wb2_sub_v = $&w2"
echo "n2_sub_v = $&w3"
.endc
.end
