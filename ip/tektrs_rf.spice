* tektrs_rf: the core with the rest of the RF path: C2, L1, the well junction diodes,
* the estimated wire loads and the substrate resistance.
*
* p1 PA, p2 antenna, p3 LNA (all at 0 V DC; PA and LNA AC-coupled)
* g1, g2     gate drives of M1, M2;  vdnw  deep n-well bias
* t0..t2     trim code;  vss  ground
* rsub       resistance from the substrate under the core (node sub) to vss; the benches
*            sweep it over 20 to 6500 ohm (200 ohm is the estimate)
*
* Nets named for the benches' probes: bw1 dnw1 (M1's p-well and DNW), bw2 dnw2 (M2's),
* sub (the substrate).
*
* Pi match (Rx): X_L1 = X_C2 = X_C3 = 50 ohm at 2.45 GHz, switch parasitics included;
* L1 = 3.25 nH, Q = 10. In Tx M2 shorts P3, so L1 and C2 resonate into a high
* impedance at P2.
.include tektrs_core.spice
.include ../models/l1_q10.spice
.include ../models/well_diodes.spice

.subckt tektrs_rf p1 p2 p3 g1 g2 vdnw t0 t1 t2 vss params: rsub=200
xcore p1 p2 p3 g1 g2 vdnw t0 t1 t2 bw1 dnw1 bw2 dnw2 sub vss tektrs_core

* C2: top plate on P2, bottom plate (metal 3) on vss; 24.15 x 24.15 um, 1.18 pF at tt.
* Centred between its Tx value and its Rx value (the design review, R10). The rest of
* P2's capacitance is 64 fF in Tx and 147 fF in Rx (M1's off capacitance joins in Rx).
* Tx value: the tank with L1 (and M2's Ron) resonates at 1.276 pF in all, 1.21 pF of
* MIM; Rx value: X = 50 ohm, 1.299 pF in all, 1.15 pF of MIM. Mean 1.18 pF: P2 then
* holds 1.246 pF in Tx (-2.4%) and 1.328 pF in Rx (+2.2%) at tt.
xc2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=24.15 l=24.15

xl1 p2 p3 l1_q10

* Well junction diodes (the MOS model has none; the architecture, Blocks): the kit's
* diode_pw2dn and diode_ps2dn as copied by tools/well_diodes.py into
* models/well_diodes.spice, every parameter the kit's but the series resistance rs,
* set to 0: the kit's few picoohms made ngspice solve M2's p-well to 0.68 V instead of
* 0 V at ff_cold and stopped transients with 'timestep too small' (design notes).
* Sizes from the planned wells:
* M1: 80 fingers in two rows of 40 at 0.44 um pitch (17.9 x 4.3 um each), a p+ tap
*     between the rows and a tap ring: p-well 19.8 x 11.3 um = 224 um2, perimeter 62 um
*     (p-well to DNW: bottom area and the side facing the n-well ring). DNW 1.1 um
*     beyond the p-well each side, its n-well ring 0.4 um beyond the DNW: 22.8 x 14.3 um
*     = 326 um2, perimeter 74 um (DNW and ring to substrate).
* M2: 130 fingers in three rows of 44, 43 and 43: p-well 21.3 x 16.5 um = 351 um2,
*     perimeter 76 um; DNW with ring 24.3 x 19.5 um = 474 um2, perimeter 88 um.
xdpw1 bw1 dnw1 tektrs_pw2dn area=224 perim=62
xdps1 sub dnw1 tektrs_ps2dn area=326 perim=74
xdpw2 bw2 dnw2 tektrs_pw2dn area=351 perim=76
xdps2 sub dnw2 tektrs_ps2dn area=474 perim=88

* Estimated wire loads to the substrate, until the core is drawn. Basis: the kit's
* Magic extraction table, metal 4 over substrate 8.42 aF/um2 and 36.68 aF/um of edge;
* metal 2 17.5 aF/um2 and 37.76 aF/um. RF routes on metal 4, 10 um wide:
* P1 100 um to the PA side (15.8 fF), P2 200 um to C2, L1 and the antenna pad
* (31.5 fF), P3 200 um to L1, C3 and the LNA side (31.5 fF). Gate and bias routes on
* metal 2, 1 um wide, 100 um long (9.3 fF).
cw1 p1 sub 15.8f
cw2 p2 sub 31.5f
cw3 p3 sub 31.5f
cwg1 g1 sub 9.3f
cwg2 g2 sub 9.3f
cwd vdnw sub 9.3f

* The substrate under the core to vss (substrate contacts and the bulk).
rs1 sub vss {rsub}
.ends tektrs_rf
