# tektrs design notes

The first cut on transistors (schematic), then the repairs from the review of the first
cut, the mismatch rows and the drawn core (sections from "The drawn core" on): the
sizes' reasons that do not fit beside a device, the figures of the design runs, and
each design failure met with its cause and its fix. Every figure names the run that made it. `signoff sim signoff/tektrs.toml
BENCH --corner C` is written `sim BENCH C`; the sign-off run is `signoff run
signoff/tektrs.toml` (its figures are in the README's table). Runs called "design run"
were ngspice decks of the design work, on the kit's models at the named corner, kept
outside the project; their figures are what those runs printed and nothing more.

## Switch on-resistance: Ron x W (design review R10)

The ronw bench: nfet_01v8, L = 0.15 um, 24 fingers of 4 um (W = 96 um) with the
switches' junction areas, body and source at 0 V, 1 mA into the drain (VDS about 8 mV,
deep triode), gate at the switches' gate-on level.

At the gate-on level 0.9 x VDD (the present design: Rg and Rgd divide the driver's
VDD, see failure 15), `sim ronw C` at each corner:

| Corner | VDD, temperature | gate (V) | Ron x W (ohm um) | Ron1, W = 320 um (ohm) | Ron2, W = 520 um (ohm) |
|---|---|---|---|---|---|
| tt | 1.8 V, 27 C | 1.62 | 847 | 2.65 | 1.63 |
| ss_hot | 1.62 V, 85 C | 1.458 | 1238 | 3.87 | 2.38 |
| ss_cold | 1.62 V, -40 C | 1.458 | 882 | 2.76 | 1.70 |
| ff_hot | 1.98 V, 85 C | 1.782 | 827 | 2.59 | 1.59 |
| ff_cold | 1.98 V, -40 C | 1.782 | 526 | 1.64 | 1.01 |

The first sizing ran the same bench with the gate at VDD: 766 (tt), 1086 (ss_hot), 764
(ss_cold), 773 (ff_hot) and 504 (ff_cold) ohm um. The plan's estimate, about
0.9 kOhm um at ss_hot, was 20% low (failure 1). Ron x W hardly depends on the finger
width: 760 to 783 ohm um at tt for fingers of 2 to 10 um (design run); 4 um fingers sit
inside one model bin (3 to 5 um). Budgets (the architecture, Budgets): Ron1 <= 4 ohm and
Ron2 <= 2.5 ohm at ss_hot; both are rows of the project's own configuration (m1_ron,
m2_ron).

## Bias networks and node admittances

Rg, Rb and Rdnw are 20 kOhm of res_high_po (w 0.35, l 19.2); Rgd 180 kOhm (l 192.6).
Node capacitances at 2.45 GHz (design run: 1 A of AC into the node, tt, rsub 200,
ports in 50 ohm, M2 then 480 um; M2's figures below are scaled to 520 um by width):

| Node | C in Tx | C in Rx | omega R C, R = 20 kOhm (18 kOhm on gates with Rgd) | Budget |
|---|---|---|---|---|
| M1 gate | 0.47 pF | 0.24 pF | 130 / 67 | >= 30 (R5) |
| M2 gate | 0.79 pF | 0.40 pF | 219 / 111 | >= 30 (R5) |
| bw1 | 0.40 pF | 0.36 pF | 124 | >= 10 |
| bw2 | 0.66 pF | 0.59 pF | 200 | >= 10 |
| dnw1 | 0.10 pF | 0.10 pF | 31 | >= 10 |
| dnw2 | 0.13 pF | 0.13 pF | 40 | >= 10 |

Body tracking in Tx (ac |v(bw1)| / |v(p2)|, design run, first-cut sizes): 0.97 at tt,
0.98 at ss_hot, 0.97 at ff_cold over rsub 20 to 6500 ohm (budget >= 0.85). The DNW
follows about 55% of P2. Mode change (design run, TX step, gate from 0 to 90%, gate at
VDD then): M1 21.5 ns, M2 32 ns at tt, M2 35.7 ns at ss_hot (budget: gate RC <= 50 ns).

## Pi match and trim

Capacitance at P2 besides C2 (design run, Y22 with L1 removed, tt): 64 fF in Tx,
147 fF in Rx. C2's Tx value (the L1 branch resonating) is 1.21 pF of MIM, its Rx value
(X = 50 ohm) 1.15 pF: C2 = 1.18 pF, the mean (design review R10); the Tx loss moved by
0.01 dB over C2 widths of 23 to 25 um. With L1's Q of 10 a C-L-C into 50 ohm matches
best near 1.0-1.1 pF at P3, not at the lossless 1.3 pF, and the trim picks the least
|S33|, so C3 is centred on that. Trim bank alone (design run, tt): a code step is
52.9 fF of a 75.6 fF unit (an off switch leaves 30% of its bank); the switched banks'
Q at code 7 is 54 at tt and 31 at ss_hot (budget >= 20).

`sim rx_trim tt` after the last change to C3 (16.0 um) prints S33 at 2.45 GHz by code
0..7: -21.2 -23.8 -27.6 -34.0 -43.4 -31.8 -26.6 -23.4 dB, and picks code 4.

## Pump

Two latched doubler stages (the charge-transfer-switch equivalent of a two-stage
Dickson, design review R1), each with two 1.0 pF flying MIMs on opposite phases, PMOS
transfer and NMOS recharge switches of 5 V class, gate doublers for the recharge
switches. The circuit and the reasons for its sizes are in ip/tektrs_pump.spice's
comments; this section keeps the figures of the design runs and how the regulation
came to be what it is.

Round 2 (now): a bandgap on the kit's vertical PNP (vbg 1.220-1.227 V over the five
corners) sets a window that does not move with VDD. n2, the stages' reservoir, is
regulated by gating the clock between 3.90-3.94 V (restart) and 4.07-4.09 V (stop); a
linear stage (an amplifier against 0.72 vbg, a 5 V cascode and a PMOS mirror from n2)
holds VDNW at 3.41-3.43 V with 1.5 pF on it, so the bursts stay on n2. dnw_ok is a
third comparator on a divider on VDNW with switched taps: it rises at 3.36-3.39 V and
falls at 3.35-3.38 V (pump_thr at the five corners; the least fall 3.331 V in 30
samples at ss_cold). The pump's PMOS share one n-well a stage, held by a small
rectifier at the stage input + VDD (the design review of the first cut, F7).

Round 3 (the review of the signed-off design, S3): READY in every mismatch sample.
The divider's taps now give dnw_ok about 23 mV of hysteresis (6 um of poly between the
rising and the falling tap; 34-36 mV on pump_rdy's 5.6 mV/us ramp with the
comparator's own), treg's tap sets VDNW about 12 mV higher, and dnw_ok's comparator
has a second stage matched to its loads (tektrs_pump_cmpk, pair 8/4). pump_rdy, one
transient a sample (the pump from EN with a discharged pump, dnw_ok rising, then VDNW
forced through a slow ramp down and up), at tt, ss_cold and ff_hot, nominal: VDNW
settled (its least from 2 us after EN) 3.436, 3.420, 3.421 V; rise 3.390, 3.366,
3.380 V; fall 3.354, 3.332, 3.344 V; VDNW less the rise 46, 53, 41 mV. In 30 samples at
each corner: the review table, section "Review of the signed-off design", S3.

