tektrs pump_thr: the pump's four thresholds, from a slow ramp of VDNW and of n2
* The pump alone (tektrs_pump), EN high, the clock held low, so the stages stand still
* and only the comparators move. The held clock also holds dnw_ok low (its clock-loss
* detector: dnw_ok = ok and en and the clock alive), so the ramps read dnw_ok's
* comparator at its latched output ok, the node that dnw_ok follows. The pump regulates its stage output n2 by clock
* gating and VDNW by a linear stage from n2, both against its bandgap reference; dnw_ok
* watches VDNW. The bench drives both nodes: VDNW from a source on the pump's output,
* n2 from a source on that inner node, each with a slow ramp up and back down, together
* (VDNW 3.1 to 3.7 V, n2 3.6 to 4.4 V, each way in 100 us; n2 stays 0.5 V or more above
* VDNW, so the linear stage's pass device only conducts forward). Thresholds are read
* on the ramps where each comparator's output crosses VDD/2 (the design review of the
* first cut, F1):
*   stop_v       run falls (the stop comparator, n2 rising): the clock stops
*   restart_v    run rises (the restart comparator, n2 falling): the clock restarts
*   ok_rise_v    ok rises (VDNW rising): dnw_ok may rise
*   ok_fall_v    ok falls (VDNW falling): dnw_ok falls; READY must not stay high under
*                3.3 V
*   vbg_v        the bandgap's output at 10 us, for the record
* A threshold that the ramp never crosses makes its measure fail and voids the run.
* Then a second run of the same sample (its mismatch kept across alterparam and reset):
* VDNW held at 3.7 V and n2 at 4.4 V from the operating point (n2 over the stop, so the
* stages stay gated off), the clock runs from 50.84 us to 53.1 us, dnw_ok rises, and EN
* falls at 52 us with the clock still running (EN low must hold dnw_ok low whatever VDNW
* is), at ngspice's default integration: the clock's edges set the step there. Until
* 2026-12-25 this part closed the ramps' run at their tolerances, after VDNW's step back
* up at 243 us, and the run's first 150 us took 15 s of its 85 s (ff_hot, design runs):
*   ok_en_low_v  |dnw_ok| 1 us after EN falls (row: at most 0.1 V)
*   idd_off_ua   mean current from vdd with EN low, the clock stopped
* (against the one run, ok_en_low_v the same and idd_off_ua within 0.2% at tt and ff_hot,
* the thresholds the same to the last digit; design runs)
* The ramp rate: against ramps four times slower (400 us each way) the regulation's
* thresholds read within 2 mV at tt (stop -1.5, restart +2.0 mV; a design run of round 2
* with tramp = 400u). dnw_ok's present comparator (tektrs_pump_cmpk) moves more: on
* pump_rdy's ramp made four times slower (1.4 against 5.6 mV/us) its rise reads 4.3 mV
* lower and its fall 4.7 mV higher at tt (hysteresis 26.9 against 35.9 mV; design run):
* the ramp puts the fall lower and the rise higher than a slower change of VDNW would,
* the safe side for the fall's row and READY's margin. The slower ramps were not run at
* the other corners nor in the mismatch samples.
* A DC sweep can't give them: with hysteresis the DC solution jumps between the two
* stable states (the design notes, failure 11).

.include ../ip/tektrs_pump.spice

.param tramp = 100u
.param vlo = 3.1
.param vhi = 3.7
.param nlo = 3.6
.param nhi = 4.4
* the tops as vectors of the control section (the second run holds the ramps there)
.csparam vhi = {vhi}
.csparam nhi = {nhi}

Vdd   vdd  0 {vdd}
* EN falls at 50 us + 2 tramp: 250 us in the ramps' run, 52 us in the second
Ven   en   0 pwl(0 {vdd} {50u+2*tramp} {vdd} {50u+2*tramp+1n} 0)
* the clock: 57 pulses of 40 ns from 1.16 us before EN's fall, resting low from 1.1 us after
Vclk  clk  0 pulse(0 {vdd} {50u+2*tramp-1.16u} 200p 200p 19.8n 40n 57)
Vdnw  vdnw 0 pwl(0 {vlo} 20u {vlo} {20u+tramp} {vhi} {40u+tramp} {vhi} {40u+2*tramp} {vlo}
+ {42u+2*tramp} {vlo} {43u+2*tramp} {vhi})
* the inner node n2 (the stage output), on the same time points
Vn2   xp.n2 0 pwl(0 {nlo} 20u {nlo} {20u+tramp} {nhi} {40u+tramp} {nhi} {40u+2*tramp} {nlo}
+ {42u+2*tramp} {nlo} {43u+2*tramp} {nhi})

Xp clk en vdnw dnw_ok dnw_hold vdd 0 tektrs_pump

.control
set num_threads=1
* Gear integration, reltol 1e-4, trtol 1: with the defaults, a long step of a slow ramp
* across an input edge let a latch (the regulation's, or dnw_ok's hysteresis) land in
* its other state or stall half-way (design runs of round 2).
option method=gear reltol=1e-4 trtol=1
save v(vdd) v(vdnw) v(xp.n2) v(dnw_ok) v(xp.ok) v(xp.run) v(en) i(vdd) v(xp.vbg)
tran 20n 245u 0 50n

* the measures write into meas.log in the run folder; only the figures are printed
* (from 10 us on: the comparators have settled from the operating point by then)
let vh = v(vdd)[0]/2
meas tran stop    find v(xp.n2) when v(xp.run)=$&vh fall=1 td=10u >> meas.log
meas tran restart find v(xp.n2) when v(xp.run)=$&vh rise=1 td=10u >> meas.log
meas tran okr     find v(vdnw) when v(xp.ok)=$&vh rise=1 td=10u >> meas.log
meas tran okf     find v(vdnw) when v(xp.ok)=$&vh fall=1 td=10u >> meas.log
meas tran vbg0 find v(xp.vbg) at=10u >> meas.log
echo "stop_v = $&stop"
echo "restart_v = $&restart"
echo "ok_rise_v = $&okr"
echo "ok_fall_v = $&okf"
echo "vbg_v = $&vbg0"

* EN low, the second run: the ramps flat at their tops (vlo = vhi, nlo = nhi; tramp
* 1 us, so that EN falls at 52 us), dnw_ok having risen with the clock about 1 us
* before EN falls (a measure that fails, and voids the run, if it hasn't)
alterparam tramp = 1u
alterparam vlo = $&vhi
alterparam nlo = $&nhi
reset
option method=trap reltol=1e-3 trtol=7
tran 20n 58u 0 50n
let vh = v(vdd)[0]/2
let ten = 52u
let tl1 = ten + 1u
let tl2 = ten + 2u
let tl3 = ten + 6u
meas tran okr2 when v(dnw_ok)=$&vh rise=1 td=10u >> meas.log
meas tran okl  find v(dnw_ok) at=$&tl1 >> meas.log
meas tran ioff avg i(vdd) from=$&tl2 to=$&tl3 >> meas.log
let ioffu = -ioff*1e6
let okla = abs(okl) + 0*okr2
echo "ok_en_low_v = $&okla"
echo "idd_off_ua = $&ioffu"
.endc
.end
