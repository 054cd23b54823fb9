* tektrs_pump: the deep n-well bias of tektrs.
*
* clk     25 MHz pump clock from the pins
* en      enable: low stops the clock and holds dnw_ok low
* vdnw    output, the deep n-wells' bias (to each switch's Rdnw): 3.42-3.45 V (tt,
*         ss_cold, the pump bench), whatever VDD (from its bandgap, not from VDD)
* dnw_ok  high once VDNW has passed about 3.38 V (3.366-3.390 V over tt, ss_cold and
*         ff_hot); falls again at about 3.34 V (3.332-3.354 V), and
*         also 49-95 ns after the clock's last edge (the clock-loss detector; design
*         runs of the pump alone at ff_hot and ss_cold) and with en
* dnw_hold  M1's interlock for the controller: rises with dnw_ok and falls 136-274 ns
*         after it, clock or no clock (an RC timer; design runs at ff_hot, ss_cold)
* vdd     supply of the pump (the supply-current row counts it), vss ground
*
* Two latched (cross-coupled) doubler stages in series, the charge-transfer-switch
* equivalent of a two-stage Dickson that the architecture allows (Budgets, pump transfer
* devices; design review R1): each stage has two flying capacitors on opposite phases,
* and each flying node's switches take their gates from the other flying node of the same
* stage, which swings by a full VDD the other way. So a switch is driven with |Vgs| = VDD
* and conducts until its Vds is zero: no threshold drop. Ideal output 3 x VDD; the stage
* outputs are the internal nodes n1 (about 2 x VDD) and n2 (the stages' reservoir,
* regulated between about 3.94 and 4.09 V). A linear stage takes VDNW from n2.
*
* Wells (the design review of the first cut, F7). The NMOS p-wells sit on the stage
* input. The PMOS of a stage share one n-well on the stage's well-bias node (wb1, wb2):
* a small rectifier on the stage's gate doubler (below) holds it at the doubler's high
* level, stage input + VDD, the highest level a flying node of the stage can reach. With
* the n-wells on the stage outputs, as the first cut had them, a restart drove a flying
* node up to n1 + VDD while the output had drooped, and forward-biased its p+ to the well
* by up to 0.64 V (the pump bench at ss_cold, first cut), whose vertical PNP injects into
* the substrate beside the RF core. Switching each well between its source and drain was
* tried: a 5 V PMOS needs |Vgs| over 1.1 V at ss_cold and the edges are 1.6 V, so the
* switches lag each edge and the junction still reached 0.36 V at restarts (design run).
* Now the greatest forward bias of a p+ node to these wells (and of vdnw, vg to the
* linear stage's n-well on n2) from READY on is 0.09-0.13 V over the five corners (row
* 0.3 V; pfwd_v, signoff sim ... pump --corner <each>, round-2 design runs); from EN to
* READY, the start from a discharged pump with its wells at 0 V, 0.97-1.19 V.
*
* Layout needs (not in the MOS models): the 5 V NMOS of each stage sit in their own
* p-well isolated by a deep n-well; stage 1's p-well on vdd, stage 2's on n1, each deep
* n-well on its stage's wb. The PMOS n-wells: stage 1 on wb1, stage 2 on wb2, the linear
* stage's mirror (xmpd, xmpp) on n2. The bandgap's PNPs are the kit's vertical PNP: their
* collector is the substrate (vss).
*
* Start-up: the stage-1 NMOS p-wells sit on vdd, so their drain junctions hold both
* stage-1 flying nodes within a diode of VDD even with the clock stopped. The NMOS
* recharge switches take their gates from a small unloaded doubler per stage (nodes h1a
* h1b, h2a h2b), which swings a full VDD above the stage input from the second clock edge
* on, whatever the stage outputs are: the flying nodes recharge to the full stage input
* from the first cycles. The PMOS transfer switches take their gates from the partner
* flying node, so they conduct only while their source is |Vtp| above the stage input;
* while a stage's output is still under its input, a diode-connected PMOS beside each
* takes the flying node down to the output + |Vtp|. With 16 um transfer switches and
* 1 pF flying capacitors the pump took 1.08 us to 3.3 V at ss_cold without these
* diodes, 0.80 us with them (design runs, the pump alone). EN to both deep n-wells at
* 3.3 V: 0.84 us at ss_cold, 0.55 us at tt, 0.41-0.42 us at ff (budget 1 us); EN to
* READY 1.41 us at ss_cold, 0.95 us at tt (t_33_us, t_ok_us; signoff sim ... pump).
*
* Regulation (design review R2), round 2: a window that does not move with VDD. A
* bandgap on the kit's PNP (vbg 1.220-1.227 V over the five corners) gives two
* references, vrn and vref, each 0.72 vbg (about 0.88 V). n2 is regulated by gating the
* clock: two comparators on a divider on n2 and a latch stop the clock as n2 passes
* 4.09 V and restart it under 3.94 V (tt; 4.07-4.09 V and 3.90-3.94 V over the corners;
* signoff sim ... pump_thr). A linear stage (an amplifier against vref, a 5 V cascode and
* a PMOS mirror from n2) holds VDNW at 3.42-3.45 V from n2, with 1.5 pF on VDNW: the
* bursts stay on n2. dnw_ok: a third comparator on a divider on VDNW against vref, its
* hysteresis by switching its tap (about 23 mV at VDNW; the review of the signed-off
* design, S3).
*
* Why the window is fixed and low: the well junction rows of tx_comp (p-well to DNW and
* DNW to substrate at 18 dBm, floor and top starts; max 5.0 V, the kit's documented
* range for its diodes). The body swings about 3 V peak with the RF and the DNW follows
* it by about half, so each junction sees about VDNW + 1.2-1.6 V: the lower and the
* narrower the window, the lower the figures. The first round regulated ratiometrically
* (stop 2.4 x VDD, restart 2.3 x VDD): at ff (VDD 1.98 V) VDNW sat near 4.5-4.75 V, and
* the four rows read 5.44, 5.76, 5.25 and 5.57 V at ff_hot (p-well to DNW floor, top;
* DNW to substrate floor, top; the last sign-off run of the first round): up to 0.76 V
* over. With this window they read 4.61, 4.69, 4.40, 4.48 V at ff_hot and 4.64, 4.75,
* 4.43, 4.54 V at ss_hot (signoff sim ... tx_comp, on the drawn core's extraction, its
* top start at 3.5 V; round-2 design runs). The window sits as low as the floor allows:
* the bias row (at least 3.3 V from 2 us after EN) and dnw_ok's fall (at least 3.3 V,
* also in 30 mismatch samples), with dnw_ok's hysteresis and READY's margin between
* the fall and VDNW (the divider on VDNW, below).
*
* Every comparison sits at about 0.88 V, so the comparators, the amplifiers and the
* logic are 1.8 V devices; only the stages and the linear stage's cascode and mirror see
* more than 1.98 V and are 5 V devices (g5v0d10v5).
*
* Sizes in um (the kit's scale). 1.8 V devices: S/D strips 0.29 um; 5 V: 0.6 um.
* Bias currents below are at tt. MIM capacitance about 2 fF/um2.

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

* analog switch for the dnw_ok comparator's taps (about 0.87 V): s = 1 passes a to y.
* The low-threshold NMOS conducts at mid-rail at ss_cold, where tektrs_pump_tg's NMOS
* (VGS 0.75 V) barely does and its PMOS not at all.
.subckt tektrs_pump_tga a y s sb vdd vss
xn a s y vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a sb y vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tektrs_pump_tga

* Schmitt trigger, inverting: gives the comparators' slow outputs clean edges
.subckt tektrs_pump_st a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 y a m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 vdd y m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 n a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 y a n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3 vss y n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tektrs_pump_st

* comparator: out high when a > b. Two stages, so that a few mV of overdrive turn the
* output at once (the design review of the first cut, F2): the first cut's one stage of
* 0.6 uA had to slew its output over about 1 V for the Schmitt trigger, and took 53 ns
* at ss_cold and 36 ns at ff_cold to follow a 1 mV/ns ramp through the threshold; these
* two stages (pair 4/2, loads 2/2) take 32 and 18 ns (tw = 2) or 48 and 26 ns (tw = 1)
* (design runs, first round).
* Stage 1: NMOS pair (wi/li), PMOS mirror load (wl/ll), tail mirrored from nb (0.6 uA
* per um of tw). The pair's gates are swapped (b on the diode side): before the stop,
* o1 rests low at the tail, within 0.3-0.7 V of stage 2's threshold.
* Offset (the design review of the first cut, F1): the kit's Vt mismatch is 3.36 mV um
* (NMOS) and 5.86 mV um (PMOS) over sqrt(W L): a 4/2 pair 1.2 mV a device, 4/4 0.84 mV;
* 2/2 loads 2.9 mV a device, 4/4 1.5 mV, counted at about half since their gm is about
* half the pair's.
* Stage 2: a small NMOS (0.5/0.5, little load on o1) into a PMOS current source from pb
* (0.3 uA); its output goes to the Schmitt trigger.
.subckt tektrs_pump_cmp a b out nb pb vdd vss tw=1 wi=4 li=2 wl=2 ll=2
xt  tl nb vss vss sky130_fd_pr__nfet_01v8 l=2 w={tw} ad={tw*0.29} as={tw*0.29} pd={2*tw+0.58} ps={2*tw+0.58}
xm1 dl b tl vss sky130_fd_pr__nfet_01v8 l={li} w={wi} ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
xm2 o1 a tl vss sky130_fd_pr__nfet_01v8 l={li} w={wi} ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
xl1 dl dl vdd vdd sky130_fd_pr__pfet_01v8 l={ll} w={wl} ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xl2 o1 dl vdd vdd sky130_fd_pr__pfet_01v8 l={ll} w={wl} ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xn2 out o1 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out pb vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tektrs_pump_cmp

* comparator for dnw_ok: out high when a > b. Stage 1 as in tektrs_pump_cmp; its second
* stage is a PMOS like the loads (the same length, half the width) on o1 into an NMOS
* sink of a quarter of the tail (from nb: 0.6 uA per um of width at l = 2), so that it
* trips near where o1 balances the diode side dl rather than at an NMOS threshold that
* moves with VDD, and it needs no pb. Design runs of pump_rdy at tt, ss_cold and ff_hot:
* the rise stands at 3.835-3.837 x vref (with tektrs_pump_cmp, pair and loads 4/4,
* 3.830-3.835 x vref): either tracks the reference; the spread of VDNW's margin over
* the corners lies in the linear stage (below). On the bench's ramp (5.6 mV/us at
* VDNW) the comparator adds 12-14 mV at VDNW to the taps' hysteresis: o1 passes the
* second stage's trip slowly.
.subckt tektrs_pump_cmpk a b out nb vdd vss tw=4 wi=8 li=8 wl=4 ll=8
xt  tl nb vss vss sky130_fd_pr__nfet_01v8 l=2 w={tw} ad={tw*0.29} as={tw*0.29} pd={2*tw+0.58} ps={2*tw+0.58}
xm1 dl b tl vss sky130_fd_pr__nfet_01v8 l={li} w={wi} ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
xm2 o1 a tl vss sky130_fd_pr__nfet_01v8 l={li} w={wi} ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
xl1 dl dl vdd vdd sky130_fd_pr__pfet_01v8 l={ll} w={wl} ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xl2 o1 dl vdd vdd sky130_fd_pr__pfet_01v8 l={ll} w={wl} ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xp2 out o1 vdd vdd sky130_fd_pr__pfet_01v8 l={ll} w={wl/2} ad={wl*0.145} as={wl*0.145} pd={wl+0.58} ps={wl+0.58}
xn2 out nb vss vss sky130_fd_pr__nfet_01v8 l=2 w={tw/4} ad={tw*0.0725} as={tw*0.0725} pd={tw/2+0.58} ps={tw/2+0.58}
.ends tektrs_pump_cmpk

