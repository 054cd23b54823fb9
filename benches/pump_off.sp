tektrs pump_off: the off mode and a restart from it, the pump alone
* The pump's start as in pump_mc (EN rising at 20 ns, 25 MHz clock, every pump node and
* both stand-in deep n-wells at 0 V by .ic), regulation to 2.5 us, then EN low for 4 us
* (the off mode), then EN high again at 6.5 us and regulation to 9 us. The clock runs
* throughout: the pump gates it at its input. The pump alone with the stand-in wells of
* pump_mc (each switch's Rdnw into the well's capacitance).
* Prints (the review of the signed-off design, S6):
*   idd_off_ua    mean current from vdd from 1 us to 4 us after EN falls (the off mode,
*                 from the transient; the clock running at the pins): the pump's alone.
*                 The gate drivers, on the same VDD in the product, are not in this
*                 bench; with their leakage VDD passes 1 uA at ff_hot (failing; in the
*                 pending list)
*   ok_off_v      greatest |dnw_ok| from 50 ns after EN falls to EN rising again
*   hold_off_v    greatest |dnw_hold| from 400 ns after EN falls to EN rising again
*   off_fwd_v     greatest forward bias of the listed pump junctions (ja to jb below,
*                 the pump bench's list) over the off mode (from EN falling to EN rising
*                 again): the p+ nodes of the transfer PMOS, the start-up diodes and the
*                 gate doublers to wb1 and wb2, vdnw and vg to the linear stage's n-well
*                 on n2, and stage 2's isolated p-well (on n1) to its deep n-well (wb2);
*                 negative where every listed junction stays reverse-biased. Not in the
*                 list: the rectifiers' bootstrapped gates ga1, gb1, ga2, gb2
*   t_ok2_us      EN rising again to dnw_ok rising (the restart)
*   vdnw_ok_v     the least of VDNW at dnw_ok's rise, at the start and at the restart
*                 after 4 us of off mode: dnw_ok rises only once the wells are biased
*                 (R3), the off mode's comparator state cleared. After a shorter off
*                 mode the idle bandgap has not settled and dnw_ok can rise with VDNW
*                 under 3.3 V (failing; in the pending list)
*   vdnw_v        least of dnw1 and dnw2 from 2 us after the restart to the end (the
*                 bias row's floor)
*   t_ok1_us      EN to dnw_ok rising at the first start, for the record
*   pfwd_v        the same junctions' greatest forward bias from the first EN rising to
*                 EN falling: the start from a discharged pump and regulation (row
*                 0.3 V; S4): the pump bench's figure on the pump alone, a short bench
*                 for the planted fault
*   pfwd_restart_v  the same from EN rising again to the end: the restart from the off
*                 mode, its wells still up (row 0.3 V)

.include ../ip/tektrs_pump.spice

.param ten = 20n
.param toff = 2.5u
.param ton = 6.5u

Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ton} 0 {ton+1n} {vdd})
Vclk  clk   0 pulse(0 {vdd} 0 200p 200p 19.8n 40n)

Xp clk en vdnw ready hold vdd 0 tektrs_pump
* stand-in deep n-wells, as in pump_mc
xrd1  vdnw dnw1 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
cd1   dnw1 0 0.10p
xrd2  vdnw dnw2 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
cd2   dnw2 0 0.13p
cwd   vdnw 0 9.3f

.ic v(vdnw)=0 v(dnw1)=0 v(dnw2)=0
+ v(xp.n1)=0 v(xp.n2)=0
+ v(xp.f1a)=0 v(xp.f1b)=0 v(xp.f2a)=0 v(xp.f2b)=0
+ v(xp.h1a)=0 v(xp.h1b)=0 v(xp.h2a)=0 v(xp.h2b)=0
+ v(xp.wb1)=0 v(xp.wb2)=0 v(xp.vg)=0 v(xp.oe)=0

