* Stand-in cells for the rx_trim bench's test: ideal parts with the ports of the real
* blocks, in place of signoff's $SIGNOFF_NETLIST. Answers known by hand: the
* quarter-wave pi of X = 50 ohm at 2.45 GHz needs C3 = 1.2992 pF, which code 3 gives
* (0.9992 pF fixed + 0.1 pF + 0.2 pF), so the trim picks code 3. The units are 0.1 pF:
* with 0.05 pF units the 0.5 ohm of the stand-in L1 moved the best C3 between codes 2
* and 3. That 0.5 ohm carries sqrt(2) times the load current: Rx loss about
* 10 log10(1 + 0.5/25) = 0.086 dB.

.subckt tektrs_trim a t0 t1 t2 sub vss
c3  a  vss 0.9992p              ; fixed part: 1.2992 pF less code 3's 0.3 pF
cu0 a  n0  0.1p                 ; bit 0: one unit
cu1 a  n1  0.2p                 ; bit 1: two units
cu2 a  n2  0.4p                 ; bit 2: four units
* Each bit's switch: a conductance of 100 S (on) or 1 pS (off) set by its pin, as a
* behavioural source (ngspice's S switch stays at its off state in an .sp analysis).
b0  n0 vss i = v(n0, vss) * (v(t0, vss) > 0.9 ? 100 : 1e-12)
b1  n1 vss i = v(n1, vss) * (v(t1, vss) > 0.9 ? 100 : 1e-12)
b2  n2 vss i = v(n2, vss) * (v(t2, vss) > 0.9 ? 100 : 1e-12)
csub a sub 1f                   ; a trace of coupling to the substrate node
.ends tektrs_trim

.subckt tektrs_core p1 p2 p3 g1 g2 vdnw t0 t1 t2 bw1 dnw1 bw2 dnw2 sub vss
c1   p1 p2 1f                   ; M1 off: a trace of coupling from p1 to p2
rb1  bw1  vss  10k
rb2  bw2  vss  10k
rd1  dnw1 vdnw 10k
rd2  dnw2 vdnw 10k
rg1  g1   vss  1meg
rg2  g2   vss  1meg
xtrim p3 t0 t1 t2 sub vss tektrs_trim
.ends tektrs_core

.subckt tektrs_drv tx1 tx2 g1 g2 vdd vss
r1 tx1 g1 1k                    ; g1 follows tx1
r2 tx2 g2 1k                    ; g2 follows tx2
.ends tektrs_drv
