tektrs pump_rdy: READY from EN and dnw_ok's thresholds, in one sample (S3)
* The pump alone (tektrs_pump), in two parts of one transient, so that each mismatch
* sample gives both its VDNW and its thresholds (the review of the signed-off design,
* S3: READY may never rise in a sample whose rise lands above its VDNW).
* 1. From EN (rising at 20 ns), a discharged pump (every pump node at 0 V by .ic, as in
*    the pump bench), the 25 MHz clock: the pump starts, dnw_ok rises (READY), and VDNW
*    settles and regulates until the clock stops at 4.11 us (102 pulses, in its low
*    level). No load but the output's own 1.5 pF and divider: the wells' leakage is pA.
* 2. At 4.2 us (tf0) two switches (1 ohm) close: one forces VDNW, one holds n2 at 4.0 V (the
*    stages stand still; n2 stays above VDNW, so the linear stage's pass device only
*    conducts forward). VDNW holds 3.50 V for 2 us, ramps down to 3.22 V and back up in
*    50 us each way (5.6 mV/us, as pump_thr's 0.6 V in 100 us), and dnw_ok's thresholds
*    are read where the comparator's latched output ok (dnw_ok before its gating by en
*    and the clock-loss detector, which the stopped clock holds low) crosses VDD/2.
* Prints:
*   ok_rise_n      1 if dnw_ok rose (crossed VDD/2) in part 1, else 0
*   vdnw_set_v     VDNW settled: its least from 2 us after EN to the clock's stop
*                  (its ripple included: a rise inside the ripple would chatter)
*   vdnw_top_v     VDNW's greatest over the same window, for the record
*   vdnw_avg_v     VDNW's mean over the same window, for the record
*   vref_v         the reference at the clock's stop, for the record
*   ok_rise_v      ok's rise threshold on VDNW (the up ramp)
*   ok_fall_v      ok's fall threshold on VDNW (the down ramp)
*   ok_hyst_v      ok_rise_v less ok_fall_v: the taps' hysteresis
*   vdnw_margin_v  vdnw_set_v less ok_rise_v
* A threshold that the ramp does not cross makes its measure fail and voids the run.
* The ramp rate: a ramp four times slower (1.4 mV/us) reads the rise 4.3 mV lower and
* the fall 4.7 mV higher at tt (hysteresis 26.9 against 35.9 mV; the taps alone give
* about 23 mV at DC; design run of this deck with tramp = 200u): this ramp errs on the
* safe side for the fall's row and the margin's. The first part's largest step is
* 20 ns (the pump's clock edges bound it there); 2 ns gave the same figures within
* 0.1 mV at tt (design runs at Gear and reltol 1e-4).
* The integration: ngspice's default (trapezoidal, reltol 1e-3, trtol 7), where this
* deck ran at Gear, reltol 1e-4 and trtol 1 (as pump_thr does: there, a long step of a
* slow ramp across a latch's input edge let a latch land in its other state, design runs
* of round 2). A latch landed early would read a higher fall and a smaller hysteresis.
* Against the Gear runs (the sign-off run of 2026-12-24 evening) the 30 samples of tt,
* ss_cold and ff_hot read READY's rise in each, the fall within 0.1 mV, the hysteresis
* within 0.2 mV and the margin within -1.0 to +1.2 mV (the least VDNW of the start's
* ripple, read at coarser steps) (signoff sim ... pump_rdy --corner C --samples 30,
* design runs); one sample took 49 s against 180 s at Gear (ss_cold sample 1, two runs at once).

.include ../ip/tektrs_pump.spice

.param ten = 20n
.param tf0 = 4.2u
.param tramp = 50u
.param vfhi = 3.50
.param vflo = 3.22

Vdd   vdd   0 {vdd}
Ven   en    0 pulse(0 {vdd} {ten} 1n 1n 1 2)
* 102 pulses of 40 ns: the last falls at 4.08 us, and the clock rests low from there
Vclk  clk   0 pulse(0 {vdd} 0 200p 200p 19.8n 40n 102)

Xp clk en vdnw dnw_ok hold vdd 0 tektrs_pump

* part 2: the forcing switches, closed from tf0 on
Vsc   sc    0 pwl(0 0 {tf0} 0 {tf0+1n} 1)
Vf    vf    0 pwl(0 {vfhi} {tf0+2u} {vfhi} {tf0+2u+tramp} {vflo} {tf0+4u+tramp} {vflo}
+ {tf0+4u+2*tramp} {vfhi})
Vfn   vfn   0 4.0
Sf    vdnw  vf  sc 0 swf
Sfn   xp.n2 vfn sc 0 swf
.model swf sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

.ic v(vdnw)=0
+ v(xp.n1)=0 v(xp.n2)=0
+ v(xp.f1a)=0 v(xp.f1b)=0 v(xp.f2a)=0 v(xp.f2b)=0
+ v(xp.h1a)=0 v(xp.h1b)=0 v(xp.h2a)=0 v(xp.h2b)=0
+ v(xp.wb1)=0 v(xp.wb2)=0

.control
set num_threads=1
* KLU: the figures of ngspice's default solver within 1 mV at tt, in less time (design
* runs of pump, pump_mc and pump_off)
option klu
save v(en) v(vdd) v(vdnw) v(dnw_ok) v(xp.ok) v(xp.n2) v(xp.vref)
* ngspice's default integration (trapezoidal, reltol 1e-3, trtol 7): see the header
tran 0.2n 109.2u 0 20n

* the measures write into meas.log in the run folder; only the figures are printed
let vh = v(vdd)[0]/2
meas tran t_en when v(en)=$&vh rise=1 >> meas.log
let t2u = t_en + 2u
let tstop = 4.11u
meas tran okmax max v(dnw_ok) from=0 to=$&tstop >> meas.log
let okn = 0
if okmax > vh
  let okn = 1
end
meas tran vset min v(vdnw) from=$&t2u to=$&tstop >> meas.log
meas tran vtop max v(vdnw) from=$&t2u to=$&tstop >> meas.log
meas tran vavg avg v(vdnw) from=$&t2u to=$&tstop >> meas.log
meas tran vref0 find v(xp.vref) at=$&tstop >> meas.log
let tdn = 4.2u + 2u
let tup = 4.2u + 4u + 50u
meas tran okf find v(vdnw) when v(xp.ok)=$&vh fall=1 td=$&tdn >> meas.log
meas tran okr find v(vdnw) when v(xp.ok)=$&vh rise=1 td=$&tup >> meas.log
let hyst = okr - okf
let marg = vset - okr
echo "ok_rise_n = $&okn"
echo "vdnw_set_v = $&vset"
echo "vdnw_top_v = $&vtop"
echo "vdnw_avg_v = $&vavg"
echo "vref_v = $&vref0"
echo "ok_rise_v = $&okr"
echo "ok_fall_v = $&okf"
echo "ok_hyst_v = $&hyst"
echo "vdnw_margin_v = $&marg"
.endc
.end
