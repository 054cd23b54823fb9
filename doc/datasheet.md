# tektrs datasheet: 2.4 GHz T/R antenna switch for 802.11g, SKY130

tektrs switches one antenna (P2) between a power amplifier (P1) and a low-noise
amplifier (P3) in the 2.40-2.50 GHz band. Its switches are floating triple-well NMOS
(each in its own deep n-well, with gate, body and well biased through high resistors),
its Rx path is a C-L-C pi match with a 3-bit trim of the capacitor at P3, and an on-chip
charge pump biases the deep n-wells. A small controller sequences the switches and tells
the PA when it may drive (READY). Figures below come from the sign-off run on the drawn
core's extraction at the five corners (tt; ss and ff at -40 C and 85 C; VDD 1.62-1.98 V)
unless a table names another run. A case marked failing is not met; each stands in the
pending list with its cause.

## Pins

| Pin | Dir | What |
|---|---|---|
| p1 | RF | PA port, 50 ohm, 0 V DC |
| p2 | RF | antenna port, 50 ohm, 0 V DC |
| p3 | RF | LNA port, 50 ohm, 0 V DC |
| tx | in | 1 transmit (P1 to P2), 0 receive (P2 to P3); asynchronous |
| en | in | pump enable; low stops the pump and drops READY |
| clk | in | 25 MHz clock from the chip: the pump's and the controller's |
| rst_n | in | the controller's reset, active low, apart from en |
| t2 t1 t0 | in | Rx trim code (4 t2 + 2 t1 + t0), static |
| ready | out | high: the deep n-wells are biased and the Tx state has settled; the PA may drive P1 only then. After an off mode shorter than 4 us READY can rise with the wells under 3.3 V (failing; the off mode below) |
| vdd | supply | 1.8 V (1.62-1.98 V): the pump and the gate drivers |
| vddd | supply | 1.8 V: the controller logic |
| vss | ground | |

## Modes

| tx | en | State | P1-P2 | P2-P3 |
|---|---|---|---|---|
| 1 | 1 | Tx (after READY) | M1 on: the Tx loss | M2 on: P3 held near ground |
| 0 | 1 | Rx | M1 off | pi match, trimmed |
| x | 0 | off, once the exit is over: the pump's clock gated, its comparators off, its bandgap idling; READY low; the pump under 1 uA from VDD (with the gate drivers' leakage VDD passes 1 uA at ff_hot, failing) | M1 off | as Rx (M2 off) |