Round 1 (the first cut and the review of it): a ratiometric window on a 3.6 MOhm
divider against VDD/2, stop 2.4 x VDD, restart 2.3 x VDD, dnw_ok up at 2.1 x VDD and
down at 2.06 x VDD; 4 pF output MIM and 2 kOhm to vdnw. Its design runs:
- Without regulation (clock gate tied on, whole top): ss_cold n1 3.10 V, n2 4.72 V
  (2.91 x VDD; the review's diode pump gives 2.9 V); ff_cold 5.69 V, over 5.5 V, the
  reason for the regulation.
- Thresholds from a slow ramp (3 to 5.5 V in 20 us and back, clock stopped): stop
  4.34 V, restart 4.11, dnw_ok up 3.81, down 3.69 at tt; at ss_cold 3.93, 3.66, 3.45,
  3.32 V; at ff_cold 4.77, 4.52, 4.19, 4.06 V.
- In the sign-off run of the first cut VDNW sat at 4.09-4.61 V (tt) and 4.50-5.05 V at
  ff from 2 us; 25 uA of supply at tt.

Sign-off figures of round 2 are in the README's table: the bias 3.41-3.43 V at every
corner from 2 us after EN, EN to both wells at 3.3 V 0.84 us at ss_cold (budget 1 us),
the greatest pump node 5.00 V at ff_hot (5 V devices, 5.5 V), the PMOS junctions'
forward bias at most 0.13 V from READY on, 44.9 uA of supply at tt (row 200 uA).

## The Tx transient: tx_comp

Whole top with the pump running, DNW nodes at 3.3 V by .ic, 150 ns of sine, figures
from 60 ns, trapezoidal rule at 4 ps. From the sign-off run (figures in the README's
table; these from its run folders):

| Corner | comp_db | pout (dBm) | small-signal gain (dB) | M1 / M2 p-well mean (V) | time points |
|---|---|---|---|---|---|
| tt | 0.0193 | 18.48 | -0.818 | 0.010 / 0.009 | 37,554 |
| ss_hot | 0.0402 | 18.46 | -0.983 | 0.010 / 0.010 | 37,554 |
| ss_cold | 0.0286 | 18.47 | -0.838 | 0.009 / 0.007 | 37,554 |
| ff_hot | 0.0160 | 18.48 | -0.829 | 0.009 / 0.008 | 37,554 |
| ff_cold | 0.0086 | 18.49 | -0.704 | 0.009 / 0.007 | 37,554 |

The large level is the small-signal gain's value for 18.5 dBm, so every corner reads
its compression at 18.46-18.49 dBm. The greatest device voltage of a 1.8 V device is
M1's Vgd, 1.90 V at ff_hot; the gate-on level (0.9 x VDD) sets most of it.

## Design failures met (cause, fix)

1. **Ron x W at ss_hot was 1086 ohm um, not the plan's 0.9 kOhm um**: at W = 250-300 um
   M1 would have missed 4 ohm. Cause: the plan's estimate. Fix: sizes from the ronw
   bench, W1 = 320 um, W2 = 480 um (later 520 um, failure 15).
2. **Least |S33| at code 0, with C3 sized for the lossless 1.3 pF** (20 um MIM): the
   trim could not reach lower. Cause: with L1's Q = 10 the S33 optimum is near 1.1 pF.
   Fix: C3 16.5 um, least |S33| between codes 3 and 4 at tt; 16.0 um once M2 grew
   (code 4 at tt, `sim rx_trim tt`).
3. **Trim switches of 8 fingers gave the switched banks Q = 19 at ss_hot** (budget 20).
   Fix: 12 fingers (48 um) a unit, Q = 31; the off residue rose from 22% to 30% of a
   unit and the span is still +-18%.
4. **`.param` lines inside tektrs_trim and tektrs_rf broke the sign-off run**
   ("Mismatch: 2 formal but 0 actual params"). Cause: signoff inlines the core cells
   and the deck's include chain defines them again. Fix: literal sizes in subcircuits.
5. **The first ronw deck had an odd finger count and printed a stray figure.** Fix: 24
   fingers on 12 and 13 strips; figures by echo only.
6. **The pump inverter's parameter `ln` broke the netlist**: ngspice reads `ln` as its
   logarithm. Fix: renamed `lch`.
7. **The regulation chattered at ff_hot** (150 one-clock bursts in 20 us, 22 uA).
   Cause: the comparator's slow output into a plain inverter; the tap's hysteresis
   acted only once the output passed the transmission gates' threshold. Fix: a Schmitt
   trigger after each comparator and the run signal latched while clk is low: 9 to 11
   clean bursts in 20 us.
8. **The pump ran 0.28 V past its stop threshold at tt.** Cause: the 3.6 MOhm string's
   own poly capacitance delayed the taps by about 70 ns. Fix: speed-up MIMs across it.
9. **Slow start at ss_cold.** Cause: recharge NMOS gates on the partner flying node
   reached only about n1, so the flying nodes sat a diode below VDD for half the start.
   Wider switches and stronger drivers moved the start by under 3%. Fix: a small gate
   doubler per stage; 0.53 us to 3.3 V at ss_cold.
10. **dnw_ok fell at 2.0 x VDD**, 3.22 V at 1.62 V: READY could stay high below the
    3.3 V floor. Fix: the fall tap at 2.06 x VDD (3.32 V at ss_cold). Its margin of
    20 mV was too thin for mismatch: failure 17 (round 2) moved it.
11. **A DC sweep put the stop threshold below the restart.** Cause: with hysteresis the
    DC solution jumps between the two stable states. Fix: thresholds from a slow
    transient ramp.
12. **The pump bench printed every intermediate measure as a figure.** Fix: the
    measures write into meas.log in the run folder; only the figures are echoed.
13. **The output capacitor was first sized on a stand-in load** (2 pF a well): with the
    real wells (0.1 pF behind 20 kOhm) the wells followed n2's steps, DNW 5.15 V at ff.
    Fix: Cout 4 pF: 5.05 V at ff; start-up at ss_cold went from 0.31 to 0.53 us.
14. **The trim stand-in of the Python tests did nothing in a .sp analysis.** Cause: in
    ngspice 45 an S switch that the operating point shows on still counts as off in an
    ac or .sp analysis. Fix: behavioural conductances in the stand-in (tests only; the
    trim bank uses MOS switches). With 0.05 pF units the stand-in's answer sat between
    two codes; 0.1 pF units give a clear hand answer.
15. **M1's gate-body voltage at 18 dBm read 1.95-2.01 V at tt with the gate at VDD**
    (the architecture's device-voltage budget: 1.98 V; `sim tx_comp tt`). Part of it
    was the false p-well level of failure 16 (design runs took the RF part alone:
    1.94-1.95 V); the rest is real: the gate sits at VDD and the body tracks only 94%
    of the swing, since the p-well/DNW junction shunts it and the DNW follows only
    55%. At ff the gate alone puts 1.98 V on the oxide before any swing, so the gate
    level had to come down whatever the tracking.
    - Tried: a DNW bootstrap MIM from M1's DNW to P1 (0.20 pF). Design runs at tt with
      VDNW ideal: body 98%, Vgb (RF part) 1.84 V; Tx loss +0.01 dB; with a MIM to each
      of P1 and P2 instead, Rx isolation fell from 21.2 to 18.1 dB (in Rx the MIMs
      bridge P2 to P1 through the DNW), so P1 alone. The whole top's tx_comp then
      stopped with 'timestep too small' (the cause was failure 16's, found later).
      Not kept: the gate-on level below meets every device-voltage row at every corner
      alone, with at least 0.07 V to spare (README table), and costs no Rx isolation.
    - Chosen: the gate-on level 0.9 x VDD, from Rgd = 180 kOhm beside each gate with
      Rg = 20 kOhm (the same poly, so the ratio holds over process and temperature).
      Cost: Ron up by 11% at tt and 14% at ss_hot (table above), so M2 went from 480
      to 520 um (2.58 to 2.38 ohm at ss_hot); Tx loss at tt 0.796 -> 0.819 dB, at
      ss_hot 0.941 -> 0.991 dB (`sim tx_sp C`); 18 uA of divider current in Tx.
16. **The transients gave the p-wells a false DC level, and tx_comp stopped with
    'timestep too small'.** Seen: M1's p-well mean over the window read -0.10 to
    +0.15 V at tt depending on the integration (design runs: trapezoidal <= 8 ps
    -0.096 V, <= 4 ps -0.004 V; gear <= 8 ps +0.146 V), and M2's read 0.60 V at
    ff_cold (`sim tx_comp ff_cold`), with its S/D-body junction 0.79 V forward; the
    large-level run stopped at pump clock edges or at quiet instants at most corners,
    whatever the integration (trapezoidal or gear, 2 to 8 ps), the tolerances
    (abstol 1e-13 to 1e-8, cshunt, rshunt, itl4 = 100), the linear solver (KLU) or the
    clock's edges; the trouble node named was a pump driver node or a source branch,
    and with the pump replaced by a fixed bias the run still stopped, so the pump was
    not the cause. Cause, found on M2 alone with its Rb and the two well diodes at
    ff_cold (design run): the operating point put the p-well at 0.68 V with 39 uA in
    Rb that no device supplies (KCL not met); the same netlist with 0 V probes in
    series, or without either diode, solves it to 1 uV. The kit's well diodes carry
    rs = 900e-12 scaled by the instance area, a few picoohms: about 4e11 S in the
    matrix, which wrecks the linear solution near the deep n-wells. Fix: the project's
    copies of the two diodes, generated by tools/well_diodes.py into
    models/well_diodes.spice, every parameter the kit's but rs = 0. With them the same
    M2 deck solves right, tx_comp runs at all five corners with the trapezoidal rule
    at 4 ps and no rejected step (37,554 time points for 150 ns), and the p-wells'
    means read 0.007-0.010 V (the sign-off run's m1_body_mean_v and m2_body_mean_v). The attempts before the cause was found (the tolerances, solver and
    clock above; series resistance on the bench's sources, which let the run finish)
    are not kept.

17. **dnw_ok fell 20 mV above the 3.3 V floor at ss_cold** (the design review of the
    first cut, F1: 3.32 V; a comparator offset of a few mV at its tap would take it
    under). Cause: a ratiometric threshold at 2.06 x VDD has no room at 1.62 V. Fix in
    round 2: the window from a bandgap; dnw_ok's fall 3.351 V at ss_cold, 3.331 V at
    the least in 30 samples (pump_thr, pump_thr's mismatch row).
18. **The pump's bursts overshot and its transfer PMOS junctions forward-biased at
    restarts** (F2, F7: 0.64 V at ss_cold in the pump bench of the first cut). Cause:
    the n-wells on the stage outputs, which droop between bursts while a flying node
    climbs to n1 + VDD. Fix: the n-wells on a rectified stage-input + VDD (wb1, wb2);
    switching each well between source and drain was tried first and still gave
    0.36 V (a 5 V PMOS lags the 1.6 V edges at ss_cold). Now 0.09-0.13 V from READY on.
19. **The well junction rows missed 5.0 V at ff with the ratiometric window** (the
    design review of the first cut, F4; attempt 1 of those rows): p-well to DNW 5.44
    and 5.76 V, DNW to substrate 5.25 and 5.57 V at ff_hot (floor and top starts).
    Cause: at ff (VDD 1.98 V) VDNW sat at 4.5-4.75 V, and each junction sees VDNW plus
    1.2-1.6 V of RF swing at 18 dBm. Fix (attempt 2): the fixed window of round 2,
    3.41-3.43 V, as low as the 3.3 V floor and dnw_ok's fall allow; the four rows now
    read at most 4.75 V (ss_hot), met at all five corners in the sign-off run. tx_comp
    starts its top case at 3.5 V (vdnw_top), and the rows dnw_window and
    dnw_window_mismatch hold the pump under it.
20. **Round 2 doubled the supply current** (24.8 to 44.9 uA at tt, row 200 uA, budget
    150 uA) and draws 13-22 uA with EN low, over the architecture's 10 uA for the
    comparator and divider. Cause: the bandgap, the linear stage's amplifier and three
    comparators, left on with EN low so that the references have settled when the
    clock starts. Kept: the row holds with room; a lower-power reference is a later
    trim, not needed by any row.
21. **The controller's READY came with tx1, and rose again during an exit** (the
    controller's first cut, its Icarus bench). Causes: the settled timer counted from
    the state change, not from edges in ON1; READY did not carry the synchronised TX.
    Fixes: the timer counts edges in ON1; READY = tx & tx_m & dnw_ok & settled. The
    gate-level bench first ran its cells at 1 ns each, which broke the stated times
    (0.1 ns now).
22. **TX to READY read 200.7 ns at the worst clock phase** (mode bench, first cut; row
    200 ns; attempt 1). Cause: tx2 from the state register, then two cycles to tx1 and
    one to READY: 160-200 ns plus the gates. Fix (attempt 2): tx2 rises with TX through
    gates and tx1 follows one cycle after the state register: TX to READY 120-160 ns,
    130.7 ns at tt. The controller's random toggles then found tx2 leading tx1 by only
    40.8 ns (3 tau2 is 45 ns) when TX dipped between two edges: the entry now also
    needs tx_h, a flop that TX low clears at once, so TX has held a whole cycle.
23. **The mode bench's S21 never read as settled** (first cut, 11 minutes a corner).
    Causes: the ratio was read from each period's peaks, which at the truncation
    error's 8 points a period wander by up to 0.1 dB, the whole band; and the
    settled reference ran into the change of the PA's level at 60 ns after READY.
    Fixes: the ratio of the 2.45 GHz components, integrated over each period on the
    simulator's points; a step sensor (a current at 3 f0 into 100 ohm and 1 pF while
    the PA is on) that holds about 23 points a period in the RF windows (into 1 pF
    alone, it drifted at the coarse step it started from and never took hold); the
    reference at 25-45 ns after READY; 1 ns envelopes, device bypass and shorter
    windows: 5.8 minutes at tt. S21 settles 104 ns after TX at tt.
24. **The planted model fault of the first plan could not be built** (M1's body
    resistor as a short): in the drawn core it joins the ports bw1 and vss, and the
    extraction of a cell with two ports on one net fails. Cbb to vss instead moved no
    row. The model's fault is now in M1's gate driver (its output PMOS's gate on the
    chain's input), which the model, built from the core with ideal gate drive, does
    not follow: il_err_db 9.97 dB at tt (row 0.2 dB).
25. **The model's compression follows the on switch's shape poorly**: its OP1dB reads
    32.7-34.1 dBm, far over the 21 dBm goal, while the whole switch compresses more in
    tx_comp than the on switch alone (the wells' junctions to the substrate are not
    in the fixture). The row is a stretch row; the datasheet gives the model's figure
    as the model's.
26. **The Rx-mode limit is set by Cbb** (rx_pa): with TX low and the PA live, M1's
    P2-side junction forward-biases through the bootstrap to the P1 side; the limit
    reads -2.15 to -1.90 dBm over the corners (the datasheet states -5 dBm). Splitting
    Cbb across both sides would raise it; not done, the stated limit holds with 3 dB.
27. **Lead's slips met while drawing the core and its benches**: probes of inner nets
    vanish in an extraction unless the net is labelled in the top cell (gm1 and gm2
    are); C3 had to be re-centred after the extraction added P3's wiring capacitance;
    0.2 pF of Cbb held the P1-side junction on the schematic but not on the
    extraction (0.297 V at ss_hot: 0.3 pF now); the mismatch samples of rx_trim run
    the trim at the substrate's estimate alone (its --estimate-only), since the full
    substrate sweep per sample would cost six times the time; tx_sp's worst values
    over its loop of analyses were lost as each analysis opened a new plot, so they
    now live in ngspice's const plot (`let const.ilw = il`).

28. **The first 18 dBm burst after a start read M1 at 2.015 V at ff_hot** (mode bench,
    row 1.95 V; 1.92 V in every other window). Cause: a burst timed from READY has no
    breakpoint, and the step that the pump's edges allow (up to 2 ns; 527 ps in the
    period read) stepped over its 1 ns onset before the step sensor took hold: a
    numerical overshoot, not the circuit. Fix: the sensor comes on 40 ns after READY,
    10 ns before such a burst; the bursts at fixed times start on PWL breakpoints and
    read the same before and after. With it every mode row is met at the five corners
    (M1 1.920 V at ff_hot).

29. **The exit's timers on a bias current spread 65-187 ns over the five corners**
    (the clock-loss detector's first cut, a ramp charged by the pump's bias current;
    design runs of the pump alone). The exit (the review of the signed-off design, S1)
    needs dnw_ok to fall soon after the clock's loss and M1 to hold at least the
    PA-off time after it, whatever the corner. Cause: the bias current follows the
    process and the temperature, and the trigger's threshold VDD. Fix: both timers are
    RC ramps on res_high_po and a MIM read by a Schmitt trigger, whose thresholds are
    fractions of VDD, so that T = R C ln(...) moves only with the poly and the MIM:
    the clock-loss detector 49-95 ns from the clock's last edge, the hold 136-274 ns
    from dnw_ok's fall (design runs, the pump alone, ff_hot and ss_cold).
30. **With the clock stopped at n2's restart level VDNW fell to 3.18-3.30 V by the
    hold's end** (design runs of the pump alone, 1.0 pF on n2; row 3.3 V). Cause: a
    stopped clock leaves n2's reservoir alone to feed the linear stage and both
    dividers until the hold ends (up to 95 + 274 ns), and at the worst phase, the
    regulator's restart, n2 holds the least charge over VDNW. Fix: n2's reservoir
    2.0 pF (31.6 um MIM): VDNW 3.394 V at the least at ss_cold (clock stopped at 3 us;
    3.40 V with 3 pF at the worst phase, 3.408 V at ff_hot); EN to dnw_ok 1.125 us at
    ss_cold against 0.97 us before (3 pF took 1.28 us).

Met in the work on the review of the signed-off design, READY in every mismatch
sample, S3:

31. **pump_thr voided at every corner once the clock-loss detector came in**: the
    bench holds the clock low, dnw_ok now falls on the clock's loss, so dnw_ok never
    rose and its measures failed (signoff sim ... pump_thr --corner tt). Cause: the
    bench read dnw_ok, which the clock-loss detector gates. Fix: the ramps read the
    comparator's latched output ok, which dnw_ok follows, and the clock runs from
    248.84 to 251.1 us, so that dnw_ok rises before EN falls and the EN-low row is
    judged with the clock running (22 s a run at tt).
32. **VDNW's margin over dnw_ok's rise spread 27-52 mV over tt, ss_cold and ff_hot,
    and the comparator's NMOS second stage was blamed** (a trip at an NMOS threshold,
    which moves with VDD): a comparator with a PMOS second stage matched to its loads
    left the spread as it was. Cause: either comparator's rise tracks vref within
    0.13% at the three corners (3.830-3.835 and 3.835-3.837 x vref); the spread is the
    linear stage's, whose VDNW settled at 3.867-3.890 x vref then (the amplifier at
    8/8; pump_rdy design runs). Its offset is the mirror diode's share of the output
    over the amplifier's gm; a 1 : 10 mirror and a 16/4 pair cut it about threefold
    but not its spread over the corners. Fix: none at the cause yet; the set
    point and the taps are placed around it (VDNW less the rise 41-53 mV nominal, the
    fall 3.332 V at the least, ss_cold).
33. **VDNW stood at 3.564 V at 2 us after EN at ss_cold (dnw_window, 3.5 V, missed)**
    with the linear stage's amplifier at 8/8 (an uncommitted edit found in the
    worktree, to cut its offset by area) and dnw_ok's comparator pair at 8/8; 3.418 V
    with both at 4/4 (signoff sim ... pump --corner ss_cold, design runs). Cause:
    their gate capacitance on treg and on the falling tap counts with the divider's
    1.24 pF under treg and pulled its fast ratio under the string's ratio, so the loop
    under-reads VDNW's fast rise at the start and the overshoot settles late. Fix: the
    amplifier back at 4/4 (the area bought little: its spread is the systematic
    offset's), the comparator's pair 8/4: 3.452 V at ss_cold, 3.453 V at tt.
34. **A larger top speed-up capacitor, to give the fast ratio back, pulled VDNW's
    least down to 3.34 V and 3.12 V at ss_cold** (0.68 and 0.88 pF across the top
    segment for 0.5 pF; pump_rdy design runs). Cause: the bursts on n2 then reach treg
    more strongly, and the linear stage, which can only source, rectifies them. Fix:
    not taken; the gate capacitance came off the divider instead.
35. **The first pump_rdy took 85 s a sample** (the transient's largest step 2 ns over
    109 us; 30 samples at three corners, about 64 minutes on two processes). Fix: 20
    ns, which the pump's clock edges still bound in the first part: the same figures
    within 0.1 mV at tt in 53 s.

Met in the work on the review of the signed-off design, every exit under a live PA
(S1):

36. **The mode bench's first change came 37 ns after READY at ss_cold** (the bench's
    first run under the PA that obeys the datasheet; it stopped on its own check, 100
    ns). Cause: with n2's reservoir at 2.0 pF the start from a discharged pump is
    slower: READY rose at 1.361 us, and TX fell at 1.398 us. Fix: the changes start at
    2.2 us, 100 ns after the latest READY that the row mode_en_ready allows (2 us); EN
    to READY reads 1311 ns at ss_cold.
37. **The clock stop's 18 dBm burst read M1 over its range at ff_cold** (mode bench;
    the burst timed by the bench's prediction of the regulator's restart, with no
    breakpoint). First, with the burst at the prediction itself: M1's terminal pairs
    1.766 V at tt and 1.942 V at ff_hot in that window against 1.751 and 1.920 V in
    every other, 1.583 V in every window at ss_cold: the overshoot of failure 28, a 1
    ns onset stepped over. With the step sensor on from the prediction and the burst
    10 ns later, tt and ff_hot read as the other windows, but ff_cold read 1.988 V
    (row 1.95 V; 1.897 V in the other windows) and S/D-to-body 0.264 V, both 0.2 ns
    after the clock's last edge, which the burst's onset met 3.6 ns before it: the
    prediction (the idle phase as long as the one before, less 20 ns) came only 14 ns
    before the stop. A prediction from n2's level (within 40 mV of the last restart)
    came 10 ns before it at ff_cold. Cause: the bench's PA started too close to the
    stop; nothing in the circuit couples the clock to M1 (ideal supplies). Fix: the
    burst starts 10 ns after the stop is armed, at the start of the idle phase that
    the stop ends, and the bench stops with a message if the PA starts less than 20 ns
    before the clock's last edge (it starts 354 ns before it at ff_cold, 434 ns at
    ff_hot); the window then reads 1.897 V at ff_cold, as the others.
