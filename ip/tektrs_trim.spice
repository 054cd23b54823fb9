* tektrs_trim: C3, the LNA-side capacitor of the pi match, with its 3-bit trim.
*
* a       P3
* t0..t2  trim code bits (vdd = unit bank in); code = 4 t2 + 2 t1 + t0
* sub     the substrate: the bodies of the trim switches
* vss     ground
*
* C3 fixed plus banks of 1, 2 and 4 equal unit MIMs, each bank in series with an NMOS
* switch to vss. All MIMs are cap_mim_m3_1 and move together over process, so the trim
* mainly takes M2's off capacitance and the wiring (the architecture, Budgets, trim).
* Top plate (c0) on P3; bottom plate (c1, metal 3) to vss or to the switch, so that the
* fixed part's bottom-plate load is shorted.
*
* Unit: 6.0 x 6.0 um, 75.6 fF at tt, 5.8% of the 1.3 pF of the pi. An off switch leaves
* 30% of its bank in circuit (22.7 fF a unit), so a code step is 52.9 fF and codes 0..7
* take the capacitance at P3 from 0.90 to 1.29 pF at tt: +-18% about mid code
* (the architecture, Budgets: >= +-10%).
*
* Switches: nfet_01v8, L 0.15, 4 um fingers, 12 fingers (48 um) a unit, scaled 1:2:4
* with the bank. Ron x W = 1086 ohm um at ss_hot gives 23 ohm a unit against the unit's
* 860 ohm of reactance; simulated, the switched banks at code 7 have Q = 31 at ss_hot and
* 54 at tt (the architecture, Budgets: >= 20). 8 fingers a unit gave Q = 19 at ss_hot.
* Drain (the MIM side) on the inner strips, source (vss) on the outer ones, to keep the
* off capacitance low.
*
* DC path of the MIM-switch midpoints: the off switch's own leakage (channel and drain
* junction, both to 0 V) holds each midpoint at 0 V; a bias resistor would only add loss
* and area. The midpoint swings little: in Rx P3 carries the received signal, in Tx M2
* shorts P3.
.subckt tektrs_trim a t0 t1 t2 sub vss
* C3 fixed, 16.0 x 16.0 um (0.52 pF): with M2's off capacitance, the wire load at P3
* and the trim, the least |S33| at 2.45 GHz falls at code 4 at every corner (rx_trim). With
* L1's loss (Q = 10) the best S33 comes at about 1.1 pF at P3, not at the lossless
* 1.3 pF, so the trim is centred on what the trim procedure picks.
xc3 a vss sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
* bank 0: one unit
xu0 a m0 sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
xs0 m0 t0 vss sub sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=12
+ ad={6*4*0.29} pd={6*2*(4+0.29)} as={7*4*0.29} ps={7*2*(4+0.29)}
* bank 1: two units
xu1 a m1 sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 m=2
xs1 m1 t1 vss sub sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24
+ ad={12*4*0.29} pd={12*2*(4+0.29)} as={13*4*0.29} ps={13*2*(4+0.29)}
* bank 2: four units
xu2 a m2 sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0 m=4
xs2 m2 t2 vss sub sky130_fd_pr__nfet_01v8 l=0.15 w=192 nf=48
+ ad={24*4*0.29} pd={24*2*(4+0.29)} as={25*4*0.29} ps={25*2*(4+0.29)}
.ends tektrs_trim
