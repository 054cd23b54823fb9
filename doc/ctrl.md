# tektrs_ctrl: the mode controller

Synthesisable SystemVerilog (rtl/tektrs_ctrl.sv), on the logic supply vddd, clocked by
the 25 MHz pump clock (T = 40 ns). Ports: clk rst_n en tx dnw_ok dnw_hold -> pump_en tx1
tx2 ready. 71 cells of sky130_fd_sc_hd after the flow (its report, cells_n).

## Times

The gaps come from the gate time constants of the drawn core through drv, Rg and Rgd
(design run at ss_hot: a TX step into drv and rf, 63% of the final gate level):
M2 tau2 = 15.1 ns, M1 tau1 = 9.6 ns; M2's gate is at 98.7% 80 ns after its step and
M1's at 97.0% 40 ns after it. At tt: 13.5 and 8.5 ns.

| Event | Cycles | ns at 25 MHz | Rule |
|---|---|---|---|
| TX rises to tx2 rising | gates only | under 1 | tx2 = TX & EN (out of reset) or the state register's tx2 |
| TX rises to the state register's ON2 | 1-2 | 40-80 | one synchroniser flop (go_m: TX & EN), then the state register |
| ON2 to tx1 (ENTRY_CYC) | 1, once live_s is high | 40 | live_s: TX, EN and dnw_ok high for a whole cycle (R3: the entry waits for the synchronised dnw_ok) |
| tx2 to tx1 | 2-3 | 80-120 | >= 3 tau2 at ss (45 ns); first review, R4 |
| TX rises to tx1 rising | 2-3 | 80-120 | leaves 80 ns (8 tau1) of the architecture's 200 ns for S21 |
| tx1 to READY (SETTLE_CYC) | 1 | 40 | M1's gate at 97% at ss_hot |
| TX rises to READY | 3-4 | 120-160 | |
| TX, EN or dnw_ok falls to READY falling | gates only | under 1 | second review, case 1; the review of the signed-off design, S1 |
| READY's fall to tx1 falling, clock running: the PA-off time | 3-4 (HOLD_CYC = 2 after the live synchroniser) | 120-160 | the same exit for TX, EN and dnw_ok (S1) |
| tx1 to tx2 on exit (GAP_CYC) | 2 | 80 | >= 3 tau2 at ss |
| the clock stops in Tx to dnw_ok's fall | the pump's clock-loss detector | 45-100 | the pump: 49-95 ns (design runs, ff_hot and ss_cold) |
| dnw_ok falls to dnw_hold's fall, clock or no clock | the pump's hold timer | 130-280 | the pump: 136-274 ns (design runs); tx1 falls with dnw_hold through a gate |
| dnw_ok rises (in Tx) to READY | 2-3 | 80-120 | the live synchroniser, then SETTLE_CYC |
| EN falls (in Tx) to pump_en falling | the exit, 5-6 | 200-240 | the pump runs until both switches are off |
| rst_n falls to tx1, tx2, pump_en, READY low | gates only | under 2 | second review, case 5 (no hold) |
| rst_n rises to the controller running | 2 | 40-80 | reset synchroniser |

## Rules as built

- One exit for every cause (the review of the signed-off design, S1): READY = TX & EN
  & dnw_ok & live & settled, gates, so READY falls at once when any of TX, EN or
  dnw_ok falls. The fall clears the live synchroniser's first flop at once; the second
  flop takes it on the next edge and the state register on the one after, the same
  path for all three causes. HOLD then keeps both switches on HOLD_CYC cycles: tx1
  falls 120-160 ns after READY's fall at any clock phase, tx2 GAP_CYC later. A fall of
  any length, between edges too, takes the whole exit; READY stays low until the
  sequencer has been through RX and re-entered.
- Interlock (first review, R3, as S1 leaves it): tx1 = M1's state & arm & dnw_hold,
  gates. With the clock stopped the state can't move: dnw_ok falls on the clock's loss
  (the pump's detector) and takes READY low; dnw_hold, the pump's RC timer, falls
  130-280 ns later and takes tx1 low through the gate, so M1 holds the PA-off time
  without a clock and never stays on beyond the timer. arm is set as the sequencer
  enters ON1 with live still high, and cleared at once while dnw_hold is low: once the
  timer has run out, M1 stays off until a new entry, even if the clock and dnw_ok come
  back first.
- Sequencer: states RX, ON2 (tx2), ON1 (tx2, tx1), HOLD (both, the exit seen), OFF1
  (tx2); the state bits are the outputs, so tx1 comes from a flop through the arm and
  dnw_hold gates. tx2 is the state's tx2 or TX & EN itself (out of reset): M2 starts to
  protect the LNA as TX rises, before the synchroniser has seen it. The entry needs
  go_m (TX & EN at the last edge); M1 then waits in ON2 for live_s. A change once
  started runs to its end; TX or EN gone while only tx2 is up drops it at once (M1 was
  never on and READY never rose).
- Wells through the exit: pump_en = (EN or the sequencer out of RX) out of reset, so
  when EN falls in Tx the pump keeps the wells biased until both switches are off.
- Off mode: EN low with the sequencer in RX: pump_en, tx1, tx2 and READY low whatever
  TX is (the pump's off mode, the datasheet's modes).
- READY (second review, case 2): the Tx-settled timer counts in ON1 with M1 armed and
  clears at once while live_m is low, so READY counts from M1's real turn-on after a
  start-up or a loss.
- Reset (second review, case 5): rst_n clears every flop at once through a reset
  synchroniser (asserted asynchronously, released on the second edge), with or
  without a clock: tx1, tx2, pump_en and READY fall with it, with no hold.

## Benches (command benches, no corners)

- benches/ctrl_tb.sv (benches/ctrl.py bench): a self-checking bench around a
  behavioural pump (dnw_ok with the wells charged, pump_en high and the clock alive;
  it falls 45-100 ns after the clock's last edge; dnw_hold falls 130-280 ns after
  dnw_ok, clock or no clock: the pump's contract) and the gates as first-order lags
  with tau1 and tau2 at ss_hot. It checks each rule above and the stated times, through
  start-up, TX at eight clock phases, each cause falling about a clock edge, the wells
  lost briefly and for long, dnw_ok chattering, EN low in Tx, the off mode with TX
  toggling, the clock stopped with TX high at both ends of the contract's times and
  for 500, 250 and 100 ns, reset in Tx, and random toggles of TX with random losses,
  EN falls and clock stops (fixed seed). Prints ctrl_fail_n and checks_n (24937
  checks, no failure: `signoff sim signoff/tektrs.toml ctrl`).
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
from the flow's 6_final.v: `.subckt tektrs_ctrl clk rst_n en tx dnw_ok dnw_hold pump_en
tx1 tx2 ready vddd vss`, each cell from the kit's sky130_fd_sc_hd SPICE with estimated junction
areas. A deck includes it with `.include ../build/ctrl/tektrs_ctrl.spice` (from
benches/) and instantiates it in tektrs_top between the pins and drv and pump.