38. **A TX fall 2 ns before a clock edge is not the least hold at every corner** (mode
    bench, TX exit): the hold read 121.3-121.4 ns at tt, ff_hot and ff_cold but 161.3
    ns at ss_cold and ss_hot, where READY's fall came too late for the live
    synchroniser's second flop at that edge. Not a failure of the circuit: a design
    run swept the phase (the controller's gate netlist, drv and rf, the pump's outputs
    ideal; TX falling 0.7 to 3 ns before an edge, twelve falls a run): every fall that
    catches an edge leaves READY's fall before it, so the hold is 120 ns plus the
    clock-to-g1 delay. The least hold read 121.4 ns at tt (coarse steps), 120.86 ns at
    ff_hot and 120.85 ns at ff_cold (READY's fall 0.19-0.25 ns before the edge; a fall
    0.1 ns later missed the edge and held 160.7 ns). The margin over the PA-off time
    is the clock-to-g1 delay, under a nanosecond: a slower edge on tx1 or a faster
    READY path would not take it below 120 ns, but a READY path slower than the
    synchroniser's clear would. The mode bench's EN exit caught its edge at every
    corner (121.7-121.8 ns).

Met in the work on the review of the signed-off design, the pump's junctions from the
first edge, its wells, the off mode (S4, S5, S6). Design runs of the pump alone (a
copy of pump_mc's start, the forward biases judged from EN), unless named otherwise.

39. **The wells pre-charged to VDD were not enough: 0.79-0.91 V at the first edges**
    (.ic of wb1, wb2, n1, n2 and the flying nodes at VDD, tt). Cause: the first edge
    lifts a flying node by a full VDD in about 1.5 ns, while its n-well is charged
    only by a 150 fF gate-doubler node through a rectifier that conducts once its
    |Vgs| passes the 5 V PMOS threshold: the p+ junction carries the charge first.
    Fix: the soft start and the bootstrapped rectifiers below.
40. **A soft start alone (the drivers' swing raised over 1 us) still read 0.52-0.74
    V** (tt). Cause: each rectifier's gate was the partner doubler node, so |Vgs|
    equalled the drive's swing, under the threshold for the first half of the ramp,
    and the junction did the rectifying (about 0.6 V at the tenths of a uA that the
    well needs). Fix: each rectifier's gate is a bootstrapped node, coupled by 50 fF
    from a full-swing copy of the phase and clamped to the well by a cross-coupled
    pair: about 0.85 VDD of |Vgs| whatever the drive's swing.
41. **The drivers' supply floated near VDD until the start (0.73-0.77 V)**. Cause: the
    header off left vdrv to leak up to VDD, so the first edges carried the full swing.
    Fix: xsd holds vdrv at vss until the start.
42. **A ramp that began before the clock ran read 0.63 V**. Cause: with the clock
    gated the rest state holds p2 high; its nodes rose with the ramp while no edge had
    yet set the bootstrapped gates, so no rectifier conducted. Fix: the ramp starts on
    the first burst of the gated clock (the latch started).
43. **Rectifiers from the flying nodes as well read 0.33 V in regulation**. Cause: wb1
    followed the flying node's droop as it delivered to n1, and the next edge lifted
    the other node over it. Fix: the rectifiers take only the doubler nodes, which
    carry no load.
44. **A PMOS pre-bias from vdd with its gate on n1 either lagged or fought** (0.53 V
    at EN at 0.42/1, 0.44 V during the start at 2/0.5). Cause: it must charge wb1
    within the 20 ns from a discharged state to EN, and while wb1 runs ahead of n1 in
    the start it conducts from wb1 back to vdd. And with one bootstrapped gate low at
    rest, the rectifier tied wb1 to its doubler node, a diode under VDD. Fix: a native
    NMOS follower from vdd (n+ nodes only; off once wb1 is above vdd), natives that
    hold both rectifier gates near VDD until the start, and stage 1's isolating deep
    n-well on vdd with its p-well, so that wb1 carries only p+ nodes that a discharged
    pump holds a diode under VDD. With it the forward bias from EN is at most
    0.19-0.23 V over the five corners (pfwd_v; signoff sim ... pump --corner <each>).
45. **The pump bench's burst loop asked for a restart after the last stop** (ff_hot:
    'the measure tb found nothing', every row of the bench void). Cause: the stops
    were counted as mean x length of a 0/1 vector, 11.0000001 for 11, so the loop's "k
    < count" held for the last stop. Fix: the counts are rounded (floor of count +
    0.5), and counted from EN on.