The off mode (EN low, once the controller's exit is over): the pump's clock is gated at
its input, its comparators, its linear stage and its timers draw no current, its
drivers' soft start is reset, the divider on its stage output is cut, and its bandgap
idles at a tenth of its current with its reference dividers cut, so that the reference
stays near its value. The pump draws 0.60 uA from VDD at tt, 0.47-0.89 uA over the
five corners (pump_off, the pump alone, 1-4 us after EN falls; row 1 uA, met), with
none of its judged junctions forward-biased (at most 0.031 V; the rows name them). VDD
also feeds the gate drivers, whose output PMOS leak in the off mode: with them VDD's
current passes 1 uA at ff_hot (failing; no bench of the project runs the pump and the
drivers together with EN low). EN high again after 4 us of off mode brings dnw_ok back
0.69-1.21 us after EN (0.96 us at tt; the pump alone), with VDNW at 3.376 V at the
least at its rise and at 3.423-3.450 V from 2 us on. After a shorter off mode the idle
bandgap's loop has not settled: when EN restores its load the reference dips, dnw_ok's
rising threshold falls with it, and dnw_ok, M1's gate and READY can come with VDNW
under 3.3 V (failing). A restart while the pump's wells are still up forward-biases
its judged junctions by 0.166-0.241 V over four corners but 0.316 V at ss_cold (row
0.3 V, in the pending list; design notes, failure 65). Figures from the sign-off run
inside `.ci/run` of 2026-12-25.

## Interface rules

- P1, P2 and P3 sit at 0 V DC. The PA and the LNA connect through their own AC-coupled
  matching networks; no bias is fed through a port (the switches' bias assumes 0 V on
  their sources and drains; L1 and M2 join the ports to vss).
- The PA may drive P1 only while READY is high. READY rises after the deep n-wells have
  reached their threshold (dnw_ok) and M1 has been on for a cycle (after an off mode
  shorter than 4 us dnw_ok and READY can come with the wells under 3.3 V: failing, the
  off mode above); it falls at once
  when TX falls (1.3-1.9 ns), when EN falls, or when the wells lose their bias.
- The PA-off time: whatever takes READY low (TX falling, EN falling, the wells' bias
  lost, the clock stopped), M1 and M2 hold the Tx state for 120 ns at the least from
  READY's fall; the PA must stop within 120 ns of READY's fall. With the clock running
  the hold is 120-160 ns (the mode bench, READY's fall to M1's gate under VDD/2:
  121.3-121.8 ns at the least over the five corners), then M1 opens, and M2 80 ns
  later. With the clock stopped the pump's timer holds M1 136-274 ns from dnw_ok's fall
  (137-273 ns in the mode bench), which the clock's loss brings 49-96 ns after its last
  edge; M2 stays on until the clock returns.
- The Rx-mode limit: while TX is low, the power available from the PA at P1 stays at
  or under -5 dBm. Above about -2 dBm (rx_pa: -2.15 to -1.90 dBm over the corners) M1's
  P2-side junction forward-biases through its body bootstrap beyond the kit's 0.3 V;
  above 11.7-18 dBm M1's terminal pairs pass 1.95 V.

  ![M1 in Rx against the PA's power](plots/rx_limit.png)

- rst_n: hold it low from power-up until VDD and VDDD are up; in reset tx1, tx2, the
  pump enable and READY are low. Released, the controller runs after two clock edges.
- EN and TX may change at any time; the controller synchronises them. A TX pulse
  shorter than a clock cycle may pulse M2 (the LNA shorted briefly) but never M1.
- VDD feeds the pump and the drivers alone (the supply current below); VDDD the logic.

## Trim procedure

The pi match's centre moves with process; the trim code sets the capacitor at P3 in
steps of about 53 fF (units of 5.8% of it, 1:2:4). Procedure, as the rx_trim bench runs
it (benches/rx_trim.py, `signoff sim signoff/tektrs.toml rx_trim --corner <c>`): in Rx
at 2.45 GHz, measure |S33| at all eight codes and keep the code with the least |S33|; the
bench prints `trim_code`, `s33_code<k>_db` for k = 0..7, and the band's Rx loss, S22,
S33 and isolation at that code. In a product the same search runs once at test on a
reflection measurement at P3 and the code is fused or stored.

S33 at 2.45 GHz by code (dB; sign-off run, substrate at its 200 ohm estimate):

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | code |
|---|---|---|---|---|---|---|---|---|---|
| tt | -22.2 | -25.2 | -29.7 | **-35.5** | -33.1 | -27.8 | -24.3 | -21.8 | 3 |
| ss_hot | -21.1 | -24.1 | -28.6 | **-33.5** | -30.8 | -26.0 | -22.8 | -20.4 | 3 |
| ss_cold | -20.6 | -23.5 | -27.9 | **-33.4** | -31.8 | -26.6 | -23.1 | -20.5 | 3 |
| ff_hot | -23.9 | -26.7 | -30.6 | **-33.8** | -31.8 | -28.0 | -25.1 | -22.8 | 3 |
| ff_cold | -23.3 | -26.1 | -29.9 | **-33.7** | -32.4 | -28.4 | -25.3 | -22.9 | 3 |

The code is 3 at every corner on the extraction; codes 2 and 4 stay under -27 dB, so a
fixed code 3 meets the S33 row everywhere, and the search gives the margin.

![S33 against the trim code](plots/trim.png)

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

![S-parameters over 2.3-2.6 GHz](plots/sparams.png)

## Safe operating area

Each device and well junction at 18 dBm output and through the mode changes, against
its rating: the worst over the five corners (sign-off run; tx_comp at both ends of the
deep n-well window, the pump bench from EN through regulation, the mode bench through
each change). Ratings: SkyWater PDK documentation, Device Details, "Operating Voltages
where SPICE models are valid" (MOS, MIM, res_high_po) and Diodes, "Operating regime
where SPICE models are valid" (the well diodes); the 5 V devices by the architecture's
rule (rated 5.0 V plus 10%).

| Device or junction | Rating | Worst | Where |
|---|---|---|---|
| M1, M2 (nfet_01v8): any terminal pair, steady 18 dBm | 1.95 V | 1.942 V (M1 gate-drain) | tx_comp, ff_hot |
| M1, M2: any terminal pair, through the mode changes and each exit's hold under the 18 dBm PA | 1.95 V | 1.920 V (M1), 1.830 V (M2) | mode ff_hot |
| M1, M2: source or drain to body, forward | 0.3 V | 0.261 V (steady), 0.278 V (changes and holds) | tx_comp ff_hot; mode ff_cold |
| Deep n-well to p-well and to substrate, reverse, least | >= 1 V (architecture) | 2.04 V (steady), 2.17 V (changes and holds) | tx_comp ss_hot; mode ss_cold (its start window read -0.07 V in the sign-off run, a bench artefact fixed since: design notes, failure 66) |
| p-well to deep n-well (diode_pw2dn), reverse, VDNW in its window (3.3-3.5 V) | 5.0 V | 4.75 V; after a power-up, the PA driving 18 dBm from READY's first rise (VDNW then over the window's top): over 5.0 V (failing) | tx_comp ss_hot, top start; the power-up in no bench of the project |
| deep n-well to substrate (diode_ps2dn), reverse, VDNW in its window (3.3-3.5 V) | 5.0 V | 4.54 V; after a power-up, the PA driving 18 dBm from READY's first rise: over 5.0 V (failing) | tx_comp ss_hot, top start; the power-up in no bench of the project |
| MIM of the RF path (C2, Cbb, C3, trim units) | 5.0 V | 2.70 V | tx_comp ff_cold |
| res_high_po of the core (Rg, Rb, Rdnw, Rgd) | 5.0 V; 500 uA/um | 4.53 V; 121 uA/um | tx_comp ff_hot, ff_cold |
| Pump: any node (5 V devices) | 5.5 V | 4.96 V | pump ff_hot |
| Pump: 5 V device terminal pairs | 5.5 V | 4.95 V | pump ff_hot |
| Pump: MIMs; res_high_po | 5.0 V; 5.0 V | 3.79 V; 3.76 V | pump ff_cold |
| Pump: the transfer switches, start-up diodes, gate doublers and linear stage (p+ to their n-wells) and stage 2's p-well to its deep n-well, forward, from EN (the start from a discharged pump included) | 0.3 V | 0.248 V (a restart from the off mode 0.316 V at ss_cold, in the pending list) | pump ss_cold; pump_off ss_cold |
| Pump: the wells' rectifiers' bootstrapped gates (the clamp pairs' p+ in wb1 and wb2) to their n-well, forward, at the first clock edge of every start | 0.3 V | over 0.3 V (failing) | in no bench's junction list |
| Pump: its wells to the substrate (wb1; wb2; n2) | 5.0 V | 3.79 V; 4.96 V; 4.75 V | pump ff_cold; ff_hot; ff_cold |

The kit's preferred res_high_po current density (100 uA/um) is exceeded at ff_cold
(121 uA/um in Rgd's narrow segments at 18 dBm); its limit of 500 uA/um holds. From EN
to READY the pump's wells are pre-biased from VDD and its drivers' swing rises softly,
so its transfer switches, start-up diodes, gate doublers and linear stage stay within
0.248 V of forward bias from EN on (the sign-off run of 2026-12-25; a restart from the
off mode with the wells still up reads 0.316 V at ss_cold, in the pending list). The
wells' rectifiers' bootstrapped gates do not: their 50 fF bootstrap capacitors are
driven from the full-swing clock phases, which the soft start does not ease, and they
forward-bias to their n-well past 0.3 V at the first clock edge of every start
(failing). The two well junction rows hold with VDNW in its window; after a power-up
READY rises with VDNW over the window's top (the start-up table), and a PA driving
18 dBm from then takes both junctions past 5.0 V (failing).

## Start-up, mode changes and supply current

From the sign-off run inside `.ci/run` of 2026-12-25 (`signoff run signoff/tektrs.toml`
on a clean clone) unless a row names a design run.

| Figure | tt | worst | Run |
|---|---|---|---|
| EN to both deep n-wells at 3.3 V | 0.83 us | 1.28 us (ss_cold) | pump |
| EN to READY, TX high, discharged pump | 1391 ns | 1751 ns (ss_hot) | mode |
| Deep n-well bias from 2 us after EN, EN raised with the pump's reference settled (every bench of the project) | 3.436-3.458 V | 3.419-3.481 V over the corners; 3.392-3.529 V in 30 samples at ss_cold and ff_cold (4 samples over 3.5 V at ss_cold, in the pending list); after a power-up with EN high, over the window's 3.5 V top at 2 us after EN, READY rising with it there (failing) | pump, pump_mc; the power-up in no bench of the project |
| dnw_ok falls at VDNW | 3.352 V | 3.338 V (ff_hot); 3.307 V in 30 samples (ss_cold, pump_thr), 3.297 V (ff_hot, pump_rdy; 2 of 90 samples under 3.3 V, in the pending list) | pump_thr, pump_rdy |
| dnw_ok's hysteresis (rise less fall, 5.6 mV/us ramp) | 36 mV (about 23 mV by its taps) | 33.2 mV in 30 samples (ss_cold) | pump_rdy |
| VDNW settled less dnw_ok's rise (READY's margin) | 48 mV (design run) | 20.4 mV in 30 samples (ff_hot) | pump_rdy |
| TX rising to READY | 130.8 ns | 131.2 ns (ss_hot) | mode |
| TX rising to S21 settled within 0.1 dB | 104.5 ns | 111.0 ns (ss_hot) | mode |
| TX falling to READY falling | 1.55 ns | 1.88 ns (ss_cold) | mode |
| PA-off time: READY's fall to M1's gate under VDD/2, the least of the TX, EN and clock-stop exits | 121.3 ns | least 121.3 ns (tt); 120.8 ns with a TX fall swept across the catching edge (ff_cold, design run) | mode; the phase sweep a design run |
| Clock stopped in Tx: its last edge to dnw_ok's fall; to M1's gate under VDD/2 | 66.5; 270 ns | 96.0; 417 ns (ss_cold) | mode |
| Deep n-wells' least bias from READY's fall to M1 off (EN low; clock stopped) | 3.407 V | 3.316 V (ss_cold) | mode |
| Supply current, pump regulating and drivers (VDD) | 53.0 uA | 66.5 uA (ff_cold) | pump |
| Supply current, EN low: the off mode, the pump alone (VDD) | 0.60 uA | 0.89 uA (ff_hot); with the gate drivers' leakage VDD passes 1 uA at ff_hot (failing) | pump_off; the drivers in no off-mode bench |
| EN rising again after 4 us of the off mode to dnw_ok | 0.96 us | 1.21 us (ss_hot) | pump_off (the pump alone) |

The mode bench's PA drives 18 dBm until 120 ns after each fall of READY; the phase sweep
is a design run of the controller, drivers and rf with the pump's outputs ideal (design
notes).

The gates' time constants through the drivers and the bias resistors: M1 9.6 ns, M2
15.1 ns at ss_hot (design run). The controller raises tx2 with TX and tx1 80-120 ns
later (at least 3 time constants of M2), and READY one cycle after tx1: 120-160 ns
after TX. On exit M1 opens 120-160 ns after TX and M2 80 ns after M1.

![The pump's start-up and regulation](plots/pump.png)

## The charge pump as built

Two latched doubler stages in series: the charge-transfer-switch equivalent of a
two-stage Dickson. Each stage has two 1.0 pF flying MIMs on opposite phases; each
flying node's 5 V PMOS transfer and NMOS recharge switches take their gates from the
stage's other flying node or from a small gate doubler, so they switch with the full
VDD and drop no threshold. The stages' reservoir n2 (2.0 pF, so that the wells hold
through an exit with the clock stopped) is regulated by gating the clock between about
3.90 and 4.09 V; a linear stage, referenced to an on-chip bandgap, holds the deep n-well
bias at 3.42-3.48 V from 2 us after EN over the corners, with EN raised once the
bandgap has settled, as in every bench of the project. After a power-up with EN high
the idle bandgap has not settled when EN rises, its loop overshoots at EN, and the
bias stands over the window's 3.5 V top 2 us after EN, READY rising with it there
(failing; no bench of the project runs a power-up). dnw_ok comes from a comparator
on the bias with about 23 mV of hysteresis from its taps; in the sign-off run of
2026-12-25 VDNW stood at least 20.4 mV above its rise in every one of 90 mismatch
samples at tt, ss_cold and ff_hot, so READY rose in every sample, but the fall came
under 3.3 V in 2 samples at ff_hot (3.297 V; in the pending list). A clock-loss
detector takes dnw_ok low 49-96 ns after the clock's last edge, and an RC timer
(dnw_hold) holds M1 for the exit, with or without the clock: M1's gate falls 147-321 ns
after dnw_ok's fall in the mode bench with the clock stopped. The wells are pre-biased from VDD and the drivers' swing rises softly from the
first edge, so the transfer switches, start-up diodes, gate doublers and linear stage
forward-bias by at most 0.248 V at a start from a discharged pump; the wells'
rectifiers' bootstrapped gates forward-bias to their n-well past 0.3 V at the first
clock edge of every start (failing; the safe operating area). EN low is the off mode
(above).

## The Verilog-A model

models/tektrs_sw.va (OpenVAF, `make model`; the model's description is doc/model.md)
holds both switch states, the trim code as a parameter and the Tx compression. Its
parameters at each corner come from block simulations of the extracted core. Its Tx
loss at 2.45 GHz lies within 0.011 dB of the transistors' at every corner (row 0.2 dB).
Its output 1 dB compression point is 32.7-34.1 dBm over the corners (goal 21 dBm); the
model's compression term fits the on switch alone, and the whole switch compresses
more in the transistor transient (0.009-0.044 dB at 18 dBm against the model's
0.002-0.006 dB), so read the model's OP1dB as optimistic.

![Compression against input power, the model with the transistor points](plots/compression.png)

## Layout

The core (M1, M2, their bias resistors, Cbb, C3 and the trim) is drawn in Magic on the
kit's device generators: 149.5 x 87.9 um inside its substrate ring, DRC clean in the
kit's KLayout deck and in Magic's full rules, LVS matched (`signoff run
signoff/tektrs_core.toml`). L1, C2, the routes, the drivers, the pump and the
controller are not drawn: the routes stand in tektrs_rf as resistors and capacitors,
the controller has its own routed block from the kit's OpenROAD flow on sky130hd
(no violation, positive slack at its slow and fast corners).

![The drawn core](layout.png)

The plots are generated by tools/datasheet_plots.py (`make plots`) from the sign-off
run's bench outputs; each names its run.
