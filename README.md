# tektrs: 2.4 GHz floating triple-well T/R antenna switch in SKY130

tektrs is the transmit/receive antenna switch of an 802.11g WLAN transceiver, on the
SKY130 kit's transistors. In transmit it passes the on-chip PA (port 1) to the antenna
(port 2) at 1.5 dB loss or less; in receive it routes the antenna to the LNA (port 3)
through a C-L-C pi match whose centre a 3-bit trim sets at each corner.

Each switch NMOS (nfet_01v8) sits in its own deep n-well, with its gate, p-well body and
deep n-well each fed through a res_high_po resistor: the body to ground, the deep n-well
to an on-chip bias above VDD from a charge pump. Gate and body follow the RF swing and
no junction conducts, so the switch neither leaks signal into the substrate nor
compresses at 18 dBm. The technique follows "A Low Insertion Loss, High Linearity, T/R
Switch in 65 nm Bulk CMOS for WLAN 802.11g Applications" (Han, Carter, Larson, Behzad).

State of the project: the whole specification is built. The core (M1, M2, their bias
resistors, Cbb, C3 and the trim) is drawn in Magic and every row is judged on its
extraction; the gate drivers, the pump and the pi match's L1 and C2 are schematic
netlists; the controller is synthesisable SystemVerilog taken through the kit's
OpenROAD flow on sky130hd, and its gate netlist, in the kit's cells as transistors,
sits in the top for the mode bench. A Verilog-A model (OpenVAF) stands for the switch
in both states with its compression. The datasheet is doc/datasheet.md. What is still
open stands in `signoff/pending` (CI prints it).