46. **A restart 4 us after EN fell read 0.26-0.84 V** (pump_off's pfwd_restart_v over
    the five corners; the start from a discharged pump in the same run 0.19-0.23 V).
    Cause: the off mode resets the soft start but leaves the wells up (wb1 still about
    3 V); at the restart's first edge the bootstrapped rectifier, which conducts both
    ways, joins the well to its doubler node still at VDD (no swing yet), the well
    falls by 0.7 V and n1 and the other doubler node stand over it. Restarting at full
    swing instead would forward-bias the flying nodes over a well that has decayed.
    Not fixed (row pump_restart_fwd pending): the off mode should take the wells and
    the stage outputs down to the discharged state in a safe order, or the rectifiers
    should stay off until their doubler node passes the well.
47. **The bandgap from off took 5-10 us to settle** (the bias and the bandgap switched
    off with EN, started from EN at tt; vbg overshot to 1.7 V and rang). Cause: the
    reference was designed to stay on: its amplifier's 20/20 mirror at 0.6 uA a side
    (a pole near 0.4 us), the 1 pF Miller loop, the 6.6 pF input pair on the core's
    533 kOhm, the dividers' 0.19 us. A kick of the core's nodes and a faster amplifier
    (tail 4.8 uA, loads 20/5, Miller 4 pF) were tried: the loop rang or went negative.
    Fix (first cut): the bandgap, its amplifier and the bias branch stay on with EN
    low; the comparators, the linear stage, the timers and the clock are off. The off
    mode then draws about 7-8 uA, over the 1 uA row (pending): a reference that starts
    in a few hundred ns is the next step. (Failure 52 replaced this: the bandgap
    idles at a tenth of its current.)

