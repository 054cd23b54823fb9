# tektrs_ctrl: the mode controller

Synthesisable SystemVerilog (rtl/tektrs_ctrl.sv), on the logic supply vddd, clocked by
the 25 MHz pump clock (T = 40 ns). Ports: clk rst_n en tx dnw_ok -> pump_en tx1 tx2
ready. 12 flops and 63 cells of sky130_fd_sc_hd after the flow (its report, cells_n).

## Times

The gaps come from the gate time constants of the drawn core through drv, Rg and Rgd
(design run at ss_hot: a TX step into drv and rf, 63% of the final gate level):
M2 tau2 = 15.1 ns, M1 tau1 = 9.6 ns; M2's gate is at 98.7% 80 ns after its step and
M1's at 97.0% 40 ns after it. At tt: 13.5 and 8.5 ns.

| Event | Cycles | ns at 25 MHz | Rule |
|---|---|---|---|
| TX rises to tx2 rising | gates only | under 1 | tx2 = TX (out of reset) or the state register's tx2 |
| TX rises to the state register's ON2 | 1-2 | 40-80 | one synchroniser flop, then the state register; TX must also have stayed high since the edge before (tx_h) |
| ON2 to tx1 (ENTRY_CYC) | 1 | 40 | |
| tx2 to tx1 | 2-3 | 80-120 | >= 3 tau2 at ss (45 ns); first review, R4 |
| TX rises to tx1 rising | 2-3 | 80-120 | leaves 80 ns (8 tau1) of the architecture's 200 ns for S21 |
| tx1 to READY (SETTLE_CYC) | 1 | 40 | M1's gate at 97% at ss_hot |
| TX rises to READY | 3-4 | 120-160 | the mode bench at tt: 130.7 ns, S21 settled 104 ns after TX |
| TX falls to READY falling | gates only | under 1 | second review, case 1 |
| TX falls to tx1 falling: the PA-off time | 3-4 (HOLD_CYC = 2 after the synchroniser) | 120-160 | the PA stops within 120 ns of READY's fall |
| tx1 to tx2 on exit (GAP_CYC) | 2 | 80 | >= 3 tau2 at ss; tx2 stays up if TX is high again by then |
| dnw_ok rises (in Tx) to READY | 2-3 | 80-120 | two-flop synchroniser, then SETTLE_CYC |
| dnw_ok falls to tx1 and READY falling | gates only | under 1 | first review, R3 |
| rst_n falls to tx1, tx2, pump_en, READY low | gates only | under 2 | second review, case 5 |
| rst_n rises to the controller running | 2 | 40-80 | reset synchroniser |

## Rules as built

- Interlock (first review, R3): tx1 = tx1 state & dnw_ok, a gate, so a stopped clock
  can't hold M1 on; READY = tx & dnw_ok & Tx settled, likewise.
- Sequencer: states RX, ON2 (tx2), ON1 (tx2, tx1), HOLD (both, TX seen low), OFF1
  (tx2); the state bits are the outputs, so tx1 comes straight from a flop through
  the dnw_ok gate. tx2 is the state's tx2 or TX itself (out of reset): M2 starts to
  protect the LNA as TX rises, before the synchroniser has seen it, so the entry needs
  one cycle less (first cut: tx2 from the state alone, TX to READY 160-200 ns, 200.7 ns
  at the worst clock phase in the mode bench's first cut). The entry from RX needs
  tx_m and tx_h, a flop set on an edge with TX high and cleared at once by TX low: TX
  has then been high a whole cycle before ON2, so a TX that dipped between two edges
  can't shorten tx2's lead to 40 ns (found by the bench's random toggles: 40.8 ns, under
  3 tau2). A change once started runs to its end; TX gone while only tx2 is up drops it
  at once (M1 was never on and READY never rose).
- READY (second review, case 2): the Tx-settled timer counts in ON1 only and clears
  asynchronously while dnw_ok is low (through a dnw_ok synchroniser that falls with
  dnw_ok and rises on the second edge after it), so READY counts from M1's real
  turn-on after a start-up or a loss. READY also carries the synchronised TX: once the
  synchroniser has seen TX low, TX back high can't raise READY while the exit starts,
  so the PA-off time always counts from READY's last fall (design notes, the
  controller).
- Reset (second review, case 5): rst_n clears every flop at once through a reset
  synchroniser (asserted asynchronously, released on the second edge), with or
  without a clock. pump_en = en out of reset.

## Benches (command benches, no corners)

- benches/ctrl_tb.sv (benches/ctrl.py bench): a self-checking bench around a
  behavioural pump (dnw_ok 600 ns after pump_en with the clock running; falls 5 ns
  after pump_en, at once on a forced loss, 1 us after the clock stops) and the gates as
  first-order lags with tau1 and tau2 at ss_hot. It checks each rule above, and the
  stated times under steady inputs, through start-up, TX at eight clock phases, dnw_ok
  lost briefly and for long in Tx, EN low in Tx, the clock stopped with TX high, reset
  in Tx, and 400 random TX toggles of 3-300 ns with random losses (fixed seed). Prints
  ctrl_fail_n and checks_n.
- benches/ctrl_reset_tb.sv (benches/ctrl.py reset): two power-ups with every flop
  unknown (the clock running with every input high; the clock stopped through the
  reset); every output sampled each ns: ctrl_reset_bad_n counts unknown outputs, and
  outputs not low in reset.
- Both also on the flow's final gate netlist (--gates: the kit's functional cell
  models, 0.1 ns a cell).

## Flow

flow/run.sh runs the kit's stock OpenROAD flow ($FLOW_HOME, sky130hd) with flow/config.mk
(slang front end, CORNERS = slow fast: ss_100C_1v60 and ff_n40C_1v95, hold and setup
margins 0.1 ns) and flow/constraint.sdc (40 ns, inputs half a period, outputs a
quarter, 10 fF loads, buf_4 drivers, a 5% derate early and late), its work folder under
build/flow/. flow/report.tcl prints the worst setup and hold slack at each corner on
the flow's extraction, the router's DRC violations, antenna, slew and capacitance
violations, and the cell count. `flow/run.sh --report` prints them from the last build
(the sign-off's ctrl_flow bench).

## In transistors

tools/ctrl_spice.py writes build/ctrl/tektrs_ctrl.spice (generated, never committed)
from the flow's 6_final.v: `.subckt tektrs_ctrl clk rst_n en tx dnw_ok pump_en tx1 tx2
ready vddd vss`, each cell from the kit's sky130_fd_sc_hd SPICE with estimated junction
areas. A deck includes it with `.include ../build/ctrl/tektrs_ctrl.spice` (from
benches/) and instantiates it in tektrs_top between the pins and drv and pump.
