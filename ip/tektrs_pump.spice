* tektrs_pump: the deep n-well bias of tektrs.
*
* clk     25 MHz pump clock from the pins
* en      enable: low stops the clock and holds dnw_ok low
* vdnw    output, the deep n-wells' bias (to each switch's Rdnw), about 2.3-2.4 x VDD
* dnw_ok  high once VDNW has passed 2.1 x VDD (falls again below 2.06 x VDD)
* vdd     supply of the pump (the supply-current row counts it), vss ground
*
* Two latched (cross-coupled) doubler stages in series, the charge-transfer-switch
* equivalent of a two-stage Dickson that the architecture allows (Budgets, pump transfer
* devices; design review R1): each stage has two flying capacitors on opposite phases,
* and each flying node's switches take their gates from the other flying node of the same
* stage, which swings by a full VDD the other way. So a switch is driven with |Vgs| = VDD
* and conducts until its Vds is zero: no threshold drop. Every switch body sits on a
* stage's DC node (NMOS p-well on the stage input, PMOS n-well on the stage output): no
* body effect. Ideal output 3 x VDD; the stage outputs are the internal nodes n1
* (about 2 x VDD) and n2 (the output reservoir, about VDNW).
*
* Layout needs (not in the MOS models): the 5 V NMOS of each stage sit in their own
* p-well isolated by a deep n-well; stage 1's p-well is on vdd and its DNW on n1,
* stage 2's p-well on n1 and its DNW on n2. The PMOS n-wells: stage 1 on n1, stage 2 on n2.
*
* Start-up: the stage-1 NMOS p-wells sit on vdd, so their drain junctions hold both
* stage-1 flying nodes within a diode of VDD even with the clock stopped, and the PMOS
* n-wells sit on the stage outputs, so their source junctions carry the first edges'
* charge forward. The NMOS recharge switches take their gates from a small unloaded
* doubler per stage (nodes h1a h1b, h2a h2b), which swings a full VDD above the stage
* input from the second clock edge on, whatever the stage outputs are: the flying nodes
* recharge to the full stage input from the first cycles. The PMOS transfer switches take
* their gates from the partner flying node, which the recharge has just put at the stage
* input, so they conduct from the first edge (until their source is |Vtp| above the
* stage input while the output is still low; above that they conduct down to zero Vds).
*
* Regulation (design review R2): a divider on VDNW, ratiometric against VDD/2, and a
* comparator that gates the clock: the pump stops at 2.4 x VDD and restarts at 2.3 x VDD
* (hysteresis by switching the divider tap). A second comparator on the same divider and
* reference gives dnw_ok at 2.1 x VDD rising, 2.06 x VDD falling. Every comparison sits
* at VDD/2 (0.81-0.99 V), so these are 1.8 V devices; only the stages see more than
* 1.98 V and are 5 V devices (g5v0d10v5).
*
* Sizes in um (the kit's scale). 1.8 V devices: S/D strips 0.29 um; 5 V: 0.6 um.
* res_high_po: w = 0.35 um, 931 ohm per um of length plus a 685 ohm head.

* --- small gates, 1.8 V, used only inside this block -----------------------------
.subckt tektrs_pump_inv a y vdd vss wn=0.42 wp=1 lch=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 l={lch} w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l={lch} w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tektrs_pump_inv

.subckt tektrs_pump_nand2 a b y vdd vss
xna y a m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb m b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tektrs_pump_nand2

.subckt tektrs_pump_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b m vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tektrs_pump_nor2

* transmission gate, for the divider taps (about 1 V): s = 1 passes a to y
.subckt tektrs_pump_tg a y s sb vdd vss
xn a s y vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a sb y vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tektrs_pump_tg

* Schmitt trigger, inverting: gives the comparators' slow outputs clean edges
.subckt tektrs_pump_st a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 y a m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 vdd y m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 n a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 y a n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3 vss y n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tektrs_pump_st

* comparator: out high when a > b. NMOS pair at about VDD/2, PMOS mirror load, tail
* mirrored from nb (about 0.6 uA). The pair's gate area (2 x 1 um) keeps offset down;
* the output goes to a long-channel inverter, which limits its crowbar current while
* the output crosses.
.subckt tektrs_pump_cmp a b out nb vdd vss
xt  tl nb vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 dl a tl vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 out b tl vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1 dl dl vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 out dl vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tektrs_pump_cmp

.subckt tektrs_pump clk en vdnw dnw_ok vdd vss

* --- bias: about 1.2 uA at tt ------------------------------------------------------
* 1 MOhm into a diode-connected NMOS (W/L = 2/2); the tails mirror half of it. Left on
* with en low, so that the comparators have decided before the clock starts.
xrb  vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=1072.86
xdb  nb nb vss vss sky130_fd_pr__nfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- reference: VDD/2 from two equal 1 MOhm (0.9 uA at tt) -------------------------
xrr1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=1072.86
xrr2 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=1072.86

* --- divider on VDNW: 3.6 MOhm, 1.2 uA at 4.32 V ------------------------------------
* taps as fractions of VDNW, each compared with VDD/2:
*   ts = 1/4.8 (stop at 2.4 x VDD), tr = 1/4.6 (restart at 2.3 x VDD),
*   tk = 1/4.2 (dnw_ok rises at 2.1 x VDD), tf = 1/4.12 (dnw_ok falls at 2.06 x VDD,
*   3.34 V at 1.62 V: READY never stays high below the bias row's 3.3 V floor)
* segments from the bottom 750, 32.6, 74.5, 16.6, 2726 kOhm
xd0  ts vss vss  sky130_fd_pr__res_high_po w=0.35 l=804.40
xd1  tr ts vss   sky130_fd_pr__res_high_po w=0.35 l=34.03
xd2  tk tr vss   sky130_fd_pr__res_high_po w=0.35 l=79.06
xd3  tf tk vss   sky130_fd_pr__res_high_po w=0.35 l=16.89
xd4  vdnw tf vss sky130_fd_pr__res_high_po w=0.35 l=2926.55
* speed-up capacitors: the string's own poly capacitance (0.106 fF/um2, some 0.14 pF)
* would delay the taps by about 70 ns. 50 fF across the top against about 175 fF under
* the taps (100 fF of MIM plus the poly's share) is near the resistors' 1:3, so the
* taps follow VDNW's fast moves and the comparator sees a burst's rise at once
xcd4 vdnw tf sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd0 ts vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* --- regulation comparator: run high while VDNW is below its threshold -------------
* run = 1 compares the stop tap, run = 0 the restart tap (hysteresis 0.1 x VDD)
xtgs ts treg run runb vdd vss tektrs_pump_tg
xtgr tr treg runb run vdd vss tektrs_pump_tg
xcr  vref treg cro nb vdd vss tektrs_pump_cmp
xir1 cro runb vdd vss tektrs_pump_st
xir2 runb run vdd vss tektrs_pump_inv

* --- dnw_ok comparator: ok high while VDNW is above its threshold ----------------------
* ok = 0 compares the rising tap, ok = 1 the falling tap
xtgk tk tok okb ok vdd vss tektrs_pump_tg
xtgf tf tok ok okb vdd vss tektrs_pump_tg
xco  tok vref coo nb vdd vss tektrs_pump_cmp
xio1 coo okb vdd vss tektrs_pump_st
xio2 okb ok vdd vss tektrs_pump_inv
* dnw_ok = ok and en
xao  ok en okn vdd vss tektrs_pump_nand2
xio3 okn dnw_ok vdd vss tektrs_pump_inv

* --- enable and clock gating -----------------------------------------------------------
* run is latched while clk is low (transparent then, held while clk is high), so the
* gated clock never carries a shortened phase
xick clk clkb vdd vss tektrs_pump_inv
xtl1 run lx clkb clk vdd vss tektrs_pump_tg
xtl2 runl lx clk clkb vdd vss tektrs_pump_tg
xil1 lx lxb vdd vss tektrs_pump_inv
xil2 lxb runl vdd vss tektrs_pump_inv
* rung = latched run and en
xag  runl en rungn vdd vss tektrs_pump_nand2
xig  rungn rung vdd vss tektrs_pump_inv
* ckg = clk and rung
xac  clk rung ckgb vdd vss tektrs_pump_nand2
xic  ckgb ckg vdd vss tektrs_pump_inv

* --- two-phase non-overlapping clock ------------------------------------------------
* phi1 = nor(ckgb, phi2 delayed), phi2 = nor(ckg, phi1 delayed): each phase rises only
* after the other has fallen and passed two inverters. With the
* clock gated off, phi1 rests low and phi2 high.
xn1  ckgb d2 phi1 vdd vss tektrs_pump_nor2
xn2  ckg d1 phi2 vdd vss tektrs_pump_nor2
xd1a phi1 d1b vdd vss tektrs_pump_inv
xd1b d1b d1 vdd vss tektrs_pump_inv
xd2a phi2 d2b vdd vss tektrs_pump_inv
xd2b d2b d2 vdd vss tektrs_pump_inv

* --- drivers: each phase drives two 1 pF and two 150 fF bottom plates ----------------------
* final NMOS 4 um, PMOS 10 um: 1.5 ns edges (10-90%) into 2.3 pF at tt; fan-out about 4 a
* stage. Measured at tt: the phases cross 0.9 V 0.4 ns apart (phi1, phi2: 0.15 ns).
xb1a phi1 p1b vdd vss tektrs_pump_inv wn=1 wp=2.5
xb1b p1b p1 vdd vss tektrs_pump_inv wn=4 wp=10
xb2a phi2 p2b vdd vss tektrs_pump_inv wn=1 wp=2.5
xb2b p2b p2 vdd vss tektrs_pump_inv wn=4 wp=10

* --- stage 1: vdd -> n1 ------------------------------------------------------------
* flying caps 1.0 pF each (MIM 22.2 x 22.2 um; the architecture's limit is 1.2 pF),
* met3 bottom plate on the driver
xc1a f1a p1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1b f1b p2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* NMOS recharge switches: W 4 um (about 1.1 kOhm at VDD of drive at ss_cold: RC 1.1 ns,
* a half period is 20 ns), p-well on the stage input (vdd)
xmn1a f1a h1b vdd vdd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmn1b f1b h1a vdd vdd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* their gates come from a small unloaded doubler on the same phases (h1a on p1, h1b on
* p2, 150 fF each): it swings VDD <-> 2 VDD from the second clock edge, whatever n1 is,
* so the flying nodes recharge to a full VDD from the first cycles (start-up). Taken
* from the partner flying node instead, the gate would only reach about n1 and stay off
* until n1 > VDD + Vt, leaving the flying nodes a diode below VDD for half the start.
xch1a h1a p1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xch1b h1b p2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xmh1a h1a h1b vdd vdd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmh1b h1b h1a vdd vdd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
* PMOS transfer switches: W 8 um (about 2.6 kOhm at ss_cold: RC 2.6 ns, a half period
* is 20 ns), n-well on the stage output (n1)
xmp1a n1 f1b f1a n1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmp1b n1 f1a f1b n1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
* n1 holds the charge between stage 1's delivery and stage 2's draw (0.25 pF)
xcn1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* --- stage 2: n1 -> n2 ------------------------------------------------------------
xc2a f2a p2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2b f2b p1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xmn2a f2a h2b n1 n1 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmn2b f2b h2a n1 n1 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* gate doubler on n1, as in stage 1: h2a, h2b swing n1 <-> n1 + VDD
xch2a h2a p2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xch2b h2b p1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xmh2a h2a h2b n1 n1 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmh2b h2b h2a n1 n1 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmp2a n2 f2b f2a n2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmp2b n2 f2a f2b n2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 ad=4.8 as=4.8 pd=17.2 ps=17.2

* --- output -------------------------------------------------------------------------
* output capacitor 4 pF (MIM 44.57 x 44.57 um) on n2: each delivery (1 pF a half
* period) steps it by at most about 0.15 V at ff, which sets most of the overshoot past
* the stop threshold; with the small wells (0.1 pF behind 20 kOhm each) it is nearly
* all the output's capacitance. 2 kOhm to vdnw filters the delivery edges off the DNW
* line.
xcout n2 vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xrf   n2 vdnw vss sky130_fd_pr__res_high_po w=0.35 l=1.17
.ends tektrs_pump
