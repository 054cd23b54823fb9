* tektrs_pump: the deep n-well bias of tektrs.
*
* clk     25 MHz pump clock from the pins
* en      enable: low is the off mode (below): the clock gated at the input, dnw_ok and
*         dnw_hold low, the comparators and amplifiers off, the bandgap idling
* vdnw    output, the deep n-wells' bias (to each switch's Rdnw): 3.368-3.447 V from 2 us
*         after EN over the five corners, whatever VDD (from its bandgap, not from VDD;
*         signoff sim ... pump --corner <each>, this part's design runs)
* dnw_ok  high once VDNW has passed about 3.39 V; falls again at about 3.38 V, and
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
* From EN, the start from a discharged pump included, these wells used to lag the
* flying nodes' first edges: the p+ junctions forward-biased by 0.97-1.19 V at every
* start (the review of the signed-off design, S4). Three changes hold them now: a native
* NMOS follower pre-biases each well from vdd before the clock runs; the drivers' swing
* rises softly over about 0.2 us from the first burst of the clock (the soft start);
* and each well's rectifiers have bootstrapped gates, so that they conduct at any swing.
* The greatest forward bias of a p+ node to these wells, of vdnw and vg to the linear
* stage's n-well on n2, and of stage 2's p-well to its deep n-well, from EN to the end
* of the run: 0.191-0.225 V over the five corners (row 0.3 V; pfwd_v; from READY on
* 0.052-0.152 V, pfwd_run_v; signoff sim ... pump --corner <each>, this part's runs).
* The wells to the substrate (the diodes' 5.0 V): wb1 3.12-3.79 V, wb2 4.41-4.89 V, n2
* 4.34-4.75 V (wb1_sub_v, wb2_sub_v, n2_sub_v; the same runs); in pump_mc's 30 samples
* at ff_cold wb2 4.892 V and n2 4.767 V at the most, the greatest node 4.900 V, VDNW
* 3.386-3.461 V from 2 us; at ss_cold VDNW 3.384-3.482 V (signoff sim ... pump_mc
* --corner <ff_cold, ss_cold> --samples 30).
*
* Layout needs (not in the MOS models): the 5 V NMOS of each stage sit in their own
* p-well isolated by a deep n-well; stage 1's p-well and its deep n-well on vdd (no bias
* across that junction: the pre-bias of wb1 can then sit a little under VDD), stage 2's
* p-well on n1 and its deep n-well on wb2. The native NMOS (nfet_05v0_nvt) of the
* pre-biases sit in the substrate. The PMOS n-wells: stage 1 on wb1, stage 2 on wb2, the linear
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
* diodes, 0.80 us with them (design runs, the pump alone). With the off mode and the
* soft start the clock first runs 0.2-0.3 us after EN (the comparators wake with nb),
* and the drivers' swing rises over the next 0.1-0.3 us; from a discharged pump the
* bandgap starts from its idle state at the operating point. EN to both deep n-wells at
* 3.3 V: 1.51 us at ss_cold, 0.99 us at tt, 0.71-0.88 us at ff (the architecture's
* budget, 1 us, is not met at ss_cold and ss_hot, 1.61 us); EN to READY 1.71 us at
* ss_cold, 1.19 us at tt, 0.83-1.74 us over the five corners (t_33_us, t_ok_us; signoff
* sim ... pump --corner <each>, this part's runs).
*
* The off mode (EN low; the review of the signed-off design, S6): the clock is gated at
* the input, the comparators', the linear stage's and the timers' currents are off (nb
* at vss, pb at vdd), the soft start is reset, the divider on n2 is cut at its top (n2
* keeps its charge) and the bandgap idles at a tenth of its current with its dividers
* cut, so that vbg, vref and vrn stay near their values (the bandgap's section). VDD
* draws 0.44-0.87 uA 1-4 us after EN falls over the five corners (0.57 uA at tt; row
* 1 uA; idd_off_ua, signoff sim ... pump_off --corner <each>, this part's runs): the idle
* bandgap and bias about 0.5 uA, the rest leakage, the small gates' PMOS being the
* kit's high-threshold ones. No junction forward-biases in the off mode (at most
* 0.022 V, off_fwd_v), and a restart after 4 us of it brings dnw_ok back in
* 0.63-1.44 us (t_ok2_us) with VDNW at 3.370-3.431 V from 2 us on (vdnw_v; the same
* runs). The restart's forward bias is 0.20-0.25 V at tt, ss_cold and ss_hot, but
* 0.36 V at ff_cold and 0.63 V at ff_hot (pfwd_restart_v; row 0.3 V, pending; after
* 300 ns and 1 us of off mode 0.33 and 0.35 V at ff_cold, 0.61 and 0.62 V at ff_hot,
* READY back 0.16-0.44 and 0.63-0.92 us after EN there; 0.13-0.25 V at tt and ss with
* the soft start's earlier 0.5 pF: design runs of pump_off with the restart moved): the
* wells stay up in the off mode, and at the restart the full-swing bootstrap drive turns
* a rectifier on while the drivers' soft start has barely begun, so the well shares its
* charge with a doubler node still near VDD while the other doubler node stands at the
* well's old level (stage 2 at ff_hot: h2a 0.63 V over wb2; the design notes, failures
* met in part off).
*
* Regulation (design review R2), round 2: a window that does not move with VDD. A
* bandgap on the kit's PNP (vbg 1.220-1.227 V over the five corners in round 2; 1.2271 V
* at tt with this part's amplifier, 1.2273 V before it: vbg_v, signoff sim ... pump_thr
* --corner tt) gives two
* references, vrn and vref, each 0.72 vbg (about 0.88 V). n2 is regulated by gating the
* clock: two comparators on a divider on n2 and a latch stop the clock as n2 passes
* 4.09 V and restart it under 3.94 V (tt; 4.07-4.09 V and 3.90-3.94 V over the corners;
* signoff sim ... pump_thr). A linear stage (an amplifier against vref, a 5 V cascode and
* a PMOS mirror from n2) holds VDNW at 3.41-3.43 V from n2, with 1.5 pF on VDNW: the
* bursts stay on n2. dnw_ok: a third comparator on a divider on VDNW against vref, its
* hysteresis by switching its tap.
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
* also in 30 mismatch samples): the fall reads 3.351-3.377 V over the five corners and
* 3.331 V at the least in 30 samples (ss_cold); the rise 3.360-3.386 V, under VDNW.
*
* Every comparison sits at about 0.88 V, so the comparators, the amplifiers and the
* logic are 1.8 V devices; only the stages and the linear stage's cascode and mirror see
* more than 1.98 V and are 5 V devices (g5v0d10v5).
*
* Sizes in um (the kit's scale). 1.8 V devices: S/D strips 0.29 um; 5 V: 0.6 um.
* Bias currents below are at tt. MIM capacitance about 2 fF/um2.

* --- small gates, 1.8 V, used only inside this block -----------------------------
* Their PMOS are the kit's high-threshold pfet_01v8_hvt: an off pfet_01v8 leaks about
* 56 nA per um at ff_hot, and the block's gates drew 1.04 uA with EN low (design run,
* the pump alone, ff_hot), over the off mode's 1 uA on their own.
.subckt tektrs_pump_inv a y vdd vss wn=0.42 wp=1 lch=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 l={lch} w={wn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt l={lch} w={wp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tektrs_pump_inv

.subckt tektrs_pump_nand2 a b y vdd vss
xna y a m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb m b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tektrs_pump_nand2

.subckt tektrs_pump_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa m a vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b m vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tektrs_pump_nor2

* transmission gate, for the divider taps (about 1 V): s = 1 passes a to y
.subckt tektrs_pump_tg a y s sb vdd vss
xn a s y vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a sb y vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
xp1 n a vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 y a n vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3 vss y n vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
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

* --- bias: about 1.2 uA at tt, a tenth of it with EN low (the idle reference) ---------
* 1 MOhm into a diode-connected NMOS (W/L = 2/2): nbb, the bandgap's amplifier's tail.
* pbb: a quarter of it through a diode-connected PMOS, the bandgap's start-up. The
* comparators' and the linear stage's tails mirror nb, and the comparators' second
* stages take pb: copies of nbb and pbb switched by en. With en low (the off mode, the
* review of the signed-off design, S6) xnbo holds nb at vss and xpbo pb at vdd: every
* comparator and amplifier but the bandgap's carries no current, and the clock is gated
* at the input (below). The bandgap does not stop: it idles at a tenth of its current
* (the bandgap's section), and so does this branch: xbe shorts a further 9 MOhm
* (res_high_po 0.35 x 9656 um) in series with the 1 MOhm only while en is high. The
* bandgap switched off with EN took 2.5-4 us to settle from zero, or rang, in every
* variant tried, and while it starts dnw_ok compares VDNW with a vref still rising
* (the design notes, failures met in part off).
xrbx vdd vbt vss sky130_fd_pr__res_high_po w=0.35 l=9656
xbe  vbt enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb  vbt nbb vss sky130_fd_pr__res_high_po w=0.35 l=1072.86
xdb  nbb nbb vss vss sky130_fd_pr__nfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn  pbb nbb vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd  pbb pbb vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the switched copies: they carry no current, only the mirrors' gates. nb at about
* 0.64 V and pb at about 0.73 V pass the NMOS xnbs (VGS about 1.1 V) and the
* transmission gate xpbs.
xnbs nbb en nb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnbo nb enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpbs pbb pb en enb vdd vss tektrs_pump_tg
xpbo pb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
xr2a vbg qa2 vss sky130_fd_pr__res_high_po w=1.41 l=2350
xr2b vbg bb2 vss sky130_fd_pr__res_high_po w=1.41 l=2350
xr1  bb qb2 vss  sky130_fd_pr__res_high_po w=1.41 l=356.6
* The idle reference (EN low, S6): each of R1, R2a, R2b has a further resistor in series
* that a low-threshold NMOS (gate en, its nodes at Vbe, about 0.6-0.8 V) shorts while en
* is high. With en low the core carries a tenth of its current, so Vbe falls by
* Vt ln 10; R2/R1 rises from 6.66 to about 7.4 by the same PTAT amount (ln 10 / ln 24 =
* 0.72), so that vbg stays near its running value at every temperature: R1 x 10
* (735 um at w 0.35), R2 x 11.1 (5482 um at w 0.35; lengths set by design runs, the idle
* vbg 1.238 V against 1.229 V running at ff_hot, 10 us of idle). The dividers on vbg are
* cut at both ends (xdrt, xdrb, xdnt, xdnb), so vref and vrn hold their charge, and the
* amplifier's tail and the start-up run at a tenth. A restart then begins with every
* node of the reference near its value, not from zero. The switches' resistance is under
* 1 kOhm against 80 and 533 kOhm.
xr2ax qa2 qa vss sky130_fd_pr__res_high_po w=0.35 l=5482
xr2bx bb2 bb vss sky130_fd_pr__res_high_po w=0.35 l=5482
xr1x  qb2 qb vss sky130_fd_pr__res_high_po w=0.35 l=735
xw2a qa2 en qa vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw2b bb2 en bb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw1  qb2 en qb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* amplifier, tail 2.4 uA (tw = 4): pair 24/4 (0.34 mV a device by the kit's Vt
* mismatch), loads 8/8 (0.73 mV a device, counted at about a third: their gm against the
* pair's in weak inversion); its offset reaches vbg times 1 + R2/R1 = 7.7. The first
* round's pair 80/10 and loads 20/20 (0.12 and 0.29 mV) put 6.6 pF on the core's nodes
* and a pole near 0.4 us in the mirror: the loop took 5-10 us from a disturbance and
* rang. These sizes settle vbg within 1% in 0.8-1.0 us from the idle state at tt and
* ss_cold (design runs of the pump alone). bb on inp: vbg rising raises bb more than qa,
* og rises and the pass PMOS gives less.
xbga bb qa og nbb vdd vss tektrs_pump_ota tw=4 wi=24 li=4 wl=8 ll=8
* pass PMOS from vdd, 10/2 (the first round's 20/7 put 1.2 pF on og); 1 pF MIM (22 x 22
* um) from its gate to vbg: the loop's Miller compensation (0.5 pF settled no faster and
* overshot more at restarts; design runs)
xmbg vbg og vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbg og vbg sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* start-up: while vbg is under an NMOS threshold, xsu1 is off, pbb's 0.3 uA (xsu2) lifts
* sx and xsu3 pulls og down, turning the pass PMOS on; once vbg is up, the long xsu1
* (0.42/8) holds sx low against xsu2 and xsu3 is off
xsu1 sx vbg vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 sx pbb vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu3 og sx vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vref = 0.72 vbg (about 0.88 V, 1440 of 2000 um at w 0.69, about 1 MOhm), held by 1 pF
* (22 x 22 um): the linear stage's and dnw_ok's reference. vbg itself held by 1 pF.
* vrn = 0.72 vbg likewise (720 of 1000 um at w 0.35, about 1 MOhm, 0.45 pF): a divider of
* its own for the two regulation comparators, so that their switching at every stop and
* restart stays off vref (in the first round the comparators' switching pulled the
* shared reference by 35 mV at tt without its capacitors; design run, the pump alone).
* Each divider is cut at both ends with EN low (the idle reference): a 16/0.15 PMOS from
* vbg (its n-well on vbg; about 1 kOhm at ss_cold, 0.1% of the divider) and a 2/0.15 NMOS
* to vss.
xrv1 vbgr vref vss sky130_fd_pr__res_high_po w=0.69 l=560
xrv2 vref vrvb vss sky130_fd_pr__res_high_po w=0.69 l=1440
xdrt vbgr enb vbg vbg sky130_fd_pr__pfet_01v8 l=0.15 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdrb vrvb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvr vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbv vbg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrn1 vbgn vrn vss sky130_fd_pr__res_high_po w=0.35 l=280
xrn2 vrn vrnb vss sky130_fd_pr__res_high_po w=0.35 l=720
xdnt vbgn enb vbg vbg sky130_fd_pr__pfet_01v8 l=0.15 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdnb vrnb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrn vrn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* --- divider on VDNW: 4028 um of res_high_po at w 0.69 (about 2 MOhm, 1.7 uA) -------
* taps as fractions of VDNW (segments from the bottom 1015.3, 34.9, 0.5, 2977.2 um):
*   treg = 0.2521 VDNW, the linear stage's input: 3.50 V by the ratio at vref 0.884 V;
*        the runs hold VDNW at 3.41-3.43 V (a systematic offset of the linear stage,
*        about 20 mV at treg, computed from the two, not measured at the node)
*   tk   = 0.2607 VDNW, dnw_ok's rising tap: 3.389 V by the ratio, 3.386 V at tt
*   tf   = 0.2609 VDNW, its falling tap, 1 mV lower by the ratio: 3.377 V at tt; the
*        rest of the 9 mV between rise and fall is the comparator's and the Schmitt
*        trigger's (ok_rise_v, ok_fall_v; signoff sim ... pump_thr --corner tt)
* Both of dnw_ok's thresholds sit between the 3.3 V floor and VDNW: the fall 3.351 V at
* ss_cold, the least of the five corners, 3.331 V at the least in 30 samples there
* (sigma 9 mV) and 3.357 V at tt; the rise at most 3.408 V in 30 samples at tt, 15 mV
* under that corner's least VDNW, 3.422 V (signoff sim ... pump_thr --samples 30, pump).
* speed-up capacitors, 0.5 pF across the top segment (15.8 x 15.8 um) and 1.24 pF under
* treg (24.9 x 24.9 um): treg follows VDNW's fast steps at once, not through the string
* (the first cut's taps lagged VDNW by about 70 ns through the string's own poly
* capacitance; the design notes, failure 8)
xe0 treg vss vss sky130_fd_pr__res_high_po w=0.69 l=1015.3
xe1 tk treg vss  sky130_fd_pr__res_high_po w=0.69 l=34.9
xe2 tf tk vss    sky130_fd_pr__res_high_po w=0.69 l=0.5
xe3 vdnw tf vss  sky130_fd_pr__res_high_po w=0.69 l=2977.2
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
* With EN low the divider is cut at its top (xs2t): n2 then keeps its charge instead of
* drawing about 1 uA from vdd through its reservoir (on vdd) as it decays (the off
* mode's current), and the taps fall to vss, so that at a restart the restart
* comparator finds n2 "below" at once. Cut at the bottom instead, the taps floated up
* to n2 and took 0.75 us to come down through the string at a restart: the clock first
* ran 0.75 us after EN (design run, the pump alone, ss_cold). xs2t is a 5 V PMOS in an
* n-well on n2 (|Vgs| up to n2, under 5.5 V), its gate la from a level shifter in n2's
* domain (xla-xld, no static current): la at vss while en is high, at n2 while en is
* low. The speed-up capacitor hangs on the switched top n2t, so that the taps jump to
* their ratio as the switch closes. xs2t's few kOhm are 0.1% of the string.
xla  la en vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlb  lb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xlc  la lb n2 n2 sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.25 as=0.25 pd=2.04 ps=2.04
xld  lb la n2 n2 sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.25 as=0.25 pd=2.04 ps=2.04
xs2t n2t la n2 n2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xs0 ts vss vss sky130_fd_pr__res_high_po w=0.35 l=867.1
xs1 tr ts vss  sky130_fd_pr__res_high_po w=0.35 l=32.4
xs2 n2t tr vss  sky130_fd_pr__res_high_po w=0.35 l=3117.6
xcs2 n2t ts  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs0 ts vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* --- linear output stage: VDNW from n2 ----------------------------------------------
* The amplifier compares treg with vref (tail 4.8 uA, tw = 8; pair and loads 4/4); its
* output current, less the mirror's share, runs through a 5 V NMOS cascode (gate on
* vdd: it holds oe near VDD - Vgs and takes vg's swing, up to n2, off the 1.8 V
* amplifier) into a 5 V PMOS mirror from n2, 1 : 5 (1/2 diode, 5/2 output), both in an
* n-well on n2. VDNW high: treg above vref, less current in the cascode, less in the
* mirror. The output carries the divider's (about 1.7 uA) and the wells' leakage.
xlo  treg vref oe nb vdd vss tektrs_pump_ota tw=8 wi=4 li=4 wl=4 ll=4
xcas vg vdd oe vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpd vg vg n2 n2 sky130_fd_pr__pfet_g5v0d10v5 l=2 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpp vdnw vg n2 n2 sky130_fd_pr__pfet_g5v0d10v5 l=2 w=5 ad=3 as=3 pd=11.2 ps=11.2
* 1.5 pF on VDNW (27.4 x 27.4 um): VDNW is 3.43 V at the most, so this MIM may sit on
* vss (the kit's documented range 5.0 V; the design review of the first cut, F5). VDNW's
* ripple from the first stop on: 0.05 V at tt, 0.02-0.10 V over the corners (ripple_v,
* signoff sim ... pump); the deep n-wells hold 3.41-3.43 V from 2 us after EN (vdnw_v)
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
* ok = 0 compares the rising tap, ok = 1 the falling tap. Tail 2.4 uA (tw = 4), pair and
* loads 4/4 (4 x the area of the regulation comparators': 0.84 and 1.5 mV a device), as
* its fall sits 50-80 mV over the 3.3 V floor and an offset at the tap counts 3.8 times
* at VDNW: in 30 samples the fall's sigma is 9.0 mV at ss_cold, 9.1 mV at tt (signoff
* sim ... pump_thr --samples 30). Its taps reach it through the low-threshold analog
* switches (tektrs_pump_tga): at about 0.87 V the plain transmission gate barely
* conducts at ss_cold. They carry no current at DC, so READY's thresholds stay accurate.
xtgk tk tok okb ok vdd vss tektrs_pump_tga
xtgf tf tok ok okb vdd vss tektrs_pump_tga
xco  tok vref coo nb pb vdd vss tektrs_pump_cmp tw=4 wi=4 li=4 wl=4 ll=4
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
xks1 ca1 clki vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkt1 cb1 enb ca1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr1 cb1 cl1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xkn1 cl1 clki vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
* clki = clk and en: the clock is gated at the input, so that in the off mode no node of
* the block toggles (the clock-loss ramps, the run latch, the phases).
* run is latched while clki is low (transparent then, held while clki is high), so the
* gated clock never carries a shortened phase
xcgn clk en clkn vdd vss tektrs_pump_nand2
xcgi clkn clki vdd vss tektrs_pump_inv wn=1 wp=2
xick clki clkb vdd vss tektrs_pump_inv
xtl1 run lx clkb clki vdd vss tektrs_pump_tg
xtl2 runl lx clki clkb vdd vss tektrs_pump_tg
xil1 lx lxb vdd vss tektrs_pump_inv
xil2 lxb runl vdd vss tektrs_pump_inv
* rung = latched run and en
xag  runl en rungn vdd vss tektrs_pump_nand2
xig  rungn rung vdd vss tektrs_pump_inv
* ckg = clki and rung
xac  clki rung ckgb vdd vss tektrs_pump_nand2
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
* The final stages run from vdrv, the soft start's supply (below); the pre-drivers
* from vdd.
xb1a phi1 p1b vdd vss tektrs_pump_inv wn=1 wp=2.5
xb1b p1b p1 vdrv vss tektrs_pump_inv wn=4 wp=10
xb2a phi2 p2b vdd vss tektrs_pump_inv wn=1 wp=2.5
xb2b p2b p2 vdrv vss tektrs_pump_inv wn=4 wp=10
* the well-bias rectifiers' gate signals: full-swing copies of the phases, two
* inverters as the drivers (q1 with p1, q2 with p2), and their complements
xq1a phi1 q1n vdd vss tektrs_pump_inv
xq1b q1n q1 vdd vss tektrs_pump_inv
xq2a phi2 q2n vdd vss tektrs_pump_inv
xq2b q2n q2 vdd vss tektrs_pump_inv

* --- soft start: the drivers' amplitude rises over about 0.2 us (S4) ------------------
* With the drive at full swing from the first edge, a flying node rises by VDD in one
* edge while its stage's n-well, charged only by a 150 fF gate-doubler node, lags by
* up to a volt: the p+ to n-well junctions forward-biased by 0.97-1.19 V at every start
* (pfwd from EN; the review of the signed-off design, S4). So the final drivers run from
* vdrv, which a header PMOS (xss) raises from 0 to VDD once the clock first runs: each
* edge then lifts the flying nodes by a little more than the last, and the rectifiers
* (bootstrapped gates, in the stages below) keep each well at its nodes' highest level.
* started (stn): set by the first burst of the gated clock (rung high), cleared by en
* low.
* sg, the header's gate, is held at vdd until then and afterwards discharged through
* Rss (res_high_po 0.35 x 634 um, about 580 kOhm) into Css (0.33 pF, MIM 12.9 x 12.9 um;
* the gate itself adds about 30 fF): tau about 0.2 us. Round 1's 0.5 pF took 0.1 us
* longer to READY at ss_cold; 0.2 pF took 0.12 us less again but left the start's
* forward bias at 0.279 V there (design runs of pump_off). xsn opens Rss's path while the
* pump is off, so no current flows. vdrv holds the drivers' charge between edges on
* Cdrv, 4 pF (MIM 44.7 x 44.7 um; VDD across it).
xsl1 rung stn stq vdd vss tektrs_pump_nor2
xsl2 stq enb stn vdd vss tektrs_pump_nor2
xsp  sg stn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr  sg sm vss sky130_fd_pr__res_high_po w=0.35 l=634
xsn  sm stn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc  sg vss sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
xss  vdrv sg vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 ad=11.6 as=11.6 pd=80.58 ps=80.58
* xsd holds vdrv at vss from EN until the start, so that the first edges carry no
* swing; not with EN low, where xss's leakage (40 um at Vgs 0, about 1.5 uA at ff_hot)
* ran through it to vss: vdrv floats up to VDD then, and xsd takes it down at EN, in tens
* of ns, before the clock's first burst
xsd  vdrv stq vsde vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsde vsde en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd  vdrv vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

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
* well bias wb1: the gate doubler's high level (2 x VDD) through two 2 um PMOS; it
* carries only the n-well's leakage. Held by 0.1 pF to vdd (MIM 7 x 7 um, VDD across
* it) and the n-well's own capacitance to the substrate (the estimate cnw1, 40 fF,
* until the pump is drawn). The rectifiers' gates (S4): taken from the partner node, as
* before, they saw |Vgs| = the drive's swing, under the 5 V PMOS threshold for the
* first half of the soft start, so the wells were charged through the p+ junctions
* (0.52-0.74 V forward with a 1 us ramp; design run of the pump alone at tt). Now each
* gate (ga1, gb1) is a bootstrapped node: a 50 fF MIM (5 x 5 um) from the full-swing
* q2 or q2n, and a cross-coupled pair (xga1, xgb1) that clamps the high one to wb1. The
* low one sits about 0.85 VDD under wb1 whatever the drive's swing: xra1 conducts from
* h1a while q2 is low (p1 high), xrb1 from h1b while q2 is high. Every p+ node of the
* pair and the rectifiers stays at or under wb1.
xra1 wb1 ga1 h1a wb1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrb1 wb1 gb1 h1b wb1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xga1 ga1 gb1 wb1 wb1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.25 as=0.25 pd=2.04 ps=2.04
xgb1 gb1 ga1 wb1 wb1 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.25 as=0.25 pd=2.04 ps=2.04
xcga1 ga1 q2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcgb1 gb1 q2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcw1 wb1 vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cnw1 wb1 vss 40f
* pre-bias (S4): a native 5 V NMOS (nfet_05v0_nvt) follower from vdd, gate and drain on
* vdd, in the substrate (n+ nodes only: no junction to forward-bias), holds wb1 within
* 0.11-0.29 V of VDD at 1 nA (design run at tt, ss_cold, ff_hot), over the stage's p+
* nodes, which a discharged pump holds a diode under VDD (the flying and doubler nodes)
* or lower (n1), until the clock runs. Once wb1 is above vdd it is off (VGS 0, its
* source on vdd): 5-53 pA from wb1 at 2 VDD. A PMOS from vdd with its gate on n1 was
* tried first: at 0.42/1 it left wb1 0.53 V under VDD at EN, at 2/0.5 it held it but
* took tens of uA from wb1 during the start and the stage's junctions read 0.44 V
* (design runs of the pump alone at tt). The stage's isolating deep n-well sits on vdd
* with its p-well (layout needs, above), so that wb1 carries only p+ nodes.
xnw1 vdd vdd wb1 vss sky130_fd_pr__nfet_05v0_nvt l=1 w=10 ad=6 as=6 pd=21.2 ps=21.2
* until the soft start begins (stq high) native NMOS from vdd hold both rectifier gates
* near VDD (0.2-0.3 V under it), so that both rectifiers are off and the pre-bias
* charges wb1 alone: with one gate low, the rectifier tied wb1 to its doubler node, a
* diode under VDD (design run of the pump alone, tt). With stq low they are off (VGS
* -VDD from the vdd side, about 0 from the gate's).
xgu1 vdd stq ga1 vss sky130_fd_pr__nfet_05v0_nvt l=1 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgv1 vdd stq gb1 vss sky130_fd_pr__nfet_05v0_nvt l=1 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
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
* stage 2's rectifiers' gates bootstrapped as stage 1's, from q1 and q1n (h2a rides on
* p2, h2b on p1); the pre-bias from vdd as xnw1
xra2 wb2 ga2 h2a wb2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrb2 wb2 gb2 h2b wb2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xga2 ga2 gb2 wb2 wb2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.25 as=0.25 pd=2.04 ps=2.04
xgb2 gb2 ga2 wb2 wb2 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.25 as=0.25 pd=2.04 ps=2.04
xcga2 ga2 q1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcgb2 gb2 q1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcw2 wb2 n1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cnw2 wb2 vss 40f
xnw2 vdd vdd wb2 vss sky130_fd_pr__nfet_05v0_nvt l=1 w=10 ad=6 as=6 pd=21.2 ps=21.2
xgu2 vdd stq ga2 vss sky130_fd_pr__nfet_05v0_nvt l=1 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xgv2 vdd stq gb2 vss sky130_fd_pr__nfet_05v0_nvt l=1 w=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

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
