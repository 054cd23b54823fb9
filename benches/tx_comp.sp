tektrs tx_comp: Tx gain compression at 18 dBm output, transient of the whole top
* The whole top with the pump running (25 MHz clock, EN high, TX high). The deep
* n-wells and the pump output start at 3.3 V, the floor of the bias row, by .ic
* (design review R12: the pump's own start-up is the pump bench's; settling it here
* at the RF time step would cost about 400k time points a corner).
* A 50 ohm source of EMF aemf drives P1; P2 and P3 are loaded by 50 ohm.
* Two runs of 150 ns: a small level (aemf = 0.1 V), then a large one whose EMF is
* the small-signal gain's value for 18 dBm at P2 raised by 0.5 dB, the row's limit:
* if the switch compresses by less, P2 gets more than 18 dBm and the compression
* read is that of a higher power, so the row is judged no easier than stated.
* Time step at most 4 ps, about 100 points a period.
* comp_db, pout_dbm and the gains come from the fundamental over the whole periods
* from 60 ns on (the post script). The device voltages (design review R5, the
* architecture's device-voltage budget) are the greatest over the same window.

.include ../ip/tektrs_top.spice

.param f0 = 2.45e9
.param aemf = 0.1
.param rsub_est = 200

Vdd   vdd   0 {vdd}
Vddd  vddd  0 {vdd}
Vtx   tx    0 {vdd}
Ven   en    0 {vdd}
Vrst  rst_n 0 {vdd}
Vclk  clk   0 pulse(0 {vdd} 0 200p 200p 19.8n 40n)
* trim code 4 (t2 t1 t0 = 1 0 0), the middle of the range; in Tx P3 is shorted by M2
Vt0   t0    0 0
Vt1   t1    0 0
Vt2   t2    0 {vdd}

Vs    emf   0 dc 0 sin(0 {aemf} {f0})
Rs    emf   p1 50
Rl2   p2    0  50
Rl3   p3    0  50

Xdut p1 p2 p3 tx en clk rst_n t0 t1 t2 ready vdd vddd 0 tektrs_top rsub={rsub_est}

.ic v(xdut.vdnw)=3.3 v(xdut.xrf.dnw1)=3.3 v(xdut.xrf.dnw2)=3.3

* only the nodes that the figures use
.save v(emf) v(p1) v(p2) v(p3) v(xdut.xrf.xcore.xsw1.g) v(xdut.xrf.xcore.xsw2.g)
.save v(xdut.xrf.bw1) v(xdut.xrf.bw2) v(xdut.xrf.dnw1) v(xdut.xrf.dnw2) v(xdut.xrf.sub)
.save v(xdut.vdnw) v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.f1a) v(xdut.xpump.f1b)
.save v(xdut.xpump.f2a) v(xdut.xpump.f2b) v(xdut.xpump.h1a) v(xdut.xpump.h1b)
.save v(xdut.xpump.h2a) v(xdut.xpump.h2b)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* --- small level ---------------------------------------------------------------
tran 4p 150n 0 4p
wrdata tx_comp_small.txt v(emf) v(p2)
meas tran vpp_small pp v(p2) from=60n to=150n
let points_small = length(time)

* --- large level: 18 dBm at P2 (2.512 V peak into 50 ohm) at the small gain, +0.5 dB
let aemf_large = 0.1 * 2.512 / (vpp_small / 2) * 1.0593
alterparam aemf = $&aemf_large
reset
tran 4p 150n 0 4p
wrdata tx_comp_large.txt v(emf) v(p2)
let points_large = length(time)

