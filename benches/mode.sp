tektrs mode: mode changes of the whole top from EN, with a PA that obeys READY
* The whole top (controller, drivers, pump, rf with the core) from a discharged pump,
* rst_n low for the first 20 ns, trim code 3, P2 and P3 in 50 ohm, P1 driven by a PA
* of 50 ohm source resistance (the plan's review, R3, R4, R6; the second review,
* case 1). The PA drives 18 dBm of available power (EMF 5.02 V peak) only while READY
* is high, and stops within the PA-off time after READY falls: its envelope follows
* READY through 1 ns (under 0.2% in 6 ns). While TX is low it may also drive at the
* datasheet's Rx-mode limit (prx_dbm).
*
* The sequence (TX is high from the start, so that EN rising is Tx's start-up):
*   50 ns    EN rises; the pump starts from 0 V; READY rises (R3: M1 waits for dnw_ok;
*            about 1.1 us at ss_cold, where the pump is slowest)
*   1.4 us   TX falls: Tx to Rx with the PA live (case 1); both switches are off 240 ns
*            later at the most (the controller's exit)
*   1.72 us  the PA at the Rx-mode limit, through
*   1.75 us  TX rises: Rx to Tx with the PA live at that level (R4, R6), until 50 ns
*            after READY
*   2.2 us   EN falls while TX is high (R3); EN rises again at 2.4 us
*   2.8 us   the clock stops while TX is high (R3) and stays stopped. VDNW then falls
*            by its load alone, in microseconds; the bench loads it with 68 kOhm more
*            (a leaky well, 50 uA at 3.4 V) so that dnw_ok falls within tens of ns.
*            The rest of the circuit is as built.
* The 18 dBm PA is on only around each change (the wells' start needs no RF): from 50
* to 70 ns after each rise of READY, from 20 ns before TX's fall and EN's fall until
* READY falls, and from 20 ns before the clock stops until READY falls.
* The time step: the truncation error's, at most 2 ns, and about 23 points a period in
* the RF windows (the sensor below).
*
* Prints (ns from the edge that starts the change; V the greatest over the window):
*   t_en_ready_ns   EN rising to READY rising, from a discharged pump
*   t_tx_ready_ns   TX rising (Rx to Tx) to READY rising
*   t_tx_s21_ns     TX rising to S21 settled, at the Rx-level PA (benches/mode_post.py)
*   t_ready_fall_ns TX falling to READY falling
*   t_en_off_ns     EN falling to M1's gate drive (g1) under half VDD
*   t_cs_off_ns     the clock stop to M1's gate drive under half VDD
*   t_ok_m1off_ns   dnw_ok falling to M1's gate drive under half VDD (R3's interlock),
*                   with EN low, then with the clock stopped
*   m1_dev_v, m2_dev_v  each window's greatest voltage between any two terminals of
*                   M1, of M2 (gate-source, gate-drain, gate-body, drain-source, and
*                   source and drain to body), one value a window: start, txrx, rx,
*                   rxtx, enlow, enback, clkstop
*   sdb_fwd_v       each window's greatest forward bias of M1's and M2's source and
*                   drain to body
*   well_rev_v      each window's least reverse bias of a deep n-well to its p-well or
*                   to the substrate
*   p3_rx_v         greatest |V(P3)| in Rx with the PA at the Rx-mode limit (steady)
*   p3_rxtx_v       greatest |V(P3)| from TX rising until READY (R4: M2 shorts P3 first)
*   p3_rxtx_ratio   p3_rxtx_v / p3_rx_v: what the change adds on the LNA (1: nothing)
*   pa_ready_low_v  greatest PA envelope (EMF peak) from 20 ns after READY falls, each
*                   fall of READY: the bench's PA obeys READY
* Needs the controller's gate netlist in tektrs_top (built by `make flow`).

.include ../ip/tektrs_top.spice

.param f0 = 2.45e9
.param rsub_est = 200
.param wellcj = 0
* the datasheet's Rx-mode limit at P1 (available power), the R6 level
.param prx_dbm = -5
* the PA's EMF peaks: 18 dBm available, 5.024 V; the Rx level likewise
.param a18 = 5.024
.param arx = {2 * sqrt(100 * pow(10, (prx_dbm - 30) / 10))}
* the sequence
.param t_en = 50n
.param t_txf = 1.4u
.param t_txr = 1.75u
.param t_enf = 2.2u
.param t_enr = 2.4u
.param t_cs = 2.8u
.param t_stop = 3.05u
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
* the 25 MHz clock, stopped (held low) from t_cs
Vclkr clkr  0 pulse(0 {vdd} 0 200p 200p 19.8n 40n)
Vcken cken  0 pwl(0 1 {t_cs} 1 {t_cs+0.2n} 0)
Bclk  clk   0 V = v(clkr) * v(cken)
* trim code 3 (t2 t1 t0 = 0 1 1), the code that the trim procedure picks at every corner
Vt0   t0    0 {vdd}
Vt1   t1    0 {vdd}
Vt2   t2    0 0

* --- the PA: EMF = (a18 env18 + arx envrx) sin(2 pi f0 t), 50 ohm -------------------
* rdy: READY as 0..1; osx: READY through 30 ns (0.81 at 50 ns after a rise, 0.90 at
* 70 ns). The 18 dBm request: from 50 to 70 ns after each rise of READY, or a window
* (q18w). The Rx-level request while TX is low (qrx), and on through the Rx-to-Tx change
* until 50 ns after READY: S21's settling is read at that one level, so that it shows
* the switch and not a change of level; the 18 dBm burst follows it. Each envelope
* through 1 ns (1 kOhm, 1 pF): 2.5 periods, and off (under 0.2%) 6 ns after its
* request ends.
Brdy  rdy   0 V = 0.5 * (1 + tanh((v(ready) - 0.5 * {vdd}) / 0.03))
Rosx  rdy   osx 30k
Cosx  osx   0   1p
Bs1   s1    0 V = v(rdy) * 0.5 * (1 + tanh((v(osx) - 0.81) / 0.01))
Bs2   s2    0 V = 0.5 * (1 + tanh((v(osx) - 0.90) / 0.01))
Vq18  q18w  0 pwl(0 0 {t_txf-20n} 0 {t_txf-19n} 1 {t_txf+40n} 1 {t_txf+41n} 0
+ {t_enf-20n} 0 {t_enf-19n} 1 {t_enf+40n} 1 {t_enf+41n} 0
+ {t_cs-20n} 0 {t_cs-19n} 1)
Vqrx  qrx   0 pwl(0 0 {t_txr-30n} 0 {t_txr-29n} 1 {t_enf-100n} 1 {t_enf-99n} 0)
Bg18  g18   0 V = v(rdy) * (1 - (1 - v(q18w)) * (1 - v(s1) * (1 - v(s2))))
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
Bs0   s0    0 V = v(rdy) * 0.5 * (1 + tanh((v(osx) - 0.74) / 0.01)) * (1 - v(s2))
Bsen  0     sen I = 10m * min(1, max(0, 500 * (v(e18) + v(erx) - 2m)) + v(s0)) * cos(2 * pi * 3 * {f0} * time)
Csen  sen   0   1p
Rsen  sen   0   100
* Device bypass: a device whose terminal voltages have not moved keeps its last
* evaluation (the controller's cells between clock edges). A design run of the first
* microsecond at tt: 20% faster, V(P2)'s peak in the first 18 dBm window within 0.03%.
.option bypass=1
Rl2   p2    0  50
Rl3   p3    0  50

Xdut p1 p2 p3 tx en clk rst_n t0 t1 t2 ready vdd vddd 0 tektrs_top rsub={rsub_est} wellcj={wellcj}
* the leaky well of the clock-stop case: 68 kOhm from VDNW once the clock has stopped
Vlk   lk    0 pwl(0 0 {t_cs} 0 {t_cs+1n} {vdd})
Sleak xdut.vdnw 0 lk 0 swleak
.model swleak sw vt={0.5*vdd} vh=0.1 ron=68k roff=1e12

.ic v(xdut.vdnw)=0 v(xdut.xrf.dnw1)=0 v(xdut.xrf.dnw2)=0
+ v(xdut.xpump.n1)=0 v(xdut.xpump.n2)=0
+ v(xdut.xpump.f1a)=0 v(xdut.xpump.f1b)=0 v(xdut.xpump.f2a)=0 v(xdut.xpump.f2b)=0
+ v(xdut.xpump.h1a)=0 v(xdut.xpump.h1b)=0 v(xdut.xpump.h2a)=0 v(xdut.xpump.h2b)=0
+ v(xdut.xpump.wb1)=0 v(xdut.xpump.wb2)=0

.save v(vdd) v(en) v(tx) v(ready) v(xdut.dnw_ok) v(env) v(emf) v(p2) v(p3) v(xdut.vdnw) v(xdut.g1) v(xdut.g2)
.save v(xdut.xrf.cp1) v(xdut.xrf.cp2) v(xdut.xrf.cp3) v(xdut.xrf.cvss) v(xdut.xrf.sub)
.save v(xdut.xrf.xcore.gm1) v(xdut.xrf.xcore.gm2)
.save v(xdut.xrf.bw1) v(xdut.xrf.bw2) v(xdut.xrf.dnw1) v(xdut.xrf.dnw2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
tran 5p $&t_stop 0 2n
let vh = 0.5 * v(vdd)[0]
meas tran tr1p when v(ready)=vh rise=1 >> meas.log
let d1 = t_txf - 100n
let d2 = t_txr
let d3 = t_enf - 100n
let d4 = t_enr
let d5 = t_cs
let d6 = t_enf
meas tran tf1p when v(ready)=vh fall=1 td=$&d1 >> meas.log
meas tran tr2p when v(ready)=vh rise=1 td=$&d2 >> meas.log
meas tran tf2p when v(ready)=vh fall=1 td=$&d3 >> meas.log
meas tran tr3p when v(ready)=vh rise=1 td=$&d4 >> meas.log
meas tran tf3p when v(ready)=vh fall=1 td=$&d5 >> meas.log
meas tran tg1e when v(xdut.g1)=vh fall=1 td=$&d6 >> meas.log
meas tran tg1c when v(xdut.g1)=vh fall=1 td=$&d5 >> meas.log
meas tran toke when v(xdut.dnw_ok)=vh fall=1 td=$&d6 >> meas.log
meas tran tokc when v(xdut.dnw_ok)=vh fall=1 td=$&d5 >> meas.log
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
  echo "mode: READY rose at $&tr3p s after EN's rise, within 100 ns of the clock stop" >> meas.log
  quit 1
end
let t_en_ready_ns = (tr1p - t_en) * 1e9
let t_tx_ready_ns = (tr2p - t_txr) * 1e9
let t_ready_fall_ns = (tf1p - t_txf) * 1e9
let t_en_off_ns = (tg1e - t_enf) * 1e9
let t_cs_off_ns = (tg1c - t_cs) * 1e9
echo "t_en_ready_ns = $&t_en_ready_ns"
echo "t_tx_ready_ns = $&t_tx_ready_ns"
echo "t_ready_fall_ns = $&t_ready_fall_ns"
echo "t_en_off_ns = $&t_en_off_ns"
echo "t_cs_off_ns = $&t_cs_off_ns"
* R3's interlock: dnw_ok's fall to M1's gate drive under half VDD, with EN low and with
* the clock stopped
let ok_off_e = (tg1e - toke) * 1e9
let ok_off_c = (tg1c - tokc) * 1e9
echo "t_ok_m1off_ns = $&ok_off_e"
echo "t_ok_m1off_ns = $&ok_off_c"
* for the post script (S21's settling): TX's rise and READY's
echo "tx_rise $&t_txr" > mode_times.txt
echo "ready_rise $&tr2p" >> mode_times.txt
wrdata mode_rxtx.txt v(emf) v(p2)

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
let wb[4] = t_enr
let wa[5] = tr3p - 20n
let wb[5] = tr3p + 100n
let wa[6] = t_cs - 20n
let wb[6] = tf3p + 30n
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

* --- the PA obeys READY: its envelope from 20 ns after each fall of READY ----------
let fa = vector(3)
let fa[0] = tf1p
let fa[1] = tf2p
let fa[2] = tf3p
let k = 0
while k < 3
  let a = fa[k] + 20n
  let b = fa[k] + 100n
  meas tran pao max v(env) from=$&a to=$&b >> meas.log
  echo "pa_ready_low_v = $&pao"
  let k = k + 1
end
let points_n = length(time)
echo "points_n = $&points_n"
.endc
.end