Beyond the specification (the review of the signed-off design): every exit (TX, EN or
the wells' bias falling, or the clock stopping) holds the Tx state for the PA-off time
under a live PA; dnw_ok has real hysteresis and READY rises in every mismatch sample;
the pump's transfer switches, start-up diodes, gate doublers and linear stage stay
within the 0.3 V forward-bias limit from EN's first edge at a start from a discharged
pump, but the wells' rectifiers' bootstrapped gates forward-bias to their n-well past
0.3 V at the first clock edge of every start (failing); and EN low is an off mode in
which the pump draws under 1 uA from VDD, while with the gate drivers' leakage VDD's
current passes 1 uA at ff_hot (failing). The bias figures hold with EN raised once the
pump's reference has settled, as every bench starts: after a power-up with EN high
READY rises with the bias over its window's top, and after an off mode shorter than
4 us it can rise with the bias under 3.3 V (both failing). Each failing case stands in
`signoff/pending`. The power headroom over 18 dBm, Touchstone views and the pump and
drivers drawn are still to come (doc/review.md, S2 and S7).

## Block diagram

```
  TX   EN   CLK (25 MHz)  RST_N         T2 T1 T0                      READY
   |    |    |              |              |                            ^
 +-v----v----v--------------v-----------------------------------------+---+
 | ctrl (rtl/tektrs_ctrl.sv, on VDDD): tx2 with TX, tx1 80-120 ns later,  |
 |  only with dnw_ok; READY a cycle after tx1; the exit holds 120 ns      |
 +---+--------+------------------------+---------------------------------+
     | tx1 tx2 | pump_en, clk   ^ dnw_ok
 +---v----+ +--v-----------+-------+
 | drv    | | pump: two latched    |
 | g1 g2  | | doubler stages, a    |
 +-+----+-+ | bandgap window,      |
   |    |   | dnw_ok               |
   |    |   +--+-------------------+
   |    |      | VDNW 3.41-3.43 V (to each switch's Rdnw)
 +-v----v------v------------------------------------------ tektrs_core ---+
 |  P1 ---[ M1 swtx ]--- P2          P3 ---[ M2 swrx ]--- vss             |
 |        Rg Rb Rdnw Cbb, own DNW    P3 ---[ C3 + trim 1:2:4 ]--- vss     |
 |  sub: the substrate under the core (its tap ring)                     |
 +------------------------------------------------------------------------+
   tektrs_rf around the core: C2 from P2 to vss, L1 (3.25 nH, Q = 10) from
   P2 to P3, the kit's well junction diodes (DC-only once drawn), the routes
   and buses as R and C, and the substrate resistance rsub from sub to vss
   (benches sweep 20 to 6500 ohm).
```

| Block | File | What it is |
|---|---|---|
| swtx | ip/tektrs_swtx.spice | M1, 320 um, floated: Rg, Rb, Rdnw of 20 kOhm, body bootstrap Cbb 0.3 pF; Rgd sets the gate-on level to 0.9 x VDD |
| swrx | ip/tektrs_swrx.spice | M2, 520 um, floated the same way |
| trim | ip/tektrs_trim.spice | C3 and seven unit MIMs, each with its switch, in banks of 1, 2, 4 |
| core | ip/tektrs_core.spice | swtx + swrx + trim: the drawn block (layout/tektrs_core.tcl) |
| rf | ip/tektrs_rf.spice | core, C2, L1, well diodes, routes, rsub |
| drv | ip/tektrs_drv.spice | inverter chains: g1 follows tx1, g2 follows tx2 |
| pump | ip/tektrs_pump.spice | deep n-well bias 3.41-3.43 V from a bandgap window; dnw_ok |
| sw | ip/tektrs_sw.spice | rf + drv + pump, without the controller: the analog benches' circuit |
| ctrl | rtl/tektrs_ctrl.sv | the controller (doc/ctrl.md); flow/ takes it through OpenROAD |
| top | ip/tektrs_top.spice | ctrl + rf + drv + pump; pins p1 p2 p3 tx en clk rst_n t0 t1 t2 ready vdd vddd vss |
| model | models/tektrs_sw.va | the Verilog-A model (doc/model.md) |
| L1 | models/l1_q10.spice | 3.25 nH with 5 ohm in series (Q = 10 at 2.45 GHz) |

Benches (benches/): tx_sp (Tx S-parameters), rx_trim and rx_trim_mc (the trim
procedure, then the Rx band; Python), tx_comp (transient at 18 dBm with the pump
running, at both ends of the bias window), pump, pump_thr and pump_mc (start-up,
regulation, thresholds, mismatch), ronw (on-resistance), track (body tracking), rx_pa
(the PA live in Rx: the Rx-mode limit), mode (the whole top through every mode
change), model (the Verilog-A model against the transistors; Python), ctrl (the
controller's Icarus benches and its flow's report).

## Results

<!-- results:begin -->
Generated by tools/results_table.py from `signoff run signoff/tektrs.toml` (signoff 1.6c, verdict SIGNOFF OPEN, report written 2026-12-25 03:16 UTC). The core is its drawn layout's extraction (capacitance only); the gate drivers and the pump are schematic netlists, and the controller (in the mode bench) is its flow's gate netlist in the kit's cells. Each cell is the worst value of the row at that corner, over its mismatch samples where the row has them; a dash: the row is not stated there, or its bench does not exist yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Tx insertion loss, port 1 to 2, at 2.45 GHz | <= 1.5 dB | 1.115 | 1.296 | 1.152 | 1.112 | 0.9899 | pass |
| Rx insertion loss, port 2 to 3, 2.40 to 2.50 GHz, after trim | <= 2 dB | 1.337 | 1.519 | 1.478 | 1.222 | 1.187 | pass |
| Tx-mode isolation, port 1 to 3, over the band | >= 22 dB | 28.38 | 26.21 | 28.15 | 28.53 | 30.87 | pass |
| Tx return loss S11 over the band | <= -9 dB | -26.17 | -21.22 | -20.93 | -25.03 | -24.04 | pass |
| Tx return loss S22 over the band | <= -9 dB | -25.19 | -20.1 | -20.04 | -22.43 | -22.16 | pass |
| Rx return loss S22 over the band, after trim | <= -9 dB | -13.51 | -12.48 | -12.44 | -14.64 | -14.58 | pass |
| Rx return loss S33 over the band, after trim | <= -9 dB | -28.06 | -26.47 | -26.63 | -27.77 | -27.8 | pass |
| Tx gain compression at 18 dBm output, transistor transient | <= 0.5 dB | 0.0206 | 0.0435 | 0.0316 | 0.0165 | 0.0089 | pass |
| Deep n-well bias from 2 us after enable to the end of the run | >= 3.3 and <= 5.5 V | 3.436 | 3.42 | 3.438 | 3.419 | 3.435 | pass |
| Supply current of pump and gate drivers, pump running | <= 200 uA | 53 | - | - | - | - | pass |
| Verilog-A model's Tx insertion loss against the transistors, at 2.45 GHz | <= 0.2 dB | 0.006761 | 0.01094 | 0.008788 | 0.005274 | 0.00358 | pass |
| Tx output 1 dB compression point, on the model (stretch) | >= 21 dBm | 33.83 | 32.73 | 33.48 | 33.84 | 34.1 | stretch |
| Rx-mode isolation, port 2 to 1, over the band (stretch) | >= 14 dB | 14.89 | 14.31 | 14.73 | 14.95 | 15.45 | stretch |
| EN rising to READY rising, from a discharged pump, TX high (the bias row's 2 us) | <= 2000 ns | 1391 | 1751 | 1591 | 1271 | 1031 | pass |
| TX rising (Rx to Tx) to READY rising | <= 200 ns | 130.8 | 131.2 | 131.1 | 130.6 | 130.6 | pass |
| TX rising to a settled S21 (within 0.1 dB), the PA live (the architecture's mode change: 200 ns) | <= 200 ns | 104.5 | 111 | 108.6 | 101.2 | 98.78 | pass |
| TX falling to READY falling (READY drops at once: the second review, case 1) | <= 5 ns | 1.551 | 1.82 | 1.879 | 1.266 | 1.251 | pass |
| READY's fall to M1's gate drive under half VDD, the least of the three exits (TX falling, EN falling, the clock stopped): the switches hold the Tx state for the PA-off time (S1) | >= 120 ns | 121.3 | 121.8 | 121.7 | 121.4 | 121.4 | pass |
| The clock's last edge to M1's gate drive under half VDD, the clock stopped with TX high (R3 as S1 leaves it): the pump's clock-loss detector (dnw_ok falls 49-95 ns after the last edge), then its hold timer (dnw_hold falls 136-274 ns after dnw_ok), then the gate's fall, 95 + 274 = 369 ns and the gate's few ns at the most, under 500 ns | <= 500 ns | 269.9 | 343.7 | 417.2 | 196.1 | 208 | pass |
| The deep n-wells' least bias (each averaged over a period of 2.45 GHz) from READY's fall to the end of the hold (M1's gate drive under half VDD), in the EN-low and the clock-stop exits (S1) | >= 3.3 V | 3.407 | 3.394 | 3.316 | 3.373 | 3.378 | pass |
| M1's greatest terminal-pair voltage through each change, the EN-low and clock-stop holds under the 18 dBm PA included (the kit's 1.95 V) | <= 1.95 V | 1.751 | 1.611 | 1.584 | 1.92 | 1.897 | pass |
| M2's greatest terminal-pair voltage through each change, the EN-low and clock-stop holds under the 18 dBm PA included (the kit's 1.95 V) | <= 1.95 V | 1.662 | 1.509 | 1.495 | 1.83 | 1.828 | pass |
| Greatest source or drain to body forward bias of M1 and M2 through each change, the EN-low and clock-stop holds under the 18 dBm PA included (the kit's 0.3 V) | <= 0.3 V | 0.2657 | 0.2536 | 0.2786 | 0.2536 | 0.2785 | pass |
| Least reverse bias of each deep n-well to its p-well and to the substrate through each change, the EN-low and clock-stop holds under the 18 dBm PA included | >= 1 V | 2.385 | 2.368 | 2.17 | 2.387 | 2.402 | pass |
| Greatest |V(P3)| from TX rising to READY over that of steady Rx at the same PA level: what the Rx-to-Tx change adds on the LNA (R4) | <= 1.1 | 1.023 | 1.013 | 1.017 | 1.026 | 1.042 | pass |
| The bench's PA envelope from 130 to 250 ns after each fall of READY (the bench's PA drives 18 dBm for the PA-off time, 120 ns, then stops) | <= 0.05 V | 0 | 0 | 0 | 0 | 0 | pass |
| M1 greatest gate-source voltage at 18 dBm output | <= 1.95 V | 1.66 | 1.539 | 1.502 | 1.821 | 1.823 | pass |
| M1 greatest gate-drain voltage at 18 dBm output | <= 1.95 V | 1.772 | 1.641 | 1.605 | 1.942 | 1.914 | pass |
| M1 greatest gate-body voltage at 18 dBm output | <= 1.95 V | 1.709 | 1.505 | 1.52 | 1.898 | 1.911 | pass |
| M2 greatest gate-source voltage at 18 dBm output | <= 1.95 V | 1.666 | 1.515 | 1.497 | 1.833 | 1.818 | pass |
| M2 greatest gate-drain voltage at 18 dBm output | <= 1.95 V | 1.667 | 1.516 | 1.497 | 1.835 | 1.821 | pass |
| M2 greatest gate-body voltage at 18 dBm output | <= 1.95 V | 1.664 | 1.494 | 1.489 | 1.838 | 1.836 | pass |
| M1 and M2 greatest drain-source, drain-body and source-body voltages at 18 dBm output | <= 1.95 V | 0.2479 | 0.2976 | 0.2423 | 0.2624 | 0.2451 | pass |
| Greatest pump node voltage during the Tx transient (5 V devices) | <= 5.5 V | 4.332 | 4.037 | 3.978 | 4.588 | 4.445 | pass |
| Greatest forward bias of M1's and M2's source and drain to body junctions at 18 dBm output | <= 0.3 V | 0.2423 | 0.2516 | 0.2273 | 0.2614 | 0.2419 | pass |
| Least reverse bias of each deep n-well to its p-well and to the substrate at 18 dBm output | >= 1 V | 2.104 | 2.033 | 2.075 | 2.127 | 2.17 | pass |
| Greatest reverse bias of each p-well to its deep n-well at 18 dBm output, deep n-wells started at 3.3 V (the pump running) | <= 5 V | 4.632 | 4.642 | 4.641 | 4.61 | 4.616 | pass |
| Greatest reverse bias of each p-well to its deep n-well at 18 dBm output, deep n-wells started at the top of the window that the pump holds (tx_comp's vdnw_top) | <= 5 V | 4.714 | 4.755 | 4.733 | 4.686 | 4.668 | pass |
| Greatest voltage of each deep n-well to the substrate at 18 dBm output, deep n-wells started at 3.3 V (the pump running) | <= 5 V | 4.422 | 4.427 | 4.427 | 4.407 | 4.412 | pass |
| Greatest voltage of each deep n-well to the substrate at 18 dBm output, deep n-wells started at the top of the window that the pump holds (tx_comp's vdnw_top) | <= 5 V | 4.503 | 4.541 | 4.519 | 4.481 | 4.462 | pass |
| Each deep n-well's mean less VDNW's over the window at 18 dBm output (rectification), deep n-wells started at 3.3 V (the pump running) | >= -0.05 and <= 0.05 V | -0.005638 | -0.005024 | -0.006133 | -0.004614 | -0.00501 | pass |
| Each deep n-well's mean less VDNW's over the window at 18 dBm output (rectification), deep n-wells started at the top of the window that the pump holds (tx_comp's vdnw_top) | >= -0.05 and <= 0.05 V | 0.002373 | 0.002835 | 0.002241 | 0.002924 | 0.002359 | pass |
| Greatest voltage across each MIM of the RF path (C2, Cbb, C3, the trim units) at 18 dBm output | <= 5 V | 2.688 | 2.675 | 2.683 | 2.693 | 2.699 | pass |
| Greatest voltage across each res_high_po of the core (Rg, Rb, Rdnw, Rgd of M1 and M2) at 18 dBm output | <= 5 V | 4.364 | 4.24 | 4.203 | 4.529 | 4.497 | pass |
| Greatest current per um of width of each res_high_po of the core at 18 dBm output | <= 500 uA/um | 101.8 | 87.76 | 92.12 | 115 | 121.2 | pass |
| Greatest current per um of width of each res_high_po of the core at 18 dBm output, against the kit's preferred use (stretch) | <= 100 uA/um | 101.8 | 87.76 | 92.12 | 115 | 121.2 | stretch |
| M1's p-well swing over its P2-side swing at 2.45 GHz, Tx | >= 0.85 | 0.9653 | 0.9877 | 0.9728 | 0.9572 | 0.9452 | pass |
| M1's gate-to-P2 swing over its P2-side swing at 2.45 GHz, Tx (the gate oxide's share) | <= 0.0333 | 0.01149 | 0.02148 | 0.0145 | 0.009245 | 0.01319 | pass |
| Greatest pump node voltage from enable through regulation (5 V devices) | <= 5.5 V | 4.738 | 4.508 | 4.473 | 4.955 | 4.91 | pass |
| dnw_ok's fall threshold on VDNW (READY stays high down to it), from a slow ramp | >= 3.3 V | 3.352 | 3.341 | 3.348 | 3.338 | 3.346 | pass |
| dnw_ok's fall threshold on VDNW in 30 fixed-seed mismatch samples | >= 3.3 V | 3.311 | - | 3.307 | - | - | pass |
| dnw_ok with EN low and VDNW at 5.2 V | <= 0.1 V | 7.634e-09 | 9.325e-09 | 4.956e-09 | 1.997e-07 | 1.228e-08 | pass |
| Greatest voltage across any MIM of the pump, from enable through regulation (the kit's documented range) | <= 5 V | 3.673 | 3.554 | 3.522 | 3.695 | 3.794 | pass |
| Greatest voltage between any two terminals of a 5 V device of the pump, from enable through regulation | <= 5.5 V | 4.737 | 4.502 | 4.482 | 4.955 | 4.943 | pass |
| Greatest voltage across any res_high_po of the pump, the divider's among them (the kit's documented range) | <= 5 V | 3.64 | 3.52 | 3.487 | 3.663 | 3.76 | pass |
| Greatest forward bias of the pump's transfer switches, start-up diodes, gate doublers and linear stage (p+ to its n-well) and of stage 2's p-well to its deep n-well, from EN rising (the start from a discharged pump included: the wells pre-biased from VDD, the drive's swing raised softly) through regulation; the wells' rectifiers' bootstrapped gates are not judged | <= 0.3 V | 0.1934 | 0.1822 | 0.2482 | 0.1825 | 0.1957 | pass |
| Stage 1's PMOS n-well (wb1) to the substrate, from enable through regulation | <= 5 V | 3.459 | 3.124 | 3.133 | 3.785 | 3.79 | pass |
| Stage 2's PMOS n-well and isolating deep n-well (wb2) to the substrate, from enable through regulation | <= 5 V | 4.737 | 4.502 | 4.458 | 4.955 | 4.91 | pass |
| The linear stage's n-well (n2) to the substrate, from enable through regulation | <= 5 V | 4.608 | 4.466 | 4.432 | 4.654 | 4.754 | pass |
| The pump's other wells (stage 1's deep n-well, the 1.8 V PMOS n-wells, on vdd) to the substrate | <= 5 V | 1.8 | 1.62 | 1.62 | 1.98 | 1.98 | pass |
| Stage 1's PMOS n-well (wb1) to the substrate in 30 fixed-seed mismatch samples | <= 5 V | - | - | 3.137 | - | 3.796 | pass |
| Stage 2's PMOS n-well and isolating deep n-well (wb2) to the substrate in 30 fixed-seed mismatch samples | <= 5 V | - | - | 4.525 | - | 4.911 | pass |
| The linear stage's n-well (n2) to the substrate in 30 fixed-seed mismatch samples | <= 5 V | - | - | 4.509 | - | 4.759 | pass |
| Supply current of pump and gate drivers, pump running, at every corner | <= 200 uA | 53 | 43.42 | 44.81 | 64.4 | 66.51 | pass |
| The pump's supply current with EN low (the off mode), 1-4 us after EN falls, the clock running at the pins, the pump alone (the gate drivers' leakage from VDD not counted) | <= 1 uA | 0.5993 | 0.5453 | 0.4719 | 0.8905 | 0.6897 | pass |
| Greatest forward bias of the pump's transfer switches, start-up diodes, gate doublers and linear stage (p+ to its n-well) and of stage 2's p-well to its deep n-well, in the off mode; the wells' rectifiers' bootstrapped gates are not judged | <= 0.3 V | 0.03129 | 0.001337 | 0.001706 | 0.000946 | 0.0009032 | pass |
| dnw_ok from 50 ns after EN falls until EN rises again | <= 0.1 V | 6.624e-07 | 8.582e-07 | 6.504e-07 | 8.668e-07 | 4.378e-07 | pass |
| dnw_hold from 400 ns after EN falls until EN rises again (the hold has run out) | <= 0.1 V | 1.143e-08 | 1.419e-08 | 8.354e-09 | 2.041e-07 | 1.537e-08 | pass |
| Greatest forward bias of the pump's transfer switches, start-up diodes, gate doublers and linear stage (p+ to its n-well) and of stage 2's p-well to its deep n-well, from EN rising to EN falling (the start from a discharged pump and regulation), the pump alone; the wells' rectifiers' bootstrapped gates are not judged | <= 0.3 V | 0.1934 | 0.1822 | 0.2482 | 0.182 | 0.1957 | pass |
| Greatest forward bias of the pump's transfer switches, start-up diodes, gate doublers and linear stage (p+ to its n-well) and of stage 2's p-well to its deep n-well, from EN rising again after 4 us of the off mode (the restart, its wells still up), the pump alone; the wells' rectifiers' bootstrapped gates are not judged | <= 0.3 V | 0.2115 | 0.1658 | 0.3159 | 0.2412 | 0.2399 | fail |
| EN rising again after the off mode to dnw_ok rising | <= 2 us | 0.9643 | 1.214 | 1.137 | 0.8304 | 0.6938 | pass |
| VDNW at dnw_ok's rise, the start from a discharged pump and the restart after 4 us of the off mode: dnw_ok rises only with the wells biased (R3) | >= 3.3 V | 3.459 | 3.376 | 3.422 | 3.472 | 3.522 | pass |
| Deep n-well bias from 2 us after the restart from the off mode to the end of the run | >= 3.3 and <= 3.5 V | 3.443 | 3.431 | 3.45 | 3.423 | 3.439 | pass |
| Greatest pump node voltage from enable through three regulation cycles, in 30 fixed-seed mismatch samples (5 V devices) | <= 5.5 V | - | - | 4.546 | - | 4.911 | pass |
| Deep n-well bias from 2 us after enable through three regulation cycles, in 30 fixed-seed mismatch samples | >= 3.3 and <= 5.5 V | - | - | 3.393 | - | 3.392 | pass |
| dnw_ok (READY) rises from EN, a discharged pump, in 30 fixed-seed mismatch samples (1: it rose) | >= 1 | 1 | - | 1 | 1 | - | pass |
| VDNW settled (its least from 2 us after EN, ripple included) less dnw_ok's rise threshold, in 30 fixed-seed mismatch samples | >= 0.02 V | 0.02437 | - | 0.03396 | 0.02039 | - | pass |
| dnw_ok's fall threshold on VDNW, in the same 30 fixed-seed mismatch samples as READY's rise | >= 3.3 V | 3.312 | - | 3.308 | 3.297 | - | fail |
| dnw_ok's hysteresis on VDNW (rise less fall, from a slow ramp), in 30 fixed-seed mismatch samples | >= 0.02 V | 0.03503 | - | 0.03315 | 0.03562 | - | pass |
| Deep n-well bias from 2 us after enable to the end of the run, against the top of the window that tx_comp judges | <= 3.5 V | 3.458 | 3.457 | 3.481 | 3.438 | 3.448 | pass |
| Deep n-well bias from 2 us after enable, in 30 fixed-seed mismatch samples, against the top of the window that tx_comp judges | <= 3.5 V | - | - | 3.529 | - | 3.488 | fail |
| Tx loss added by the substrate resistance: worst over rsub 20-6500 ohm and codes, less the loss with the substrate on vss | <= 0.15 dB | 0.02835 | 0.02307 | 0.02412 | 0.03263 | 0.03391 | pass |
| M1 on-resistance at the gate-on level 0.9 x VDD, from the measured Ron x W | <= 4 ohm | 2.648 | 3.868 | 2.756 | 2.585 | 1.644 | pass |
| M2 on-resistance at the gate-on level 0.9 x VDD, from the measured Ron x W | <= 2.5 ohm | 1.63 | 2.38 | 1.696 | 1.591 | 1.012 | pass |
| Rx insertion loss, port 2 to 3, 2.40 to 2.50 GHz, after trim, in 30 fixed-seed mismatch samples | <= 2 dB | 1.327 | - | - | - | - | pass |
| Rx return loss S33 over the band, after trim, in 30 fixed-seed mismatch samples | <= -9 dB | -29.1 | - | - | - | - | pass |
| PA power at P1 in Rx up to which every device of the switches stays in its kit range (M1's terminal pairs 1.95 V, source and drain to body 0.3 V forward), against the datasheet's Rx-mode limit | >= -5 dBm | -1.905 | -1.903 | -2.148 | -1.903 | -2.148 | pass |
| Controller bench: rule checks missed (R3, R4, second review cases 1, 2, 5; one exit for every cause, the review of the signed-off design, S1), RTL | <= 0 | 0 | - | - | - | - | pass |
| Controller bench: rule checks made, RTL | >= 10000 | 2.494e+04 | - | - | - | - | pass |
| Controller bench: rule checks missed, the flow's final gate netlist | <= 0 | 0 | - | - | - | - | pass |
| Reset test: samples with an unknown output, or one not low in reset, from power-up with every flop unknown, RTL | <= 0 | 0 | - | - | - | - | pass |
| Reset test: samples with an unknown output, or one not low in reset, from power-up with every flop unknown, the flow's final gate netlist | <= 0 | 0 | - | - | - | - | pass |
| Controller layout: worst setup slack at the slow corner (ss 100 C 1.60 V, 5% derate) | >= 0 ns | 17.53 | - | - | - | - | pass |
| Controller layout: worst hold slack at the slow corner (ss 100 C 1.60 V, 5% derate) | >= 0 ns | 0.3475 | - | - | - | - | pass |
| Controller layout: worst setup slack at the fast corner (ff -40 C 1.95 V, 5% derate) | >= 0 ns | 19.01 | - | - | - | - | pass |
| Controller layout: worst hold slack at the fast corner (ff -40 C 1.95 V, 5% derate) | >= 0 ns | 0.1039 | - | - | - | - | pass |
| Controller layout: the router's DRC violations | <= 0 | 0 | - | - | - | - | pass |
| Controller layout: antenna violations (nets) | <= 0 | 0 | - | - | - | - | pass |
| Controller layout: max slew violations at both corners | <= 0 | 0 | - | - | - | - | pass |
| Controller layout: max capacitance violations at both corners | <= 0 | 0 | - | - | - | - | pass |
<!-- results:end -->

## Commands

    make          # the model, the layout and the controller's flow, then every bench at tt
    make test     # the Python tests, the builds, then both sign-off runs:
                  #   signoff run signoff/tektrs_core.toml   (the drawn core: DRC, LVS, its row)
                  #   signoff run signoff/tektrs.toml        (the whole specification)
    make plots    # the datasheet's plots from the last sign-off run
    make layout-png   # doc/layout.png from the drawn core's GDS
    python3 tools/results_table.py                            # this README's table
    python3 tools/results_table.py --readme doc/datasheet.md  # the datasheet's

All set themselves up on a fresh machine: the pinned Python packages
(requirements.txt) go into build/venv. CI runs `.ci/run`, which installs the system
packages it needs, checks the tools, prints `signoff/pending` and calls `make test`.
Time: `.ci/run` on a clean clone with an empty HOME took 91 min (5464 s, 2026-12-25,
8 cores; CI's limit is 2 hours), on a machine that runs the benches about four times
slower than that of the sign-off run of 2026-12-24 02:19 (47 min for the rows then).
Of it the specification's rows took 82 min (4903 s: the mode bench about 53 min a
corner, its five runs begun first among the project's rows; pump_rdy's 90 samples
about 67 s each, pump_thr's 65 runs 58 s, pump_mc's 60 runs 82 s, tx_comp about
15 min a corner), the planted faults 6 min, the drawn core's run about 12 s and the
Python tests 13 s. Before the review of the signed-off design's work, `.ci/run` took
15 min 52 s and 19 min 48 s.

The project needs the tool `signoff` (the project's sign-off, on PATH), with ngspice 45,
Magic, netgen, KLayout, OpenVAF, Icarus, Yosys, OpenROAD with its flow scripts
(FLOW_HOME) and the SKY130 kit under PDK_ROOT. Only a last line `SIGNOFF PASS` of
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands on
the pending list `signoff/pending`.

## Documents

- doc/datasheet.md: the datasheet (pins, interface rules, trim procedure, results,
  safe operating area, timing, the pump, the model, the layout) with its plots
  (doc/plots/, generated by tools/datasheet_plots.py).
- doc/design-notes.md: each design failure met, with its cause and fix, and the
  figures of the design runs.
- doc/review.md: the project's review table of the design review's findings (R1 to
  R12), of the review of the first cut (F1 to F7) and of the review of the signed-off
  design (S1 to S7).
- doc/design_review.rst: the cases of the second review of the plan.
- doc/interface.md: the interface rules.
- doc/ctrl.md, doc/model.md: the controller and the model.

Generated files, committed with their generators: the tables of results in this README
and in the datasheet (tools/results_table.py, from the sign-off run's report), the
datasheet's plots (tools/datasheet_plots.py), doc/layout.png (layout/layout_png.py,
`make layout-png`) and models/well_diodes.spice (tools/well_diodes.py, the kit's well
junction diodes with their series resistance set to 0; the design notes say why).