Then the off mode's current and the restart. Design runs of the bias
and the bandgap from EN (a copy of the pump with the bandgap changed, EN low before,
the clock running), of an idle deck (EN low for 10 us after a run) and of pump_off and
the pump bench (signoff sim ... --corner <each>).

48. **Switched off with EN, the bandgap as drawn restarted in 3-4 us and overshot to
    1.7 V** (the bias's resistor and the pass PMOS's gate switched by EN, tt: vbg at
    1.48-1.71 V from 0.7 to 3.9 us after EN). Cause: the start-up pulls og to ground
    until vbg passes an NMOS threshold and leaves it there, and the loop (a 1.2 uA
    tail into 1 pF of Miller and the pass PMOS's 1.2 pF of gate) slews og back at
    about 1 V/us while the PNP nodes (qa, bb) still lag vbg. Fix: the bandgap no
    longer stops (below).
49. **A smaller, faster loop rang from zero** (pair 24/4, loads 8/8, tail 2.4 uA,
    Miller 0.24 pF, pass PMOS 10/2, vbg's, vref's and vrn's capacitors 0.1, 0.24, 0.2
    pF; tt: 1.74 V at 0.7 us, 1.06 V at 1.3 us, settled by 2.5 us). Cause: the core's
    nodes are slow in themselves (bb about 88 kOhm into the pair's gates, the PNPs,
    the poly's own capacitance), and a start that charges vbg fast outruns them.
50. **Pre-charging og to a replica's level, with a boost timer and vbg, qa and bb
    shorted while it ran, still overshot by 5-20% at ss_cold** (sink 3 x nominal for
    0.2-0.45 us). Cause: the low-threshold switch from vbg to qa stops clamping once
    vbg is a threshold over qa (VGS 0.8 V at ss_cold), the timer's length moves with
    the corner, and the original start-up fired again at release (its threshold near
    0.8 V at ss_cold). With the follower start-up instead the core stuck at ss_cold
    near vbg 0.58 V, qa equal to bb (a second zero-current state).
51. **READY rose with VDNW at 2.3-2.6 V while the reference was starting** (the same
    runs, a restart 1 us after EN fell, tt and ss_cold). Cause: dnw_ok compares a tap
    of VDNW with vref, and VDNW, still up from the last run, stood over a vref still
    rising. A bandgap that stops needs READY held until it has settled; the idle
    bandgap avoids it (vref held on its capacitor: READY came with VDNW at 3.44-3.46 V
    in every restart run).
52. **Fix: the bandgap idles at a tenth of its current with EN low.** Series resistors
    (R1 x 10, R2 x 11.1) shorted by low-threshold NMOS while en is high; R2/R1 rises
    by ln 10 / ln 24 as Vbe falls by Vt ln 10, both PTAT, so vbg holds (1.238 V idling
    against 1.229 V running, ff_hot, 10 us); the dividers on vbg are cut at both ends
    (vref and vrn keep their charge); the bias branch's 1 MOhm gets 9 MOhm more. With
    the faster amplifier (pair 24/4, loads 8/8, tail 2.4 uA, Miller 1 pF, pass 10/2)
    vbg is within 1% 0.8-1.0 us after EN at tt and ss_cold, from the idle state at the
    operating point and after an off mode (design runs). R1 went from 353 to 356.6 um
    for the new amplifier's offset: vbg 1.2271 V at tt against 1.2273 V before
    (pump_thr's vbg_v).
53. **The soft start cost 0.1 us of READY at ss_cold** (Css 0.5 pF, tau about 0.3 us).
    Css is now 0.33 pF: EN to READY 1.71 us at ss_cold (1.84 before), EN to 3.3 V 0.99
    us at tt, 1.51 us at ss_cold, the start's forward bias 0.19-0.23 V (pump, five
    corners). 0.2 pF read 1.54 us but 0.279 V at ss_cold, too near the 0.3 V row
    (design runs of pump_off). Partly met: ss_hot still 1.61 us to 3.3 V (the
    architecture's 1 us).
54. **VDNW's spread in mismatch after the amplifier's change** (pump_mc, 30 samples):
    from 2 us 3.384-3.482 V at ss_cold (sigma 23 mV, 20 mV in round 1's run) and
    3.386-3.461 V at ff_cold (sigma 19 mV, 32 mV before); the window's 3.5 V row holds
    with 18 mV to spare at ss_cold (the final soft start). Not a failure of a row; a
    larger pair (48/4) would halve the amplifier's share at some cost in speed (not
    run).
55. **The small gates leaked 1.04 uA at ff_hot with EN low** (the idle deck, each
    gate's vdd on its own source: 56 nA per um of off pfet_01v8). Fix: their PMOS are
    the kit's pfet_01v8_hvt. The off mode at ff_hot then read 0.77-0.94 uA in the idle
    deck.
56. **The soft start's header leaked into xsd with EN low** (xss 40 um at VGS 0 into
    xsd, which held vdrv at vss: 1.6 uA of the 3.6 uA at ff_hot). Fix: xsd conducts
    only with en high (a series NMOS on en); vdrv floats to VDD in the off mode and
    xsd takes it down at EN before the clock's first burst.
57. **n2's decay drew its divider's current from vdd** (its reservoir sits on vdd:
    about 0.7 uA of the window at tt). Fix: the divider on n2 is cut with EN low. Cut
    at its bottom, the taps floated up to n2 and took 0.75 us to come down at a
    restart, so the clock first ran 0.75 us after EN and READY came 1.92-1.96 us after
    EN at ss_cold and ss_hot (pump_off's t_ok2_us). Fix: the cut is at the top, a 5 V
    PMOS driven by a level shifter in n2's domain, the speed-up capacitor on the
    switched top: the restart's READY 0.63-1.44 us over the five corners (0.64-1.45 us
    with the earlier soft start).
58. **The restart still forward-biases at ff: 0.36 V at ff_cold, 0.63 V at ff_hot**
    (pump_off's pfwd_restart_v, 4 us of off mode, 0.34 V at ff_cold with Css 0.5 pF
    and 0.36 V with 0.33 pF; 0.17-0.25 V at tt, ss_cold, ss_hot; after 300 ns and 1 us
    of off mode 0.61 and 0.62 V at ff_hot, 0.33 and 0.35 V at ff_cold, 0.13-0.25 V
    elsewhere: pump_off with the restart moved). Cause (ff_hot, the waveforms): the
    wells stay up in the off mode (wb1 3.75 V, wb2 4.80 V); at the restart xsd takes
    vdrv from VDD to vss, the phase that rested high falls by VDD and the rectifier
    whose gate the full-swing bootstrap drive kicks low joins wb2 to h2b (2.5 V) while
    h2a, its rectifier off, stays at 3.6 V: h2a 0.63 V over wb2. With vdrv held at vss
    in the off mode (round 1) it read 0.84 V. Not fixed (row pump_restart_fwd
    pending): the rectifiers should conduct only from the doubler node to the well at
    a restart (hold both gates at the well until the drive's swing passes the well's
    droop, or skip the soft start while the wells are still up), or the off mode
    should take the stage outputs, the doubler nodes and then the wells down to VDD in
    that order (PMOS to vdd from each, gated through level shifters in each well's
    domain: the discharge returns into vdd, not from it).
59. **Taking the stages' p+ nodes to VDD in the off mode made every start worse**
    (PMOS from each doubler node, flying node, n1 and n2 to vdd, gated through level
    shifters in wb1's and wb2's domains; pump_off at ff_hot: off mode 0.80 V, start
    0.49 V, restart 0.76 V). Causes: the PMOS conduct both ways, so with EN low they
    also lift a discharged node to VDD over a well that its native pre-bias holds
    0.2-0.3 V lower; n2 taken under VDNW forward-biases the linear stage's mirror
    (vdnw's p+ in n2's n-well, 0.80 V); and at the restart xsd's step of vdrv from VDD
    to vss pulls the nodes on p2 under n1, whose p-well junctions drag n1 and, through
    xcw2, wb2 down with them (h2b 0.76 V over wb2 at the worst, 170 ns after EN). Not
    in the pump.
60. **At a restart vbg sags by about 9% for 0.3 us.** At EN the core's current rises
    tenfold and the dividers reconnect: vbg fell to 1.12 V at ss_cold and was within
    1% 0.7-0.95 us after EN (design runs, a restart 1 us after EN fell). Not a failure
    of a row (the restart's READY 0.63-1.44 us, its bias 3.370-3.431 V), recorded for
    the next step: a 80-240 fF capacitor from enb to og (to step og with the pass
    current) moved READY by 0.04-0.11 us and is not in the pump.

Met in the work on the review of the signed-off design, EN to READY at the slow
corners after the off mode and the soft start:

61. **EN to READY 1.99 us at ss_hot: VDNW's final approach followed vref** (the pump
    bench on main; 1.90 us in a design deck of the pump alone at ss_hot). Cause (the
    deck's waveforms): at EN the reference's load rises about twentyfold (the core at
    ten times its idle current, the two dividers on vbg connected again), while the
    pass PMOS's gate stood at its idle level: vbg fell from 1.24 to 1.03 V in 0.2 us
    and came back with the Miller loop's slow tail (tau about 0.6 us), vref with it
    (0.77 V at 0.4 us, 0.87 V at 2 us); the linear stage holds VDNW to vref, and
    dnw_ok's threshold moves with vref. Fix: the pass PMOS split by its load - a
    0.42/3 device alone with EN low, and a 9.5/2 device joined by a switch (gate enb)
    with EN high, so og stands near its running level in the idle state: vbg dips to
    1.16 V only (deck, ss_hot). Tried: 0.5/2 (og 0.62 against 0.51 V running; vbg to
    1.11 V, READY 1.70 us); 0.42/4 (og a little low; vbg overshot by 15 mV, VDNW to
    3.50 V); 0.42/8 (VDNW to 3.60 V) (decks at ss_hot). At ff_hot vbg still
    overshoots to 1.26 V 0.5 us after EN (to 1.235 V before), the stop threshold with
    it: wb2 reaches 4.949 V in the pump bench at ff_hot against 4.889 V before (row
    5.0 V; 4.955 V with dnw_ok's comparator as kept; 0.42/2.5 gave 4.937 V in the
    deck).
62. **The clock first ran 0.2 us after EN: it waited for the stop comparator.**
    Cause: asleep, the stop comparator's first stage output floated high, so "above"
    stood high and held the run latch reset until nb had woken its tail and its
    second stage's pb (0.22 us at ss_hot; deck). Fix: with EN low the stop
    comparator's o1 is held low and its output high, the restart comparator's output
    low, so the run latch stays set through the off mode and the clock may run from
    EN. The soft start's latch, set by run before, would then have begun with vdrv
    still floated up from the off mode: it is now set once rung is high and vdrv is
    low, and the clock's first edge waits for it.
63. **READY came 0.25-0.3 us after VDNW passed the rise at ss_cold** (deck of the
    pump alone: VDNW over the rise at 1.35 us, READY at 1.65 us; the pump bench 1.73 us
    with fixes 61-62). Cause: dnw_ok's comparator, tail 2.4 uA, rests with o1 near
    vdd under the threshold and slews it over about 1.2 V into its second stage's trip
    with a few mV of overdrive. Tried: its tail at 4.8 uA (tw 8, the sink a quarter of
    it as before): READY 1.42 us in the deck, 1.46 us in the pump bench at ss_cold,
    but pump_rdy at ss_cold read the rise at 3.269 V and the fall at 3.235 V, under
    the 3.3 V floor (tw 6: 3.349 and 3.316 V; tw 4: 3.383 and 3.348 V; 3.385 and
    3.354 V at tt with tw 8): the larger tail has too little headroom under taps at
    about 0.87 V at ss_cold. Not kept; not fixed: EN to READY 1.73 us at ss_cold (the
    contract 1.6 us). Also tried: the tail at 4.8 uA with a low-threshold pair
    (nfet_01v8_lvt): READY 1.27 us at ss_cold, but before both wells reached 3.3 V
    (1.28 us), and pump_rdy at ss_cold found no fall of dnw_ok at all (pump and
    pump_rdy at ss_cold, design runs, not kept). Next: a comparator whose o1 is
    clamped near its trip while VDNW is under the rise.
64. **The start's forward bias at ss_cold rose from 0.234 to 0.248 V** (pump bench,
    pfwd_v, before and after fixes 61-62; row 0.3 V). Not the soft start's earlier
    begin: an RC delay from EN to the soft start's set (xsd holding vdrv at vss
    meanwhile) read 0.248 V with about 40 ns and 0.242 V with about 0.2 us, and the
    0.2 us delay took READY to 1.71 us and VDNW to 3.512 V at 2 us (the window's
    3.5 V missed) (pump bench at ss_cold, design runs, not kept). Cause not found in
    the time; met with 52 mV.
65. **With the start from EN the restart read 0.316 V at ss_cold** (pump_off,
    pfwd_restart_v, 4 us of off mode; 0.20-0.25 V there before; 0.211 V at tt,
    0.166 V at ss_hot, 0.240 V at ff_cold and at ff_hot, where it read 0.36 and
    0.63 V before). Tried (with dnw_ok's comparator at tw 8, failure 63): an RC delay from EN to the soft start's set read 0.296 V
    with about 40 ns and 0.267 V with about 100 ns, and 0.296 V again with xsd 8 um
    (vdrv fully at vss when the soft start begins), so the level vdrv starts from is
    not the cause; the time from EN to the first edges is (pump_off at ss_cold,
    design runs, not kept: 100 ns cost about 0.13 us of READY at ss_cold, and the
    0.2 us delay of failure 64 took VDNW over the window's 3.5 V at 2 us). Not fixed
    (row pump_restart_fwd pending); the node that still settles in that time was not
    found.

Met in the sign-off run after the parts were merged (`signoff run signoff/tektrs.toml`,
2026-12-24: SIGNOFF FAIL on these three rows and pump_restart_fwd; the three then went
on the pending list):

66. **The mode bench's start window read the wells at -0.07 V at ss_cold** (row
    mode_well_reverse; mode_en_ready read -50 ns there, a pass for the wrong reason).
    Cause: the operating point, found by gmin stepping, left the controller's and the
    pump's logic at mid-rail at t = 0 (READY 0.875 V, dnw_ok 0.82 V, g1 0.80 V; a copy
    of the run's deck to 300 ns), so the bench read READY as rising at t = 0 and its PA
    fired 50 ns later into wells still at 0 V, before EN. Not the circuit: rst_n is low
    then and READY may not be heeded before EN. Fix: the bench's PA heeds READY only
    from EN's rise, READY's first rise is read from EN, and the bench stops if READY is
    high at EN's rise. With it the mode bench at ss_cold meets every row (`signoff sim
    signoff/tektrs.toml mode --corner ss_cold`, design run): EN to READY 1591 ns, the
    wells' least reverse bias 2.170 V, hold 121.7 ns, the wells through the holds
    3.316 V; the other corners were not rerun (READY there rose about 1 us after EN in
    the sign-off run, so the gate changes nothing before it).
67. **dnw_ok's fall read 3.297 V in 2 of pump_rdy's 90 samples** (ff_hot, samples 29
    and 30, 3.297 and 3.297 V; row dnw_ok_fall_rdy_mismatch, 3.3 V; 3.328 V at the least in the
    S3 window's design runs). Cause, not yet confirmed by a run: the work merged after those runs
    changed the reference (the bandgap's amplifier at pair 24/4 for a fast start, its
    idle series resistors), and dnw_ok's fall moves with vref. Not fixed (pending).
68. **VDNW passed 3.5 V in 4 of pump_mc's 120 samples** (ss_cold samples 15, 21, 23, 27: 3.507-3.529 V;
    row dnw_window_mismatch, 3.5 V). Cause: with the start
    from EN the pump reaches 2 us after EN with VDNW still settling from its start's
    overshoot (3.481 V at 2 us at ss_cold, nominal) and the linear stage's spread on
    top. Not fixed (pending): a start that overshoots less, or a linear stage with more
    loop gain (the open points).
69. **`.ci/run` passed CI's two-hour limit** (the run after the narrowing of the pump's
    statements: killed in the whole specification's sign-off; a clean clone here: the
    specification's rows took 8092 s with the mode bench's five runs timed out at 30
    min). Cause: this machine runs the benches about four times slower than the machine
    of the sign-off run of 2026-12-24 02:19 (a pump_rdy sample at tt: 232 s alone
    against 53 s), and the work since then had made the sign-off long: pump_rdy's 90
    samples at Gear, reltol 1e-4 and trtol 1 (about 300 s each with eight runs at once),
    and the mode bench, the longest single run (40 min at tt with the machine loaded),
    queued last (signoff started the runs in the rows' order). Fix, with every row's
    bench, corners, samples and limit as they were: pump_rdy at ngspice's default
    integration (figures in its header); pump_thr's EN-low part, whose clock burst at
    the ramps' tight tolerances took most of its run, in a second run of the same sample
    at the default integration (its header); the pump benches but pump_thr on the KLU
    solver (at tt pump_mc's figures the same, 77 s against 87 s; the pump bench's and
    pump_off's within 1 mV and 0.03% of the current); the mode rows first among the
    project's rows. Not taken: device bypass, which the mode bench uses, for the pump
    benches (in pump_mc at tt it read VDNW's top 10 mV and the greatest node 5 mV
    lower); KLU for tx_comp (it moved its time points, with no gain seen in a loaded
    run); for pump_thr, ramps cut to the thresholds' span at the same rates and KLU: its
    ramps are the cheap part (15 s of 85 s to 150 us at ff_hot), and with both, the
    regulation latch read the restart at 4.059 V against 3.934 V at ff_hot (a printed
    figure, no row): with either alone it read 3.934 V. ngspice applies no option
    changed between a stop and a resume: after a first part at the default, a resume at
    reltol 0.05 or at trapezoidal integration gave the same figures, to the last digit,
    as a resume at Gear and reltol 1e-4 (pump_rdy, ss_cold sample 1), so a bench can't
    change its integration part-way through a run. With the fix `.ci/run` on a clean
    clone with an empty HOME took 91 min (5464 s; the rows 4903 s, the mode bench about
    53 min a corner) and ended SIGNOFF OPEN, the three rows of the pending list missed
    as before and every other row met.

## The drawn core

layout/tektrs_core.tcl draws the core in Magic from the kit's generators (nfet_01v8
rows, res_high_po chains, MIMs, deep_nwell_draw, subconn_guard_draw); `make layout`
writes build/layout/tektrs_core.gds. 149.5 x 87.9 um inside the substrate ring
(13,385 um2, `signoff run signoff/tektrs_core.toml`: DRC clean in the kit's KLayout
deck and in Magic's full rules, LVS match of 26 devices and 15 ports, 1252 fF of
wiring). M1 is 4 rows of 20 fingers, M2 5 rows of 26; between rows a bus on metals 1-4
takes one net's strips from both rows, the buses end in trunks on metals 2-5. Rg, Rb,
Rdnw are 4 series segments of 21.4 um at 1.41 um, Rgd 10 of 19.26 um at 0.35 um,
joined end to end on metal 1 (netgen merges series resistors). The trim: seven switches
in a row, the units on a 3 x 3 grid with unit 0 in the centre, bank 2 on the corners
and bank 1 beside the centre (common centroid), C3 beside the grid, a metal 5 plane on
the top plates. `sub` is the one net that taps the substrate (the ring and tap strips
between the trim switches); vss taps nothing. doc/layout.png is made by `make
layout-png` from that GDS.

What the capacitance-only extraction holds (pex of that run): bw1-dnw1 101.4 fF,
bw2-dnw2 135.6 fF, dnw1-sub 124.0 fF, dnw2-sub 161.5 fF; to sub: p1 10.4, p2 11.1, p3
23.5 fF; the largest couplings p3-vss 122.5 fF (M2's strips and buses) and p1-p2
60.5 fF (M1's strips).

### Buses and routes as resistors (the design review of the first cut, F6)

A "c" extraction holds no wire resistance: tektrs_rf carries the routes outside the
core and the core's buses as explicit resistors, each an estimate at the kit's typical
sheet resistance (metals 1-2 0.125, 3-4 0.047, metal 5 0.0285 ohm/sq; stacked metals
1-4 0.0171, metals 2-5 0.0117 ohm/sq):

| Part | Drawn (or planned) | Squares | R (ohm) |
|---|---|---|---|
| M1 strips, a side | 40 metal 1 strips 0.23 x 4 um over local interconnect, fed along their length | 17 each | 0.72 each, 0.018 in parallel |
| M1 buses, P2 side / P1 side | 3 / 2 buses 2.6 um wide, 9.6 um over the fingers, fed along their length | 3.7 each | 0.007 / 0.011 |
| M1 trunks | 4 x 30.6 um, metals 2-5, fed at the buses (about half) | 7.65 | 0.045 |
| M1 exits | P2 10 um wide, 10.6 um; P1 4.2 um down | about 1.05 | 0.012 |
| M1, a side in all | | | 0.08 (rb1d, rb1s) |
| M2, a side | 65 strips (0.011), 3 buses of 4.8 sq (0.009), trunk 4 x 37.6 um (9.4 sq, half: 0.055), exit (0.012) | | 0.09 (rb2d, rb2s) |
| P1 route | 100 x 10 um, metal 4 | 10 | 0.47 |
| P2 route | 200 x 10 um, metal 4 | 20 | 0.94 |
| P3 route, L1 to the M2/C3/LNA node | 200 x 10 um, metal 4 | 20 | 0.94 |
| M2's ground return | 200 x 20 um, metal 4 | 10 | 0.47 |
| C2's ground return | 50 x 20 um, metal 4 | 2.5 | 0.12 |
| g1, g2, vdnw routes | 100 x 1 um, metal 2 | 100 | 12.5 each |

Inside the core and not modelled: the P3 strap to the trim (metals 4+5, 17.6 x
25.3 um, 1.44 sq, 0.025 ohm) and the trim units' metal 3 wires to their switches (1 um
wide, 5 to 37 um: 0.24 to 1.7 ohm, in series with each unit switch's 23 ohm at ss_hot).
The routes' and buses' resistance adds 0.27 dB of Tx loss and takes 2.3 dB of Tx
isolation at tt (design run, code 4, against the same netlist with every route and bus
at 0 ohm; the review's hand estimate was about +0.15 dB and -3 dB at ss_hot): P1
0.04 dB, P2 0.08, P3 0.07, the ground returns 0.04, the buses 0.03 dB.

### The well capacitance counted once (design review R8)

Magic extracts the wells' linear capacitance and no diode: tektrs_rf takes wellcj, 0
(the default) for DC-only copies of the kit's well diodes (cj = cjsw = 0, every other
parameter the kit's; tools/well_diodes.py writes both with a parameter cjscale), 1 for
the full diodes of a schematic run. Body tracking |v(bw1)| / |v(cp2)| in Tx at
2.45 GHz, the track bench at tt:

| Netlist | Well diodes | Body tracking | DNW tracking |
|---|---|---|---|
| schematic core (`--schematic --at wellcj=1`) | full | 0.990 | 0.564 |
| extraction (the sign-off) | DC-only | 0.965 | 0.517 |
| extraction, diodes in full (counted twice) | full | 0.941 | 0.538 |
| schematic core, DC-only diodes (no well capacitance) | DC-only | 1.026 | 0.086 |

## Open points

- The well diodes have no series resistance (rs = 0; the kit's few picoohms were
  none either). A transient that drives 18 dBm into P1 with the deep n-wells still at
  0 V stopped at 0.22 ns with 'timestep too small' on M1's p-well (design run at
  ss_cold, the first cut). The product never does it: READY waits for dnw_ok, the
  wells stay biased through every exit (mode_vdnw_hold), and the mode bench's PA
  drives only from READY's rise to the PA-off time after its fall; a PA that broke
  the rule is not simulated.
- VDNW's set point moves by 0.35% against vref over tt, ss_cold and ff_hot and by a
  sigma of 0.26% in the samples: the linear stage's systematic offset (the mirror
  diode's share of the output over the amplifier's gm, about 20 mV at treg). READY's
  margin is met in every sample (pump_rdy), but the window between the 3.3 V floor and
  the 3.5 V top is spent on it; a linear stage with more loop gain would give some back.
- The restart from the off mode with the wells still up forward-biases the pump's
  junctions by up to 0.63 V at ff_hot (failure 58; row pump_restart_fwd, in the
  pending list): the start from a discharged pump reads 0.19-0.23 V. With the start
  from EN it reads 0.17-0.24 V at ss_hot, tt, ff_cold and ff_hot but 0.32 V at
  ss_cold (failure 65).
- With the start from EN (failures 61-62), EN to both deep n-wells at 3.3 V reads
  1.28 us at ss_cold and 1.01 us at ss_hot, over the architecture's 1 us budget at ss,
  and EN to READY 1.73 us at ss_cold (1.55 us at ss_hot) in the pump bench: the bias
  row at 2 us and the mode bench's EN-to-READY row (2 us) are met, with little to
  spare at ss_cold (failure 63: dnw_ok's comparator slews for 0.25-0.3 us); the pump and drivers
  draw 52 uA at tt, over the architecture's 30 uA for after sign-off (the issue on the
  power headroom takes the running current).
- Five cases outside every bench fail, each in the pending list with its cause (rows
  review_*): the wells' rectifiers' bootstrapped gates forward-bias to their n-well at
  the first clock edge of every start (their bootstrap MIMs ride the full-swing
  phases); the gate drivers' leakage takes VDD's off-mode current past 1 uA at ff_hot;
  after a power-up with EN high the idle bandgap's overshoot at EN (the mechanism of
  failure 48) puts the bias and READY over the window's top, and a PA at 18 dBm then
  takes the well junctions past 5.0 V; after an off mode shorter than 4 us vref's dip
  at EN lets dnw_ok and READY rise with the bias under 3.3 V. Not fixed; none is run
  by a bench of the project yet.
- The controller's flow GDS is not run through KLayout's DRC deck (the flow's own
  router DRC is clean); it has 16 hold buffers from the fast corner.