* transconductance amplifier, one stage: out rises when inp > inn. NMOS pair (wi/li),
* PMOS mirror load (wl/ll), tail mirrored from nb (0.6 uA per um of tw). Its output is a
* current: into the bandgap's pass-device gate, or into the linear stage's cascode.
.subckt tektrs_pump_ota inp inn out nb vdd vss tw=2 wi=4 li=2 wl=2 ll=2
xt  tl nb vss vss sky130_fd_pr__nfet_01v8 l=2 w={tw} ad={tw*0.29} as={tw*0.29} pd={2*tw+0.58} ps={2*tw+0.58}
xm1 dl inp tl vss sky130_fd_pr__nfet_01v8 l={li} w={wi} ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
xm2 out inn tl vss sky130_fd_pr__nfet_01v8 l={li} w={wi} ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
xl1 dl dl vdd vdd sky130_fd_pr__pfet_01v8 l={ll} w={wl} ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xl2 out dl vdd vdd sky130_fd_pr__pfet_01v8 l={ll} w={wl} ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
.ends tektrs_pump_ota

.subckt tektrs_pump clk en vdnw dnw_ok dnw_hold vdd vss

* --- bias: about 1.2 uA at tt ------------------------------------------------------
* 1 MOhm into a diode-connected NMOS (W/L = 2/2); the comparators' and amplifiers' tails
* mirror it. pb: a quarter of it through a diode-connected PMOS, for the comparators'
* second stages and the bandgap's start-up. Left on with en low, so that the reference
* and the comparators have settled before the clock starts: with EN low and the clock
* stopped the pump draws 16.7 uA at tt (idd_off_ua; signoff sim ... pump_thr --corner tt).
xrb  vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=1072.86
xdb  nb nb vss vss sky130_fd_pr__nfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn  pb nb vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd  pb pb vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- bandgap reference: vbg 1.220-1.227 V over the five corners ---------------------
* (vbg_v; signoff sim ... pump_thr --corner <each>, round-2 design runs)
* Q1 one sky130_fd_pr__pnp_05v5_W3p40L3p40, Q2 24 of them in parallel (1 + 24 fill a
* 5 x 5 array, Q1 at its centre). The amplifier holds bb at qa, so R1 carries
* dVbe = Vt ln 24 (82 mV at 27 C) and each branch the same current through R2:
* vbg = Vbe1 + (R2/R1) dVbe, R2/R1 = 2350/353 = 6.66, Vbe's fall with temperature
* against dVbe's rise. R1, R2 res_high_po at w 1.41 um (the same poly and width, so the
* ratio holds over process and temperature).
xq1    vss vss qa sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_01 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_02 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_03 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_04 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_05 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_06 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_07 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_08 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_09 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2a vbg qa vss sky130_fd_pr__res_high_po w=1.41 l=2350
xr2b vbg bb vss sky130_fd_pr__res_high_po w=1.41 l=2350
xr1  bb qb vss  sky130_fd_pr__res_high_po w=1.41 l=353
* amplifier, tail 1.2 uA: pair 80/10 (0.12 mV a device by the kit's Vt mismatch) and
* loads 20/20 (0.29 mV), small against Vbe's; its offset reaches vbg times 1 + R2/R1 =
* 7.7. In 30 mismatch samples at tt, vbg's sigma is 2.7 mV with the resistors and PNPs
* (signoff sim ... pump_thr --corner tt --samples 30). bb on inp: vbg rising raises bb
* more than qa, og rises and the pass PMOS gives less.
xbga bb qa og nb vdd vss tektrs_pump_ota tw=2 wi=80 li=10 wl=20 ll=20
* pass PMOS from vdd, long channel (20/7); 1 pF MIM (22 x 22 um) from its gate to vbg:
* the loop's Miller compensation
xmbg vbg og vdd vdd sky130_fd_pr__pfet_01v8 l=7 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcbg og vbg sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* start-up: while vbg is under an NMOS threshold, xsu1 is off, pb's 0.3 uA (xsu2) lifts
* sx and xsu3 pulls og down, turning the pass PMOS on; once vbg is up, the long xsu1
* (0.42/8) holds sx low against xsu2 and xsu3 is off
xsu1 sx vbg vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 sx pb vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu3 og sx vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vref = 0.72 vbg (about 0.88 V, 1440 of 2000 um at w 0.69, about 1 MOhm), held by 1 pF
* (22 x 22 um): the linear stage's and dnw_ok's reference. vbg itself held by 1 pF.
* vrn = 0.72 vbg likewise (720 of 1000 um at w 0.35, about 1 MOhm, 0.45 pF): a divider of
* its own for the two regulation comparators, so that their switching at every stop and
* restart stays off vref (in the first round the comparators' switching pulled the
* shared reference by 35 mV at tt without its capacitors; design run, the pump alone)
xrv1 vbg vref vss sky130_fd_pr__res_high_po w=0.69 l=560
xrv2 vref vss vss sky130_fd_pr__res_high_po w=0.69 l=1440
xcvr vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbv vbg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrn1 vbg vrn vss sky130_fd_pr__res_high_po w=0.35 l=280
xrn2 vrn vss vss sky130_fd_pr__res_high_po w=0.35 l=720
xcrn vrn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* --- divider on VDNW: 4028 um of res_high_po at w 0.69 (about 2 MOhm, 1.7 uA) -------
* taps as fractions of VDNW (segments from the bottom 1011.75, 38.45, 6.0, 2971.8 um):
*   treg = 0.2512 VDNW, the linear stage's input: 3.52 V by the ratio at vref 0.883 V;
*        VDNW settles about 80 mV lower, at 3.420-3.436 V (its least from 2 us after
*        EN over tt, ss_cold, ff_hot; vdnw_set_v, pump_rdy): the linear stage's offset
*   tk   = 0.2607 VDNW, dnw_ok's rising tap: 3.390 V at tt (ok_rise_v)
*   tf   = 0.2622 VDNW, its falling tap: 3.354 V at tt (ok_fall_v). The taps alone give
*        about 23 mV of hysteresis at VDNW (an op of the pump at tt with VDNW held at
*        3.5 V, design run); on the ramp the comparator adds 12-14 mV: 34-36 mV over
*        tt, ss_cold, ff_hot (ok_hyst_v; signoff sim ... pump_rdy --corner <each>)
* The window, from the bottom (the review of the signed-off design, S3): dnw_ok's fall
* at least 3.3 V in every sample, its rise 20 mV and more above it by the taps, VDNW at
* least 20 mV above the rise in every sample (else READY may never rise, or chatter in
* VDNW's ripple), and VDNW under the 3.5 V top that tx_comp judges. Over tt, ss_cold and
* ff_hot the fall reads 3.332-3.354 V, the rise 3.366-3.390 V, and VDNW less the rise
* 41-53 mV (ff_hot the least); in 30 samples at tt, ss_cold and ff_hot the margin reads
* 32.5, 40.0 and 27.6 mV at the least (sigma 8-9 mV), the fall 3.338, 3.316 and 3.328 V,
* the hysteresis 35.2, 33.8 and 35.7 mV (signoff sim ... pump_rdy --samples 30 -j 2).
* The fall's sigma, 7-8 mV, is mostly vref's (2 mV, 3.8 times at VDNW), which moves
* VDNW and both thresholds together; the margin's is the linear stage's and the
* comparator's own. The set point stands where the top allows: the deep n-wells at
* 3.474 V at the most in 30 samples at ss_cold, 3.468 V at ff_cold (dnw_window_mismatch,
* signoff sim ... pump_mc --samples 30).
* speed-up capacitors, 0.5 pF across the top segment (15.8 x 15.8 um) and 1.24 pF under
* treg (24.9 x 24.9 um): treg follows VDNW's fast steps at once, not through the string
* (the first cut's taps lagged VDNW by about 70 ns through the string's own poly
* capacitance; the design notes, failure 8). Their fast ratio must not fall under the
* string's ratio: the gate capacitance of the linear stage's amplifier on treg and of
* dnw_ok's comparator on the taps counts with the 1.24 pF (the linear stage, below).
xe0 treg vss vss sky130_fd_pr__res_high_po w=0.69 l=1011.75
xe1 tk treg vss  sky130_fd_pr__res_high_po w=0.69 l=38.45
xe2 tf tk vss    sky130_fd_pr__res_high_po w=0.69 l=6.0
xe3 vdnw tf vss  sky130_fd_pr__res_high_po w=0.69 l=2971.8
xce3 vdnw treg sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xce0 treg vss  sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9

* --- divider on n2: 4017 um of res_high_po at w 0.35 (about 4 MOhm, 1 uA) -----------
* taps (segments from the bottom 867.1, 32.4, 3117.6 um): ts = 0.2159 n2, the stop at
* 4.09 V against vrn; tr = 0.2239 n2, the restart at 3.94 V (4.089 and 3.938 V at tt;
* stop_v, restart_v, signoff sim ... pump_thr --corner tt). The restart leaves about
* 0.5 V across the linear stage's pass PMOS at VDNW 3.43 V; the stop with the bursts'
* overshoot on n2 (0.40 V past the stop point at tt, 0.69 V at ff_cold; overshoot_v)
* keeps the greatest pump node at 4.71 V at tt, 5.00 V at the most (ff_hot; row 5.5 V)
* and every MIM under 3.89 V (row 5.0 V; vdnw_max_v, mim_max_v, signoff sim ... pump).
* speed-up capacitors 0.1 pF from n2 (7 x 7 um) and 0.34 pF under ts (13 x 13 um), as
* on VDNW's divider; tr hangs off ts through 32.4 um and follows it.
xs0 ts vss vss sky130_fd_pr__res_high_po w=0.35 l=867.1
xs1 tr ts vss  sky130_fd_pr__res_high_po w=0.35 l=32.4
xs2 n2 tr vss  sky130_fd_pr__res_high_po w=0.35 l=3117.6
xcs2 n2 ts  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs0 ts vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* --- linear output stage: VDNW from n2 ----------------------------------------------
* The amplifier compares treg with vref (tail 4.8 uA, tw = 8; pair and loads 4/4); its
* output current, less the mirror's share, runs through a 5 V NMOS cascode (gate on
* vdd: it holds oe near VDD - Vgs and takes vg's swing, up to n2, off the 1.8 V
* amplifier) into a 5 V PMOS mirror from n2, 1 : 5 (1/2 diode, 5/2 output), both in an
* n-well on n2. VDNW high: treg above vref, less current in the cascode, less in the
* mirror. The output carries the divider's (about 1.7 uA) and the wells' leakage.
* Its offset is mostly systematic: the pair must be unbalanced by the mirror diode's
* share of the output (a fifth of about 1.7 uA) over its gm, about 20 mV at treg (VDNW
* 3.42-3.44 V against 3.52 V by the ratio), and that share's mismatch (the mirror, the
* tail) makes most of VDNW's spread against vref in the samples: 9 mV of sigma at
* ff_hot (0.26%; VDNW's own 12 mV with vref's 0.23%; 30 samples of pump_rdy, design
* runs). Over the corners VDNW's least moves by 0.35% against vref (3.883-3.896 x vref,
* pump_rdy at tt, ss_cold, ff_hot). A 1 : 10 mirror and a 16/4 pair cut the offset
* about threefold but not its spread over the corners (design runs). The pair and
* loads stay 4/4: at 8/8 their gate capacitance on treg (about 0.4 pF more, an
* estimate) pulled the divider's fast ratio under its DC ratio, and VDNW's start
* overshoot settled late: 3.471 V at 2 us after EN at ss_cold against 3.418 V (signoff
* sim ... pump --corner ss_cold, design runs; the design notes).
xlo  treg vref oe nb vdd vss tektrs_pump_ota tw=8 wi=4 li=4 wl=4 ll=4
xcas vg vdd oe vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpd vg vg n2 n2 sky130_fd_pr__pfet_g5v0d10v5 l=2 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpp vdnw vg n2 n2 sky130_fd_pr__pfet_g5v0d10v5 l=2 w=5 ad=3 as=3 pd=11.2 ps=11.2
* 1.5 pF on VDNW (27.4 x 27.4 um): VDNW is 3.47 V at the most, so this MIM may sit on
* vss (the kit's documented range 5.0 V; the design review of the first cut, F5). VDNW's
* ripple from the first stop on: 0.05 V at tt, 0.02-0.10 V over the corners (ripple_v,
* signoff sim ... pump, round 2); the deep n-wells hold 3.420-3.453 V from 2 us after
* EN at tt and ss_cold (vdnw_v, signoff sim ... pump, design runs of the window for S3)
xcv  vdnw vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* --- regulation of n2: run high while the pump may run ------------------------------
* Two comparators on fixed taps and a latch: "above" rises when n2 passes the stop tap,
* "below" when n2 falls under the restart tap; run is set by below, reset by above. The
* first cut switched one comparator between the two taps through a transmission gate,
* which at VDD/2 barely conducts at ss_cold: with the comparator's gate on it, the tap
* reached the comparator about 45 ns late (design run, the pump alone at ss_cold; the
* design review of the first cut, F2). Both have the 1.2 uA tail (tw = 2), the faster;
* before the stop the stop comparator's first stage rests low, near its second stage's
* threshold. Offsets: stop and restart read 4.05-4.12 V and 3.87-3.93 V in 30 samples at
* ss_cold (sigma 16 and 17 mV; signoff sim ... pump_thr --corner ss_cold --samples 30).
xcs  vrn ts cso nb pb vdd vss tektrs_pump_cmp tw=2 wi=4 li=2 wl=2 ll=2
xis  cso above vdd vss tektrs_pump_st
xcq  tr vrn cqo nb pb vdd vss tektrs_pump_cmp tw=2 wi=4 li=2 wl=2 ll=2
xiq  cqo below vdd vss tektrs_pump_st
xlr1 above runx run vdd vss tektrs_pump_nor2
xlr2 below run runx vdd vss tektrs_pump_nor2

* --- dnw_ok comparator: ok high while VDNW is above its threshold ----------------------
* ok = 0 compares the rising tap, ok = 1 the falling tap. tektrs_pump_cmpk, tail 2.4 uA
* (tw = 4), pair 8/4 (0.59 mV a device by the kit's Vt mismatch), loads 4/8 (1.0 mV a
* device, counted at about a third: their gm against the pair's): an offset at the tap
* counts 3.8 times at VDNW. In 30 samples at ff_hot the rise's sigma against vref is
* 4.4 mV at VDNW (0.13%; pump_rdy --samples 30, design runs). A pair of 8/8 put its gate
* capacitance on the falling tap and slowed VDNW's settling from the start, as the
* linear stage's larger pair did (the design notes). Its taps reach it through the
* low-threshold analog switches (tektrs_pump_tga): at about 0.87 V the plain
* transmission gate barely conducts at ss_cold. They carry no current at DC, so READY's
* thresholds stay accurate.
xtgk tk tok okb ok vdd vss tektrs_pump_tga
xtgf tf tok ok okb vdd vss tektrs_pump_tga
xco  tok vref coo nb vdd vss tektrs_pump_cmpk tw=4 wi=8 li=4 wl=4 ll=8
xio1 coo okb vdd vss tektrs_pump_st
xio2 okb ok vdd vss tektrs_pump_inv
* dnw_ok = ok and en and the clock alive
xao  ok en okn vdd vss tektrs_pump_nand2
xio3 okn oke vdd vss tektrs_pump_inv
xaa  oke alive okan vdd vss tektrs_pump_nand2
xio4 okan dnw_ok vdd vss tektrs_pump_inv

* --- clock-loss detector: alive falls when the clock has stopped (the review of the
* signed-off design, S1) ----------------------------------------------------------------
* A stopped clock stops the stages; n2 and then VDNW droop by their dividers' current,
* and dnw_ok would fall only once VDNW had drooped to its fall threshold, leaving too
* little of the window for the exit's hold. So dnw_ok falls on the clock's loss itself,
* while n2 still holds VDNW. Two RC ramps: cl1 charges through Rc from vdd while clk is
* low and is reset while clk is high; cl2 the other way round. Either ramp passing its
* Schmitt trigger's rising threshold (a fraction of VDD) means the clock has stood
* still in one level: T_det = Rc Cc ln(1 / (1 - that fraction)), whatever VDD, so only
* the poly and the MIM move it over the corners (a ramp charged by a bias current moved
* it 65-187 ns over the five corners; design runs of the pump alone). A running clock
* lets each ramp charge for 20 ns (about a fifth of VDD) before its reset. Series PMOS
* switches, so that no current flows while a ramp is reset; with EN low the ramps are
* held at vss (no charge, and no mid-rail input into the triggers in the off mode).
* Rc 450 kOhm (res_high_po 0.35 x 483 um), Cc 0.2 pF (MIM 10 x 10 um).
xenb en enb vdd vss tektrs_pump_inv
xks1 ca1 clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkt1 cb1 enb ca1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr1 cb1 cl1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xkn1 cl1 clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xke1 cl1 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkc1 cl1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xks2 ca2 clkb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkt2 cb2 enb ca2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr2 cb2 cl2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xkn2 cl2 clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xke2 cl2 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkc2 cl2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xks3 cl1 al1 vdd vss tektrs_pump_st
xks4 cl2 al2 vdd vss tektrs_pump_st
xal  al1 al2 alivn vdd vss tektrs_pump_nand2
xali alivn alive vdd vss tektrs_pump_inv

* --- the exit's hold: dnw_hold, M1's interlock (S1) ----------------------------------
* dnw_hold rises with dnw_ok and falls T_hold after dnw_ok falls, with or without the
* clock: the controller keeps M1 on until then, so that the PA, which may drive for the
* PA-off time (120 ns) after READY falls, never meets an open M1. hd is pulled to vdd
* while dnw_ok is high (xhp) and, once dnw_ok is low, discharged through Rh (xhs on)
* until it passes the Schmitt trigger's falling threshold, a fraction of VDD:
* T_hold = Rh Ch ln(1 / that fraction), whatever VDD. No current flows while dnw_ok
* is high. In the off mode (EN low) xhe holds hd at vss.
* Rh 475 kOhm (res_high_po 0.35 x 510 um), Ch 0.4 pF (MIM 14.1 x 14.1 um).
xhp hd okan vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhs hm okan vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhr hd hm vss sky130_fd_pr__res_high_po w=0.35 l=460
xhe hd enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xch hd vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xsh hd hdb vdd vss tektrs_pump_st
xih hdb dnw_hold vdd vss tektrs_pump_inv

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

* --- drivers: each phase drives two 1.2 pF and two 150 fF bottom plates ------------------
* final NMOS 4 um, PMOS 10 um; fan-out about 4 a stage. With 1 pF flying capacitors
* (2.3 pF a phase) the first cut measured 1.5 ns edges (10-90%) at tt, the phases
* crossing 0.9 V 0.4 ns apart (phi1, phi2: 0.15 ns).
xb1a phi1 p1b vdd vss tektrs_pump_inv wn=1 wp=2.5
xb1b p1b p1 vdd vss tektrs_pump_inv wn=4 wp=10
xb2a phi2 p2b vdd vss tektrs_pump_inv wn=1 wp=2.5
xb2b p2b p2 vdd vss tektrs_pump_inv wn=4 wp=10

* --- stage 1: vdd -> n1 ------------------------------------------------------------
* flying caps 1.2 pF each (MIM 24.3 x 24.3 um, the architecture's limit), met3 bottom
* plate on the driver: 1.0 pF took 0.80 us to 3.3 V at ss_cold, 1.2 pF 0.70 us (design
* runs, the pump alone)
xc1a f1a p1 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xc1b f1b p2 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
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
* PMOS transfer switches: W 16 um, gates on the partner flying node. With the wells on
* wb1, wb2 and no start-up diodes, 8 um took 1.13 us to 3.3 V at ss_cold and 16 um
* 1.08 us; with the diodes 16 um took 0.80 us, and 24 um no less (design runs, the pump
* alone with 1 pF flying capacitors).
xmp1a n1 f1b f1a wb1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=16 ad=9.6 as=9.6 pd=33.2 ps=33.2
xmp1b n1 f1a f1b wb1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=16 ad=9.6 as=9.6 pd=33.2 ps=33.2
* start-up diodes: diode-connected PMOS from each flying node to n1, 4 um (8 um was 1%
* faster, design runs); off once n1 is within |Vtp| of the flying node's high level
xsd1a n1 n1 f1a wb1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xsd1b n1 n1 f1b wb1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* well bias wb1: the gate doubler's high level (2 x VDD) through two 1 um PMOS, gates
* cross-coupled as in the stages; it carries only the n-well's leakage. Held by 0.1 pF
* to vdd (MIM 7 x 7 um, VDD across it) and the n-well's own capacitance to the
* substrate (the estimate cnw1, 40 fF, until the pump is drawn).
xra1 wb1 h1b h1a wb1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrb1 wb1 h1a h1b wb1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcw1 wb1 vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cnw1 wb1 vss 40f
* n1 holds the charge between stage 1's delivery and stage 2's draw (0.25 pF)
xcn1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* --- stage 2: n1 -> n2 ------------------------------------------------------------
xc2a f2a p2 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xc2b f2b p1 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xmn2a f2a h2b n1 n1 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmn2b f2b h2a n1 n1 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* gate doubler on n1, as in stage 1: h2a, h2b swing n1 <-> n1 + VDD
xch2a h2a p2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xch2b h2b p1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xmh2a h2a h2b n1 n1 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmh2b h2b h2a n1 n1 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
* transfer switches, start-up diodes and well bias wb2 (n1 + VDD), as in stage 1
xmp2a n2 f2b f2a wb2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=16 ad=9.6 as=9.6 pd=33.2 ps=33.2
xmp2b n2 f2a f2b wb2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=16 ad=9.6 as=9.6 pd=33.2 ps=33.2
xsd2a n2 n2 f2a wb2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xsd2b n2 n2 f2b wb2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xra2 wb2 h2b h2a wb2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xrb2 wb2 h2a h2b wb2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcw2 wb2 n1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cnw2 wb2 vss 40f

* --- the stages' reservoir ---------------------------------------------------------
* 2.0 pF from n2 to vdd (31.6 x 31.6 um), not to vss: n2 reaches 4.4 V and more with the
* bursts, and on vdd the MIM holds n2 - VDD (the design review of the first cut, F5; the
* first cut's output MIM held 5.05 V on vss). vdd is as quiet a return as vss for the
* delivery steps. n2 carries the bursts; the linear stage keeps them off VDNW. Its size
* is set by a stopped clock (S1): n2 must feed the linear stage and the dividers from
* the clock's last edge to the end of the exit's hold (up to 95 + 274 ns). With 1.0 pF
* and the clock stopped at n2's restart level VDNW fell to 3.18-3.30 V by the hold's
* end; with 2.0 pF it stays at 3.39 V and more (design runs, the pump alone, ss_cold).
xcn2 n2 vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends tektrs_pump