.control
set num_threads=1
* KLU: the figures of ngspice's default solver within 1 mV at tt, in less time (design
* runs of pump, pump_mc and pump_off)
option klu
save v(en) v(vdd) v(dnw1) v(dnw2) v(vdnw) v(ready) v(hold) i(vdd)
+ v(xp.n1) v(xp.n2) v(xp.f1a) v(xp.f1b) v(xp.f2a) v(xp.f2b)
+ v(xp.h1a) v(xp.h1b) v(xp.h2a) v(xp.h2b) v(xp.wb1) v(xp.wb2) v(xp.vg)
tran 0.2n 9.02u 0 1n

* the measures write into meas.log in the run folder; only the figures below are printed
let vh = v(vdd)[0]/2
meas tran t_en1 when v(en)=$&vh rise=1 >> meas.log
meas tran t_off when v(en)=$&vh fall=1 >> meas.log
meas tran t_en2 when v(en)=$&vh rise=2 >> meas.log
meas tran t_r1 when v(ready)=$&vh rise=1 >> meas.log
meas tran t_r2 when v(ready)=$&vh rise=1 td=$&t_en2 >> meas.log
meas tran vok1 find v(vdnw) at=$&t_r1 >> meas.log
meas tran vok2 find v(vdnw) at=$&t_r2 >> meas.log
let vokmin = vok1
if vok2 < vokmin
  let vokmin = vok2
end
let tok1 = (t_r1 - t_en1)*1e6
let tok2 = (t_r2 - t_en2)*1e6
let ti1 = t_off + 1u
let ti2 = t_off + 4u
meas tran ioff avg i(vdd) from=$&ti1 to=$&ti2 >> meas.log
let ioffu = -ioff*1e6
let to1 = t_off + 50n
meas tran okoff max v(ready) from=$&to1 to=$&t_en2 >> meas.log
let th1 = t_off + 400n
meas tran hdoff max v(hold) from=$&th1 to=$&t_en2 >> meas.log
let t2u = t_en2 + 2u
meas tran dnw1_lo min v(dnw1) from=$&t2u to=9.02u >> meas.log
meas tran dnw2_lo min v(dnw2) from=$&t2u to=9.02u >> meas.log
let vlo = dnw1_lo
if dnw2_lo < vlo
  let vlo = dnw2_lo
end

* junctions: p+ node, then the n-well it sits in (or the p-well, then its deep n-well)
set ja = ( xp.f1a xp.f1b xp.n1 xp.h1a xp.h1b xp.f2a xp.f2b xp.n2 xp.h2a xp.h2b xp.n1 vdnw xp.vg )
set jb = ( xp.wb1 xp.wb1 xp.wb1 xp.wb1 xp.wb1 xp.wb2 xp.wb2 xp.wb2 xp.wb2 xp.wb2 xp.wb2 xp.n2 xp.n2 )
let ioff_w = (time ge t_off) and (time le t_en2)
let iall = (time ge t_en1) and (time le t_off)
let irst = time ge t_en2
let gfo = -10
let gfa = -10
let gfr = -10
let k = 1
let nlist = $#ja
while k <= nlist
  set kk = "$&k"
  set na = $ja[$kk]
  set nb = $jb[$kk]
  let d = vecmax((v($na)-v($nb))*ioff_w - 10*(1-ioff_w))
  if d > gfo
    let gfo = d
  end
  let d = vecmax((v($na)-v($nb))*iall - 10*(1-iall))
  if d > gfa
    let gfa = d
  end
  let d = vecmax((v($na)-v($nb))*irst - 10*(1-irst))
  if d > gfr
    let gfr = d
  end
  let k = k + 1
end
echo "idd_off_ua = $&ioffu"
let okoffa = abs(okoff)
echo "ok_off_v = $&okoffa"
let hdoffa = abs(hdoff)
echo "hold_off_v = $&hdoffa"
echo "off_fwd_v = $&gfo"
echo "t_ok2_us = $&tok2"
echo "vdnw_ok_v = $&vokmin"
echo "vdnw_v = $&vlo"
echo "t_ok1_us = $&tok1"
echo "pfwd_v = $&gfa"
echo "pfwd_restart_v = $&gfr"
.endc
.end
