// tektrs_ctrl: the mode controller of tektrs, on the logic supply vddd.
//
// clk      the 25 MHz pump clock (T = 40 ns); every time below is in cycles of it
// rst_n    asynchronous reset, a pin of its own (second review, case 5)
// en       pump enable from the chip; tx  1 = transmit, 0 = receive (asynchronous)
// dnw_ok   the pump's "deep n-wells biased" flag (asynchronous, analog comparator;
//          it also falls 45-100 ns after the clock's last edge, the pump's clock-loss
//          detector)
// dnw_hold the pump's hold timer: rises with dnw_ok, falls 130-280 ns after dnw_ok
//          falls, clock or no clock (an analog timer)
// pump_en  to the pump; tx1 turns M1 on (through drv), tx2 turns M2 on
// ready    the PA may drive P1 only while it is high
//
// Times, from the gate time constants of the drawn core through drv, Rg and Rgd at
// ss_hot (design run, TX step into drv and rf, 63% of the final gate level):
// tau2 = 15.1 ns (M2), tau1 = 9.6 ns (M1); M2's gate is at 98.7% 80 ns after the
// step, M1's at 97.0% 40 ns after it.
//  - Rx to Tx (first review, R4): tx2 follows TX at once, through gates (TX & EN out
//    of reset), and the state register takes it over on the second clock edge after
//    TX rises (40-80 ns: one synchroniser flop, then the state register). M1 waits in
//    ON2 for the live synchroniser (below: TX, EN and dnw_ok high for a whole cycle),
//    then ENTRY_CYC = 1 cycle: TX to tx1 80-120 ns, so tx2 leads tx1 by 80-120 ns
//    (>= 3 tau2 = 45 ns), and M1's gate has 80 ns (8 tau1) of the architecture's
//    200 ns to settle S21. With the wells still coming up, M1 turns on one or two
//    cycles after dnw_ok rises (R3: the entry waits for the synchronised dnw_ok).
//  - READY (second review, case 2): READY = TX & EN & dnw_ok & live & settled, so it
//    falls at once, through gates, when any of the three falls. settled rises
//    SETTLE_CYC = 1 cycle (40 ns) after tx1 rises (TX to READY 120-160 ns).
//  - One exit for every cause (the review of the signed-off design, S1): TX, EN or
//    dnw_ok falling clears the live synchroniser's first flop at once (live_m, its
//    clear the three ANDed), its second flop takes the low on the next edge and the
//    state register on the one after: the same two-flop path for all three, 40-80 ns.
//    The state then holds both switches HOLD_CYC = 2 cycles (HOLD), so tx1 falls
//    120-160 ns after READY's fall at any clock phase: the PA-off time is 120 ns.
//    tx2 falls GAP_CYC = 2 cycles (80 ns) after tx1 (OFF1). A fall of any length,
//    between edges too, is caught by live_m's clear and takes the whole exit; READY
//    stays low until the sequencer has been through RX and re-entered.
//  - Interlock (first review, R3, as S1 leaves it): tx1 = M1's state & arm & dnw_hold,
//    gates, so a stopped clock cannot hold M1 on beyond dnw_hold's fall (130-280 ns
//    after dnw_ok's, itself 45-100 ns after the clock's last edge). arm is set as the
//    sequencer enters ON1 and cleared at once while dnw_hold is low: once dnw_hold
//    has fallen, M1 stays off until the sequencer has been through RX and re-entered,
//    even if the clock and dnw_ok come back first.
//  - Wells through the exit: pump_en = (EN or the sequencer out of RX) out of reset,
//    so the pump keeps the wells biased until the exit is done when EN falls. EN low
//    with the sequencer in RX is the off mode: pump_en, tx1, tx2 and READY low
//    whatever TX is.
//  - Reset (second review, case 5): rst_n clears every flop at once through a reset
//    synchroniser (asserted asynchronously, released on the second edge): tx1, tx2,
//    pump_en and READY fall with it, with no hold.
module tektrs_ctrl #(
    parameter int ENTRY_CYC  = 1,  // ON2 (with live) to ON1: 40 ns
    parameter int GAP_CYC    = 2,  // tx1 to tx2 on exit: 80 ns
    parameter int HOLD_CYC   = 2,  // Tx state held after the exit is seen: PA-off 120 ns
    parameter int SETTLE_CYC = 1   // tx1 to READY: 40 ns
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic tx,
    input  logic dnw_ok,
    input  logic dnw_hold,
    output logic pump_en,
    output logic tx1,
    output logic tx2,
    output logic ready
);

  // Reset synchroniser: asserted with rst_n, released on the second clock edge.
  logic rst_m, rst_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_s, rst_m} <= 2'b00;
    else        {rst_s, rst_m} <= {rst_m, 1'b1};

  // Live synchroniser: TX, EN and dnw_ok all high. The first flop is cleared at once
  // while any of them is low and set on the next edge with all three high; the
  // second flop samples it. live_s high: all three have stayed high since the edge
  // before the last one (a whole cycle). The state register is the third stage of the
  // rise and the second of the fall (live_m's clear gives no metastable low).
  logic live_clr_n, live_m, live_s;
  assign live_clr_n = tx & en & dnw_ok & rst_s;
  always_ff @(posedge clk or negedge live_clr_n)
    if (!live_clr_n) live_m <= 1'b0;
    else             live_m <= 1'b1;
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) live_s <= 1'b0;
    else        live_s <= live_m;

  // TX with EN for the entry (M2 may come on before dnw_ok): one synchroniser flop;
  // the state register is the second stage (39 ns of resolution time at 25 MHz).
  logic go_m;
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) go_m <= 1'b0;
    else        go_m <= tx & en;

  // The sequencer. The state bits are {exit, tx2, tx1}: tx1 comes from its flop
  // through the arm and dnw_hold gates, tx2 from its flop or from TX (below).
  localparam logic [2:0] RX   = 3'b000;  // both switches off
  localparam logic [2:0] ON2  = 3'b010;  // M2 on, M1 waits for live, then ENTRY_CYC
  localparam logic [2:0] ON1  = 3'b011;  // both on: Tx
  localparam logic [2:0] HOLD = 3'b111;  // exit seen: both on for HOLD_CYC (PA-off)
  localparam logic [2:0] OFF1 = 3'b110;  // M1 off, M2 waits GAP_CYC

  localparam int CW = 2;  // holds the longest count, max(ENTRY_CYC, GAP_CYC, HOLD_CYC) - 1
  logic [2:0]    state, state_d;
  logic [CW-1:0] cnt, cnt_d;

  always_comb begin
    state_d = state;
    cnt_d   = cnt + 1'b1;
    case (state)
      RX:   if (go_m) state_d = ON2;
      // TX or EN gone before M1 was asked on: M2 may drop at once. M1 waits for the
      // live synchroniser (dnw_ok synchronised): the count starts once it is high.
      ON2:  if (!go_m) state_d = RX;
            else if (!live_s) cnt_d = '0;
            else if (cnt == CW'(ENTRY_CYC - 1)) state_d = ON1;
      ON1:  if (!live_s) state_d = HOLD;
      HOLD: if (cnt == CW'(HOLD_CYC - 1)) state_d = OFF1;
      OFF1: if (cnt == CW'(GAP_CYC - 1)) state_d = RX;
      default: state_d = RX;
    endcase
    // the count starts at zero on each change, and stays at zero in RX (so that it
    // never depends on the entry's decision)
    if (state_d != state || state == RX) cnt_d = '0;
  end

  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      state <= RX;
      cnt   <= '0;
    end else begin
      state <= state_d;
      cnt   <= cnt_d;
    end

  // M1's arm: set as the sequencer enters ON1 if live_m is still high (TX, EN and
  // dnw_ok have not fallen since live_s sampled it: M1 never turns on after dnw_ok has
  // fallen, R3), kept through ON1 and HOLD, cleared at once while dnw_hold is low (or
  // in reset), and set again only by a new entry. An entry that finds live_m low
  // leaves M1 off and runs the exit (live_s falls on the same edge).
  logic arm_clr_n, arm;
  assign arm_clr_n = dnw_hold & rst_s;
  always_ff @(posedge clk or negedge arm_clr_n)
    if (!arm_clr_n) arm <= 1'b0;
    else            arm <= state_d[0] & (arm | (state == ON2 & live_m));

  // Tx-settled timer: counts in ON1 with M1 armed; cleared at once by any exit cause
  // (live_m) or reset.
  localparam int SW = $clog2(SETTLE_CYC + 1);
  logic          set_clr_n;
  logic [SW-1:0] scnt;
  assign set_clr_n = live_m & rst_s;
  always_ff @(posedge clk or negedge set_clr_n)
    if (!set_clr_n)                                  scnt <= '0;
    else if (state != ON1 || state_d != ON1 || !arm) scnt <= '0;
    else if (scnt != SW'(SETTLE_CYC))                scnt <= scnt + 1'b1;

  // The wells stay biased until the exit is done (S1); reset takes pump_en low.
  assign pump_en = (en | (state != RX)) & rst_s;
  assign tx1     = state[0] & arm & dnw_hold;
  // tx2 rises with TX through gates (M2 protects the LNA before the synchroniser has
  // seen TX), and holds by the state register through the exit; a TX pulse too short
  // for the synchroniser only pulses M2, which is safe in Rx. Reset, and EN low (the
  // off mode; in Tx the state holds it), take the gate term low.
  assign tx2     = state[1] | (tx & en & rst_s);
  // live_m and live_s too: once any cause has fallen, READY stays low through the
  // exit even if the cause comes back (the PA-off time counts from READY's fall).
  assign ready   = tx & en & dnw_ok & live_m & live_s & (scnt == SW'(SETTLE_CYC));

endmodule
