tektrs mode: mode changes of the whole top from EN, every exit under a PA that obeys the datasheet
* The whole top (controller, drivers, pump, rf with the core) from a discharged pump,
* rst_n low for the first 20 ns, trim code 3, P2 and P3 in 50 ohm, P1 driven by a PA
* of 50 ohm source resistance (the plan's review, R3, R4, R6; the second review,
* case 1; the review of the signed-off design, S1).
*
* The PA obeys the datasheet and no more. It drives 18 dBm of available power (EMF
* 5.02 V peak) while READY is high, and after each fall of READY it goes on driving
* 18 dBm for the whole PA-off time, 120 ns, then stops: its request ends 120 ns after
* READY's fall and its envelope falls through 1 ns (2% at 124 ns, under 0.2% at
* 126 ns: a few ns past the datasheet, on the switch's side). Around every exit it
* drives 18 dBm from before the cause until then, so that each exit's hold meets a
* live PA. While TX is low it may also drive at the datasheet's Rx-mode limit
* (prx_dbm).
*
* The sequence (TX is high from the start, so that EN rising is Tx's start-up; the
* clock's rising edges at k x 40 ns):
*   50 ns    EN rises; the pump starts from 0 V; READY rises (R3: M1 waits for dnw_ok;
*            1.31 us at ss_cold, where the pump is slowest). The changes below start at
*            2.2 us so that a start as slow as the row mode_en_ready allows (2 us) still
*            leaves 100 ns before the first (the bench stops with a message otherwise)
*   2.198 us TX falls, 2 ns before a clock edge: a short hold (the controller holds
*            120-160 ns after READY's fall, the least when the cause just catches an
*            edge; at ss_cold 2 ns misses it and the hold reads 160 ns). Tx to Rx under
*            the live PA (case 1)
*   2.52 us  the PA at the Rx-mode limit, through
*   2.55 us  TX rises: Rx to Tx with the PA live at that level (R4, R6), until 50 ns
*            after READY
*   2.998 us EN falls while TX is high (S1), 2 ns before an edge, as TX's fall. EN rises
*            again at 3.18 us, 20 ns before the edge on which the exit reaches Rx, so the
*            controller holds the pump on (pump_en) through the whole exit; the off mode
*            is not entered here
*   3.55 us  the clock stop is armed at the next idle phase of the regulator (after a run
*            of the stages); the clock then stops (held low) as the pump's
*            regulator next asks to restart (its latch, xdut.xpump.run, rises), within a
*            low phase of the clock. That is the worst phase for the wells: n2 sits at
*            its restart level, so n2 and VDNW hold the least charge they ever hold when
*            the pumping ends, and they must carry the linear stage, the dividers and the
*            wells through the clock-loss detector's delay and the hold. No clock edge
*            reaches the pump after its restart request, and the last edge is a whole
*            falling edge. Nothing else loads VDNW: the pump's clock-loss detector makes
*            dnw_ok fall and its hold timer (dnw_hold) ends the hold. The clock stays
*            stopped to the end (5.2 us).
* The 18 dBm PA is on only around each change (the wells' start needs no RF): from 50
* to 70 ns after each rise of READY, from 20 ns before TX's fall and EN's fall until
* 120 ns after READY's fall, and from before the clock stops until 120 ns after
* READY's fall. The clock stop's time is not known before the run: the PA starts
* 10 ns after the stop is armed, at the start of the regulator's idle phase that the
* stop ends, and the bench stops with a message if that is less than 20 ns before the
* clock's last edge.
* The time step: the truncation error's, at most 2 ns, and about 23 points a period in
* the RF windows (the sensor below).
*
* Prints (ns from the edge that starts the change; V the greatest over the window):
*   t_en_ready_ns   EN rising to READY rising, from a discharged pump
*   t_tx_ready_ns   TX rising (Rx to Tx) to READY rising
*   t_tx_s21_ns     TX rising to S21 settled, at the Rx-level PA (benches/mode_post.py)
*   t_ready_fall_ns TX falling to READY falling
*   t_hold_ns       each exit (TX falling, EN falling, the clock stopped): READY's fall
*                   to M1's gate drive (g1) under half VDD
*   t_hold_min_ns   the least of the three: the switches hold for the PA-off time
*   t_en_off_ns     EN falling to g1 under half VDD
*   t_clk_m1off_ns  the clock's last edge to g1 under half VDD (R3 with the clock
*                   stopped: the clock-loss detector's delay, the hold timer, the gate)
*   t_clk_ok_ns     the clock's last edge to dnw_ok's fall (the clock-loss detector)
*   t_ok_m1off_ns   dnw_ok's fall to g1 under half VDD, the clock stopped (the hold timer)
*   n2_stop_v, vdnw_stop_v  n2 and VDNW (the pump's output) at the clock's last edge
*   m1_dev_v, m2_dev_v  each window's greatest voltage between any two terminals of
*                   M1, of M2 (gate-source, gate-drain, gate-body, drain-source, and
*                   source and drain to body), one value a window: start, txrx, rx,
*                   rxtx, enlow, enback, clkstop. enlow runs from 20 ns before EN's fall
*                   to 30 ns after g1's fall, clkstop from the PA's start to 30 ns after
*                   g1's fall: each covers its hold, the PA's last 18 dBm and M1's opening
*   sdb_fwd_v       each window's greatest forward bias of M1's and M2's source and
*                   drain to body
*   well_rev_v      each window's least reverse bias of a deep n-well to its p-well or
*                   to the substrate
*   p3_rx_v         greatest |V(P3)| in Rx with the PA at the Rx-mode limit (steady)
*   p3_rxtx_v       greatest |V(P3)| from TX rising until READY (R4: M2 shorts P3 first)
*   p3_rxtx_ratio   p3_rxtx_v / p3_rx_v: what the change adds on the LNA (1: nothing)
*   pa_off_v        greatest PA envelope (EMF peak) from 130 to 250 ns after each fall
*                   of READY: the bench's PA stops at the PA-off time
*   vdnw_hold_v     (benches/mode_post.py) the EN-low exit, then the clock stop: the
*                   least bias of the deep n-wells from READY's fall to g1 under half
*                   VDD, each of V(dnw1), V(dnw2) and the pump's output averaged over
*                   each period of 2.45 GHz (the RF's swing on the wells taken out)
* Figures of this deck (`signoff sim signoff/tektrs.toml mode --corner <each>
* --samples 0`, the five corners, schematic drv and pump, extracted core; design runs
* before the sign-off run): every row met. Hold (READY's fall to g1 under VDD/2) 121.3
* (tt), 121.7 (ss_cold), 121.8 (ss_hot), 121.4 (ff_hot), 121.4 ns (ff_cold) at the
* least, from the TX exit but at ss_cold and ss_hot, where TX's fall 2 ns before the
* edge misses it (161.3 ns) and the EN exit is the least; the clock stop: its last
* edge to g1 250, 369, 312, 187, 194 ns; the deep n-wells through the holds
* 3.371 V at the least (ss_cold); in the EN-low and clock-stop windows M1 1.920 V,
* M2 1.830 V (ff_hot), S/D-to-body 0.223 V (ff_hot), the wells' reverse bias 2.349 V
* (ss_cold); about 16 minutes a corner, 70-76 thousand time points.
* Needs the controller's gate netlist in tektrs_top (built by `make flow`).
*
* Inner nodes the bench probes (a change of a block must keep these names, or change
* them here):
*   the pump (tektrs_pump): xdut.xpump.run (the regulator's restart latch; the clock
*     stop waits for its rise), xdut.xpump.n2 (the stages' reservoir, printed at the
*     stop); and for the start from a discharged pump (.ic): xdut.xpump.n1, n2, f1a,
*     f1b, f2a, f2b, h1a, h1b, h2a, h2b, wb1, wb2
*   the top: xdut.vdnw, xdut.dnw_ok, xdut.g1, xdut.g2
*   the rf and its core: xdut.xrf.cp1, cp2, cp3, cvss, sub, bw1, bw2, dnw1, dnw2,
*     xdut.xrf.xcore.gm1, gm2

.include ../ip/tektrs_top.spice

.param f0 = 2.45e9
.param rsub_est = 200
.param wellcj = 0
* the datasheet's Rx-mode limit at P1 (available power), the R6 level
.param prx_dbm = -5
* the PA's EMF peaks: 18 dBm available, 5.024 V; the Rx level likewise
.param a18 = 5.024
.param arx = {2 * sqrt(100 * pow(10, (prx_dbm - 30) / 10))}
* the datasheet's PA-off time
.param t_paoff = 120n
* the sequence
.param t_en = 50n
.param t_txf = 2.198u
.param t_txr = 2.55u
.param t_enf = 2.998u
.param t_enr = 3.18u
.param t_cs = 3.55u
.param t_stop = 5.2u
* the same times as vectors of the control section
.csparam t_en = {t_en}
.csparam t_txf = {t_txf}
.csparam t_txr = {t_txr}
.csparam t_enf = {t_enf}
.csparam t_enr = {t_enr}
.csparam t_cs = {t_cs}
.csparam t_stop = {t_stop}

Vdd   vdd   0 {vdd}
Vddd  vddd  0 {vdd}
Vrst  rst_n 0 pwl(0 0 20n 0 21n {vdd})
Vtx   tx    0 pwl(0 {vdd} {t_txf} {vdd} {t_txf+1n} 0 {t_txr} 0 {t_txr+1n} {vdd})
Ven   en    0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd} {t_enf} {vdd} {t_enf+1n} 0 {t_enr} 0 {t_enr+1n} {vdd})
* trim code 3 (t2 t1 t0 = 0 1 1), the code that the trim procedure picks at every corner
Vt0   t0    0 {vdd}
Vt1   t1    0 {vdd}
Vt2   t2    0 0

* --- the clock and its stop ---------------------------------------------------------
* clkr: the 25 MHz clock; clk = clkr while stp is 0, held low once stp is 1.
* Latches of the bench (each node a 1 pF capacitor charged by a current, held by it
* once set; 1 GOhm gives the operating point a path): arb is set after t_cs while the
* regulator runs the stages (run high), arm once arb is set and the regulator idles
* (run low), so that a whole idle phase follows the arming; stp once armed, run high
* and the clock low (clkr under 0.3 VDD). Each sets in about 0.1 ns.
Vclkr clkr  0 pulse(0 {vdd} 0 200p 200p 19.8n 40n)
Bclk  clk   0 V = v(clkr) * max(0, 1 - v(stp))
Brun  runh  0 V = 0.5 * (1 + tanh((v(xdut.xpump.run) - 0.5 * {vdd}) / 0.02))
Bclo  clo   0 V = 0.5 * (1 + tanh((0.3 * {vdd} - v(clkr)) / 0.02))
Vcs   csa   0 pwl(0 0 {t_cs} 0 {t_cs+1n} 1)
Barb  0 arb I = 10m * v(csa) * v(runh) * max(0, 1 - v(arb))
Carb  arb   0 1p
Rarb  arb   0 1G
Barm  0 arm I = 10m * v(arb) * (1 - v(runh)) * max(0, 1 - v(arm))
Carm  arm   0 1p
Rarm  arm   0 1G
Bstp  0 stp I = 10m * v(arm) * v(runh) * v(clo) * max(0, 1 - v(stp))
Cstp  stp   0 1p
Rstp  stp   0 1G
* The PA's start before the stop: pq (latched) is set with arm, at the start of the
* idle phase that the stop ends, so that the PA drives 18 dBm through the whole idle
* phase before the stop. (Predicting the restart, from the length of the idle phase
* before or from n2 within 40 mV of its last restart level, started the PA only 10-14
* ns before the clock's last edge at ff_cold; design notes.)
Bpq   0 pq  I = 10m * v(arm) * max(0, 1 - v(pq))
Cpq   pq    0 1p
Rpq   pq    0 1G
* pqs: pq through 10 ns (0.63 at 10 ns): the PA's 18 dBm starts 10 ns after pq, once
* the step sensor (below) has taken hold
Rpqd  pq    pqd 10k
Cpqd  pqd   0   1p
Bpqs  pqs   0 V = 0.5 * (1 + tanh((v(pqd) - 0.63) / 0.01))

* --- the PA: EMF = (a18 env18 + arx envrx) sin(2 pi f0 t), 50 ohm -------------------
* rdy: READY as 0..1; osx: READY through 30 ns (0.81 at 50 ns after a rise, 0.90 at
* 70 ns). The PA-off timer ta: 1 mV/ns while READY is low, reset (1 ns) while it is
* high; son, the PA's leave to drive 18 dBm: 1 while READY is high and until ta passes
* the PA-off time (120 mV at 120 ns), then 0 (within 1 ns). The 18 dBm request: from 50
* to 70 ns after each rise of READY, or a window (q18w: TX's and EN's falls; pqs: the
* clock stop), each ended by son. The Rx-level request while TX is low (qrx), and on
* through the Rx-to-Tx change until 50 ns after READY: S21's settling is read at that
* one level, so that it shows the switch and not a change of level; the 18 dBm burst
* follows it. Each envelope through 1 ns (1 kOhm, 1 pF): 2.5 periods, and off (under
* 0.2%) 6 ns after its request ends.
* The PA heeds READY only from EN's rise (ren): before it the controller is in reset or
* idle and READY is low; the operating point may leave the logic at mid-rail for the
* first nanoseconds (at ss_cold it put READY at 0.875 V and dnw_ok at 0.82 V at t = 0,
* before the reset had acted, and the PA fired 50 ns later into wells at 0 V: a run of
* the sign-off read the wells' reverse bias at -0.07 V in the start window). The bench
* stops with a message if READY is high at EN's rise.
Vren  ren   0 pwl(0 0 {t_en} 0 {t_en+1n} 1)
Brdy  rdy   0 V = v(ren) * 0.5 * (1 + tanh((v(ready) - 0.5 * {vdd}) / 0.03))
Rosx  rdy   osx 30k
Cosx  osx   0   1p
Bs1   s1    0 V = v(rdy) * 0.5 * (1 + tanh((v(osx) - 0.81) / 0.01))
Bs2   s2    0 V = 0.5 * (1 + tanh((v(osx) - 0.90) / 0.01))
Bta   0 ta  I = 1u * (1 - v(rdy)) - 1m * v(rdy) * v(ta)
Cta   ta    0 1p
Rta   ta    0 1G
Bson  son   0 V = 0.5 * (1 - tanh((v(ta) - {t_paoff} * 1e6) / 0.5m))
Vq18  q18w  0 pwl(0 0 {t_txf-20n} 0 {t_txf-19n} 1 {t_txf+200n} 1 {t_txf+201n} 0
+ {t_enf-20n} 0 {t_enf-19n} 1 {t_enf+200n} 1 {t_enf+201n} 0)
Vqrx  qrx   0 pwl(0 0 {t_txr-30n} 0 {t_txr-29n} 1 {t_enf-100n} 1 {t_enf-99n} 0)
Bg18  g18   0 V = v(son) * (1 - (1 - v(q18w)) * (1 - v(pqs)) * (1 - v(s1) * (1 - v(s2))))
Bgrx  grx   0 V = v(qrx) * (1 - v(s1))
Re18  g18   e18 1k
Ce18  e18   0   1p
Rerx  grx   erx 1k
Cerx  erx   0   1p
* below 0.2% the envelope is taken as off, so the step widens between the windows
Benv  env   0 V = {a18} * max(v(e18) - 2m, 0) + {arx} * max(v(erx) - 2m, 0)
Bpa   emf   0 V = v(env) * sin(2 * pi * {f0} * time)
Rs    emf   p1 50
* The time step. The truncation error alone gives about 8 points a period of 2.45 GHz,
* too few to read a peak (up to 8% low). A sensor, a current at 3 f0 into 100 ohm and
* 1 pF while either PA envelope is on, holds the step near 23 points a period in the
* RF windows (a peak read within about 1%; a test deck of a sine into 50 ohm and 1 pF:
* 0.3% low), and is off between them, where the pump's edges set the step. It loads
* nothing. (Into 1 pF alone, its charge drifted at the coarse step it started from and
* it never took hold; 100 ohm keeps its node on the current.)
* s0: from 40 ns after each rise of READY until its 18 dBm burst ends. A burst timed
* from READY has no breakpoint, and the step that the pump's edges set (up to 2 ns)
* stepped over its 1 ns onset: the first 18 dBm burst after a start read M1 at 2.015 V
* at ff_hot, against 1.92 V in the other windows (design notes). The sensor takes
* hold 10 ns before such a burst; the windows of fixed time start on PWL breakpoints.
* The clock stop's burst has no breakpoint either: the sensor comes on with pq and
* stays on until the PA's leave (son) ends, and the burst starts 10 ns after pq. (With
* a burst that started at its trigger, M1's terminal pairs read 1.766 V at tt and
* 1.942 V at ff_hot in that window against 1.751 and 1.920 V in the others: the same
* overshoot; design notes.)
Bs0   s0    0 V = v(rdy) * 0.5 * (1 + tanh((v(osx) - 0.74) / 0.01)) * (1 - v(s2))
Bsen  0     sen I = 10m * min(1, max(0, 500 * (v(e18) + v(erx) - 2m)) + v(s0) + v(pq) * v(son)) * cos(2 * pi * 3 * {f0} * time)
Csen  sen   0   1p
Rsen  sen   0   100
* Device bypass: a device whose terminal voltages have not moved keeps its last
* evaluation (the controller's cells between clock edges). A design run of the first
* microsecond at tt: 20% faster, V(P2)'s peak in the first 18 dBm window within 0.03%.
.option bypass=1
Rl2   p2    0  50
Rl3   p3    0  50

Xdut p1 p2 p3 tx en clk rst_n t0 t1 t2 ready vdd vddd 0 tektrs_top rsub={rsub_est} wellcj={wellcj}

.ic v(xdut.vdnw)=0 v(xdut.xrf.dnw1)=0 v(xdut.xrf.dnw2)=0
+ v(xdut.xpump.n1)=0 v(xdut.xpump.n2)=0
+ v(xdut.xpump.f1a)=0 v(xdut.xpump.f1b)=0 v(xdut.xpump.f2a)=0 v(xdut.xpump.f2b)=0
+ v(xdut.xpump.h1a)=0 v(xdut.xpump.h1b)=0 v(xdut.xpump.h2a)=0 v(xdut.xpump.h2b)=0
+ v(xdut.xpump.wb1)=0 v(xdut.xpump.wb2)=0
+ v(arb)=0 v(arm)=0 v(stp)=0 v(pq)=0 v(pqd)=0 v(ta)=0

.save v(vdd) v(en) v(tx) v(clk) v(ready) v(xdut.dnw_ok) v(env) v(emf) v(p2) v(p3) v(xdut.vdnw) v(xdut.g1) v(xdut.g2)
.save v(xdut.xrf.cp1) v(xdut.xrf.cp2) v(xdut.xrf.cp3) v(xdut.xrf.cvss) v(xdut.xrf.sub)
.save v(xdut.xrf.xcore.gm1) v(xdut.xrf.xcore.gm2)
.save v(xdut.xrf.bw1) v(xdut.xrf.bw2) v(xdut.xrf.dnw1) v(xdut.xrf.dnw2)
.save v(xdut.xpump.n2) v(e18) v(pq) v(stp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
tran 5p $&t_stop 0 2n
let vh = 0.5 * v(vdd)[0]
meas tran rdy_en find v(ready) at=$&t_en >> meas.log
if rdy_en > vh
  echo "mode: READY at $&rdy_en V at EN's rise: the reset did not hold it low" >> meas.log
  quit 1
end
meas tran tr1p when v(ready)=vh rise=1 td=$&t_en >> meas.log
let d1 = t_txf - 100n
let d2 = t_txr
let d3 = t_enf - 100n
let d4 = t_enr
let d5 = t_cs
meas tran tf1p when v(ready)=vh fall=1 td=$&d1 >> meas.log
meas tran tr2p when v(ready)=vh rise=1 td=$&d2 >> meas.log
meas tran tf2p when v(ready)=vh fall=1 td=$&d3 >> meas.log
meas tran tr3p when v(ready)=vh rise=1 td=$&d4 >> meas.log
meas tran tf3p when v(ready)=vh fall=1 td=$&d5 >> meas.log
meas tran tg1t when v(xdut.g1)=vh fall=1 td=$&tf1p >> meas.log
meas tran tg1e when v(xdut.g1)=vh fall=1 td=$&tf2p >> meas.log
meas tran tg1c when v(xdut.g1)=vh fall=1 td=$&tf3p >> meas.log
meas tran tclk when v(clk)=vh fall=last >> meas.log
meas tran tokc when v(xdut.dnw_ok)=vh fall=1 td=$&d5 >> meas.log
meas tran tpaq when v(pq)=0.5 rise=1 >> meas.log
* the sequence holds only if each READY edge falls where the next change expects it
if tr1p > t_txf - 100n
  echo "mode: READY rose at $&tr1p s, within 100 ns of TX's fall" >> meas.log
  quit 1
end
if tr2p > t_enf - 100n
  echo "mode: READY rose at $&tr2p s after TX's rise, within 100 ns of EN's fall" >> meas.log
  quit 1
end
if tr3p > t_cs - 100n
  echo "mode: READY rose at $&tr3p s after EN's rise, within 100 ns of the clock stop's arming" >> meas.log
  quit 1
end
if tg1e > t_enr
  echo "mode: g1 fell at $&tg1e s, after EN's rise: the EN-low exit was not seen whole" >> meas.log
  quit 1
end
if tclk < t_cs
  echo "mode: the clock's last edge at $&tclk s, before the stop was armed" >> meas.log
  quit 1
end
let tpa18 = tpaq + 10n
if tpa18 > tclk - 20n
  echo "mode: the PA's 18 dBm before the clock stop began at $&tpa18 s, within 20 ns of the clock's last edge" >> meas.log
  quit 1
end
let t_en_ready_ns = (tr1p - t_en) * 1e9
let t_tx_ready_ns = (tr2p - t_txr) * 1e9
let t_ready_fall_ns = (tf1p - t_txf) * 1e9
let t_en_off_ns = (tg1e - t_enf) * 1e9
echo "t_en_ready_ns = $&t_en_ready_ns"
echo "t_tx_ready_ns = $&t_tx_ready_ns"
echo "t_ready_fall_ns = $&t_ready_fall_ns"
echo "t_en_off_ns = $&t_en_off_ns"
* each exit's hold: READY's fall to g1 under half VDD; the least of the three
let hold_t = (tg1t - tf1p) * 1e9
let hold_e = (tg1e - tf2p) * 1e9
let hold_c = (tg1c - tf3p) * 1e9
echo "t_hold_ns = $&hold_t"
echo "t_hold_ns = $&hold_e"
echo "t_hold_ns = $&hold_c"
let hmin = (hold_t + hold_e - abs(hold_t - hold_e)) / 2
let hmin = (hmin + hold_c - abs(hmin - hold_c)) / 2
echo "t_hold_min_ns = $&hmin"
* the clock stop: its last edge to dnw_ok's fall and to g1 under half VDD (R3)
let clk_m1 = (tg1c - tclk) * 1e9
let clk_ok = (tokc - tclk) * 1e9
let ok_m1 = (tg1c - tokc) * 1e9
echo "t_clk_m1off_ns = $&clk_m1"
echo "t_clk_ok_ns = $&clk_ok"
echo "t_ok_m1off_ns = $&ok_m1"
meas tran n2s find v(xdut.xpump.n2) at=$&tclk >> meas.log
meas tran vds find v(xdut.vdnw) at=$&tclk >> meas.log
echo "n2_stop_v = $&n2s"
echo "vdnw_stop_v = $&vds"
* for the post script: TX's rise and READY's (S21's settling); each hold's bounds
echo "tx_rise $&t_txr" > mode_times.txt
echo "ready_rise $&tr2p" >> mode_times.txt
echo "en_ready_fall $&tf2p" >> mode_times.txt
echo "en_g1_fall $&tg1e" >> mode_times.txt
echo "cs_ready_fall $&tf3p" >> mode_times.txt
echo "cs_g1_fall $&tg1c" >> mode_times.txt
wrdata mode_rxtx.txt v(emf) v(p2) v(xdut.xrf.dnw1) v(xdut.xrf.dnw2) v(xdut.vdnw)

* --- device voltages, the greatest of each switch's terminal pairs, a window --------
* max(a, b) = (a + b + |a - b|) / 2, element by element
let g1n = v(xdut.xrf.xcore.gm1)
let b1n = v(xdut.xrf.bw1)
let m1a = v(xdut.xrf.cp1)
let m1b = v(xdut.xrf.cp2)
let g2n = v(xdut.xrf.xcore.gm2)
let b2n = v(xdut.xrf.bw2)
let m2a = v(xdut.xrf.cp3)
let m2s = v(xdut.xrf.cvss)
let u1 = abs(g1n - m1a)
let u2 = abs(g1n - m1b)
let u3 = abs(g1n - b1n)
let u4 = abs(m1a - m1b)
let u5 = abs(m1a - b1n)
let u6 = abs(m1b - b1n)
let x12 = (u1 + u2 + abs(u1 - u2)) / 2
let x34 = (u3 + u4 + abs(u3 - u4)) / 2
let x56 = (u5 + u6 + abs(u5 - u6)) / 2
let x14 = (x12 + x34 + abs(x12 - x34)) / 2
let m1dev = (x14 + x56 + abs(x14 - x56)) / 2
let u1 = abs(g2n - m2a)
let u2 = abs(g2n - m2s)
let u3 = abs(g2n - b2n)
let u4 = abs(m2a - m2s)
let u5 = abs(m2a - b2n)
let u6 = abs(m2s - b2n)
let x12 = (u1 + u2 + abs(u1 - u2)) / 2
let x34 = (u3 + u4 + abs(u3 - u4)) / 2
let x56 = (u5 + u6 + abs(u5 - u6)) / 2
let x14 = (x12 + x34 + abs(x12 - x34)) / 2
let m2dev = (x14 + x56 + abs(x14 - x56)) / 2
* --- junctions: S/D to body forward bias, well junctions' least reverse bias ------
let j1 = b1n - m1a
let j2 = b1n - m1b
let j3 = b2n - m2a
let j4 = b2n - m2s
let x12 = (j1 + j2 + abs(j1 - j2)) / 2
let x34 = (j3 + j4 + abs(j3 - j4)) / 2
let jsd = (x12 + x34 + abs(x12 - x34)) / 2
let r1 = v(xdut.xrf.dnw1) - b1n
let r2 = v(xdut.xrf.dnw2) - b2n
let r3 = v(xdut.xrf.dnw1) - v(xdut.xrf.sub)
let r4 = v(xdut.xrf.dnw2) - v(xdut.xrf.sub)
let x12 = (r1 + r2 - abs(r1 - r2)) / 2
let x34 = (r3 + r4 - abs(r3 - r4)) / 2
let jrev = (x12 + x34 - abs(x12 - x34)) / 2
* the windows: start, txrx, rx, rxtx, enlow, enback, clkstop
let wa = vector(7)
let wb = vector(7)
let wa[0] = tr1p - 20n
let wb[0] = tr1p + 100n
let wa[1] = t_txf - 20n
let wb[1] = t_txr - 30n
let wa[2] = t_txr - 30n
let wb[2] = t_txr
let wa[3] = t_txr
let wb[3] = tr2p + 100n
let wa[4] = t_enf - 20n
let wb[4] = tg1e + 30n
let wa[5] = tr3p - 20n
let wb[5] = tr3p + 100n
let wa[6] = tpaq
let wb[6] = tg1c + 30n
let k = 0
while k < 7
  let a = wa[k]
  let b = wb[k]
  meas tran m1w max m1dev from=$&a to=$&b >> meas.log
  meas tran m2w max m2dev from=$&a to=$&b >> meas.log
  meas tran sdw max jsd from=$&a to=$&b >> meas.log
  meas tran rvw min jrev from=$&a to=$&b >> meas.log
  echo "m1_dev_v = $&m1w"
  echo "m2_dev_v = $&m2w"
  echo "sdb_fwd_v = $&sdw"
  echo "well_rev_v = $&rvw"
  let k = k + 1
end

* --- P3: steady Rx at the Rx-mode limit, and the change to Tx (R4) ------------------
let p3a = abs(v(p3))
let a = t_txr - 20n
let b = t_txr
meas tran p3rx max p3a from=$&a to=$&b >> meas.log
meas tran p3rt max p3a from=$&b to=$&tr2p >> meas.log
let p3ratio = p3rt / p3rx
echo "p3_rx_v = $&p3rx"
echo "p3_rxtx_v = $&p3rt"
echo "p3_rxtx_ratio = $&p3ratio"

* --- the PA stops at the PA-off time: its envelope from 130 to 250 ns after each fall
* of READY ---------------------------------------------------------------------------
let fa = vector(3)
let fa[0] = tf1p
let fa[1] = tf2p
let fa[2] = tf3p
let k = 0
while k < 3
  let a = fa[k] + 130n
  let b = fa[k] + 250n
  meas tran pao max v(env) from=$&a to=$&b >> meas.log
  echo "pa_off_v = $&pao"
  let k = k + 1
end
let points_n = length(time)
echo "points_n = $&points_n"
.endc
.end