* --- device voltages over the window, large level --------------------------------
* M1: a = p1, b = p2, gate xsw1.g, body bw1; M2: a = p3, source = vss, gate xsw2.g, body bw2
let g1n = v(xdut.xrf.xcore.xsw1.g)
let b1n = v(xdut.xrf.bw1)
let g2n = v(xdut.xrf.xcore.xsw2.g)
let b2n = v(xdut.xrf.bw2)
let m1gs = abs(g1n - v(p2))
let m1gd = abs(g1n - v(p1))
let m1gb = abs(g1n - b1n)
let m1ds = abs(v(p1) - v(p2))
let m1db = abs(v(p1) - b1n)
let m1sb = abs(v(p2) - b1n)
let m2gs = abs(g2n)
let m2gd = abs(g2n - v(p3))
let m2gb = abs(g2n - b2n)
let m2ds = abs(v(p3))
let m2db = abs(v(p3) - b2n)
let m2sb = abs(b2n)
meas tran m1_vgs_v max m1gs from=60n to=150n
meas tran m1_vgd_v max m1gd from=60n to=150n
meas tran m1_vgb_v max m1gb from=60n to=150n
meas tran m1ds_max max m1ds from=60n to=150n
meas tran m1db_max max m1db from=60n to=150n
meas tran m1sb_max max m1sb from=60n to=150n
meas tran m2_vgs_v max m2gs from=60n to=150n
meas tran m2_vgd_v max m2gd from=60n to=150n
meas tran m2_vgb_v max m2gb from=60n to=150n
meas tran m2ds_max max m2ds from=60n to=150n
meas tran m2db_max max m2db from=60n to=150n
meas tran m2sb_max max m2sb from=60n to=150n
* the other terminal pairs of both switches under one name
echo "mos_other_v = $&m1ds_max"
echo "mos_other_v = $&m1db_max"
echo "mos_other_v = $&m1sb_max"
echo "mos_other_v = $&m2ds_max"
echo "mos_other_v = $&m2db_max"
echo "mos_other_v = $&m2sb_max"
* junctions over the window: the greatest forward bias of source and drain to body
* (the architecture, Budgets: <= 0.4 V), and the least reverse bias of the deep n-wells
* to their p-wells and to the substrate (Budgets: the p-well >= 1 V below the DNW)
let d1n = v(xdut.xrf.dnw1)
let d2n = v(xdut.xrf.dnw2)
let sbn = v(xdut.xrf.sub)
let j1a = b1n - v(p1)
let j1b = b1n - v(p2)
let j2a = b2n - v(p3)
let j2b = b2n
let jw1 = d1n - b1n
let jw2 = d2n - b2n
let js1 = d1n - sbn
let js2 = d2n - sbn
meas tran j1a_max max j1a from=60n to=150n
meas tran j1b_max max j1b from=60n to=150n
meas tran j2a_max max j2a from=60n to=150n
meas tran j2b_max max j2b from=60n to=150n
meas tran jw1_min min jw1 from=60n to=150n
meas tran jw2_min min jw2 from=60n to=150n
meas tran js1_min min js1 from=60n to=150n
meas tran js2_min min js2 from=60n to=150n
* one name for each kind of junction, printed once for each junction
echo "sdb_fwd_v = $&j1a_max"
echo "sdb_fwd_v = $&j1b_max"
echo "sdb_fwd_v = $&j2a_max"
echo "sdb_fwd_v = $&j2b_max"
echo "well_rev_v = $&jw1_min"
echo "well_rev_v = $&jw2_min"
echo "well_rev_v = $&js1_min"
echo "well_rev_v = $&js2_min"
* the pump's greatest node voltage over the whole run (5 V devices): the output, the
* stage outputs, the flying nodes and the gate doublers
let pump_vmax = vecmax(v(xdut.vdnw))
foreach nd n1 n2 f1a f1b f2a f2b h1a h1b h2a h2b
  let pn = vecmax(v(xdut.xpump.$nd))
  if pn > pump_vmax
    let pump_vmax = pn
  end
end
echo "pump_vmax_v = $&pump_vmax"
* the p-wells' mean over the window, printed beside the figures that it shifts: their
* only DC path is Rb to vss and no junction conducts, so a mean much away from 0 V is
* a numerical error (the kit's well diodes once gave up to 0.6 V; design notes)
meas tran bw1_mean avg b1n from=60n to=150n
meas tran bw2_mean avg b2n from=60n to=150n
echo "m1_body_mean_v = $&bw1_mean"
echo "m2_body_mean_v = $&bw2_mean"
echo "points_n = $&points_large"
.endc
.end
