# tektrs datasheet: 2.4 GHz T/R antenna switch for 802.11g, SKY130

tektrs switches one antenna (P2) between a power amplifier (P1) and a low-noise
amplifier (P3) in the 2.40-2.50 GHz band. Its switches are floating triple-well NMOS
(each in its own deep n-well, with gate, body and well biased through high resistors),
its Rx path is a C-L-C pi match with a 3-bit trim of the capacitor at P3, and an on-chip
charge pump biases the deep n-wells. A small controller sequences the switches and tells
the PA when it may drive (READY). Figures below come from the sign-off run on the drawn
core's extraction at the five corners (tt; ss and ff at -40 C and 85 C; VDD 1.62-1.98 V)
unless a table names another run.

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
| ready | out | high: the deep n-wells are biased and the Tx state has settled; the PA may drive P1 only then |
| vdd | supply | 1.8 V (1.62-1.98 V): the pump and the gate drivers |
| vddd | supply | 1.8 V: the controller logic |
| vss | ground | |

## Modes

| tx | en | State | P1-P2 | P2-P3 |
|---|---|---|---|---|
| 1 | 1 | Tx (after READY) | M1 on: the Tx loss | M2 on: P3 held near ground |
| 0 | 1 | Rx | M1 off | pi match, trimmed |
| x | 0 | off: the pump stops, READY low, M1 off (its interlock) | off | as Rx |

## Interface rules

- P1, P2 and P3 sit at 0 V DC. The PA and the LNA connect through their own AC-coupled
  matching networks; no bias is fed through a port (the switches' bias assumes 0 V on
  their sources and drains; L1 and M2 join the ports to vss).
- The PA may drive P1 only while READY is high. READY rises after the deep n-wells have
  reached their threshold (dnw_ok) and M1 has been on for a cycle; it falls at once
  when TX falls (1.2-1.8 ns), when EN falls, or when the wells lose their bias.
- The PA-off time: after READY falls on a Tx-to-Rx change, M1 and M2 hold the Tx
  state for 120 ns at the least (120-160 ns after TX falls); the PA must stop within
  120 ns of READY's fall. Then M1 opens, and M2 80 ns later.
- The Rx-mode limit: while TX is low, the power available from the PA at P1 stays at
  or under -5 dBm. Above about -2 dBm (rx_pa: -2.15 to -1.90 dBm over the corners) M1's
  P2-side junction forward-biases through its body bootstrap beyond the kit's 0.3 V;
  above 11.7-18 dBm M1's terminal pairs pass 1.95 V.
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
| M1, M2: any terminal pair, through the mode changes | 1.95 V | 1.920 V (M1), 1.854 V (M2) | mode ff_hot |
| M1, M2: source or drain to body, forward | 0.3 V | 0.261 V (steady), 0.279 V (changes) | tx_comp ff_hot; mode ff_cold |
| Deep n-well to p-well and to substrate, reverse, least | >= 1 V (architecture) | 2.04 V (steady), 2.02 V (changes) | tx_comp ss_hot; mode ss_cold |
| p-well to deep n-well (diode_pw2dn), reverse | 5.0 V | 4.75 V | tx_comp ss_hot, top start |
| deep n-well to substrate (diode_ps2dn), reverse | 5.0 V | 4.54 V | tx_comp ss_hot, top start |
| MIM of the RF path (C2, Cbb, C3, trim units) | 5.0 V | 2.70 V | tx_comp ff_cold |
| res_high_po of the core (Rg, Rb, Rdnw, Rgd) | 5.0 V; 500 uA/um | 4.53 V; 121 uA/um | tx_comp ff_hot, ff_cold |
| Pump: any node (5 V devices) | 5.5 V | 5.00 V | pump ff_hot |
| Pump: 5 V device terminal pairs | 5.5 V | 3.66 V | pump ff_hot |
| Pump: MIMs; res_high_po | 5.0 V; 5.0 V | 3.88 V; 3.85 V | pump ff_hot |
| Pump: p+ to the transfer PMOS n-wells, forward, from READY | 0.3 V | 0.131 V | pump ss_cold |

The kit's preferred res_high_po current density (100 uA/um) is exceeded at ff_cold
(121 uA/um in Rgd's narrow segments at 18 dBm); its limit of 500 uA/um holds. From EN
to READY, with the pump's wells still at 0 V, the pump's PMOS junctions forward-bias
up to 1.19 V for the first edges (no RF is allowed then).

## Start-up, mode changes and supply current

| Figure | tt | worst | Run |
|---|---|---|---|
| EN to both deep n-wells at 3.3 V | 0.55 us | 0.84 us (ss_cold) | pump |
| EN to READY, TX high, discharged pump | 831 ns | 1151 ns (ss_cold) | mode (the pump bench: 0.73 / 1.02 us) |
| Deep n-well bias from 2 us after EN | 3.42-3.43 V | 3.406-3.431 V over the corners | pump |
| dnw_ok rises / falls at VDNW | 3.386 / 3.377 V | fall 3.351 V (ss_cold), 3.331 V in 30 samples | pump_thr |
| TX rising to READY | 130.7 ns | 131.1 ns (ss_hot) | mode |
| TX rising to S21 settled within 0.1 dB | 104.1 ns | 110.6 ns (ss_hot) | mode |
| TX falling to READY falling | 1.48 ns | 1.76 ns (ss_cold) | mode |
| PA-off time (TX falling to M1 opening) | 120-160 ns | | controller bench |
| dnw_ok falling to M1's gate under VDD/2 (EN low; clock stopped) | 0.85-0.86 ns | 1.10 ns (ss_cold) | mode |
| Supply current, pump regulating and drivers (VDD) | 44.9 uA | 56.1 uA (ff_cold) | pump |
| Supply current, EN low (VDD) | 16.7 uA | 21.7 uA (ff_hot) | pump_thr |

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
VDD and drop no threshold. The stages' reservoir n2 is regulated by gating the clock
between 3.90 and 4.09 V; a linear stage, referenced to an on-chip bandgap, holds the
deep n-well bias at 3.41-3.43 V at every corner. dnw_ok comes from a comparator on the
bias with hysteresis.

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
