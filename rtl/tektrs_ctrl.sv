// tektrs_ctrl: the mode controller of tektrs, on the logic supply vddd.
//
// clk     the 25 MHz pump clock (T = 40 ns); every time below is in cycles of it
// rst_n   asynchronous reset, a pin of its own (second review, case 5)
// en      pump enable from the chip; tx  1 = transmit, 0 = receive (asynchronous)
// dnw_ok  the pump's "deep n-wells biased" flag (asynchronous, analog comparator)
// pump_en to the pump; tx1 turns M1 on (through drv), tx2 turns M2 on
// ready   the PA may drive P1 only while it is high
//
// Times, from the gate time constants of the drawn core through drv, Rg and Rgd at
// ss_hot (design run, TX step into drv and rf, 63% of the final gate level):
// tau2 = 15.1 ns (M2), tau1 = 9.6 ns (M1); M2's gate is at 98.7% 80 ns after the
// step, M1's at 97.0% 40 ns after it.
//  - Rx to Tx (first review, R4): tx2 follows TX at once, through gates (tx & the
//    released reset), and the state register takes it over on the second clock edge
//    after TX rises (40-80 ns: one synchroniser flop, then the state register); tx1
//    rises ENTRY_CYC = 1 cycle later: TX to tx1 80-120 ns, so tx2 leads tx1 by
//    80-120 ns (>= 3 tau2 = 45 ns), and M1's gate has 80 ns (8 tau1) of the
//    architecture's 200 ns to settle S21. (First cut: tx2 from the state register
//    only, tx1 two cycles later, TX to READY 160-200 ns: 200.7 ns in the mode bench at
//    the worst clock phase, over the 200 ns; design notes, the controller.)
//  - READY (second review, case 2): READY = tx & dnw_ok & settled. settled rises
//    SETTLE_CYC = 1 cycle (40 ns) after tx1 rises (TX to READY 120-160 ns). It and its
//    timer clear asynchronously while dnw_ok is low and restart only once the
//    synchronised dnw_ok is back (two flops), so after a start-up or a loss READY
//    rises 80-120 ns after dnw_ok, and M1 turns on with dnw_ok.
//  - Tx to Rx (second review, case 1): READY falls with TX, through gates only.
//    tx1 and tx2 hold for HOLD_CYC = 2 cycles after the state register sees TX low,
//    so tx1 falls 120-160 ns after TX: the PA-off time is 120 ns. tx2 falls
//    GAP_CYC = 2 cycles (80 ns) after tx1. A change once started runs to its end.
//  - Interlock (first review, R3): tx1 = tx1 state & dnw_ok, a gate, so neither a
//    stopped clock nor a lost clock edge can hold M1 on without dnw_ok.
//  - Reset (second review, case 5): rst_n clears every flop at once through a reset
//    synchroniser (asserted asynchronously, released on the second edge): tx1, tx2,
//    pump_en and READY fall with it. pump_en = en while out of reset.
module tektrs_ctrl #(
    parameter int ENTRY_CYC  = 1,  // state register's tx2 to tx1 on entry: 40 ns
    parameter int GAP_CYC    = 2,  // tx1 to tx2 on exit: 80 ns
    parameter int HOLD_CYC   = 2,  // Tx state held after TX is seen low: PA-off 120 ns
    parameter int SETTLE_CYC = 1   // tx1 to READY: 40 ns
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic tx,
    input  logic dnw_ok,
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

  // dnw_ok synchroniser: falls with dnw_ok, rises on the second edge after it.
  logic ok_m, ok_s;
  always_ff @(posedge clk or negedge dnw_ok)
    if (!dnw_ok) {ok_s, ok_m} <= 2'b00;
    else         {ok_s, ok_m} <= {ok_m, 1'b1};

  // TX: one synchroniser flop; the state register is the second stage (39 ns of
  // resolution time at 25 MHz).
  logic tx_m;
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) tx_m <= 1'b0;
    else        tx_m <= tx;

  // TX high since the last clock edge: set on an edge with TX high, cleared at once
  // when TX falls. An entry needs it with tx_m, so TX (and with it tx2) has been high
  // for a whole cycle before ON2 and tx2 leads tx1 by more than 80 ns even when TX
  // dips between edges (a TX seen high, then low, then high just before an edge would
  // otherwise give 40 ns, under 3 tau2). It enters only the RX to ON2 decision, one
  // state bit, so a TX falling at the edge can only delay the entry.
  logic tx_h;
  always_ff @(posedge clk or negedge tx)
    if (!tx) tx_h <= 1'b0;
    else     tx_h <= 1'b1;

  // The sequencer. The state bits are {exit, tx2, tx1}: tx1 comes from its flop
  // through the dnw_ok gate, tx2 from its flop or from TX (below).
  localparam logic [2:0] RX   = 3'b000;  // both switches off
  localparam logic [2:0] ON2  = 3'b010;  // M2 on, M1 waits ENTRY_CYC
  localparam logic [2:0] ON1  = 3'b011;  // both on: Tx
  localparam logic [2:0] HOLD = 3'b111;  // TX low seen: both on for HOLD_CYC (PA-off)
  localparam logic [2:0] OFF1 = 3'b110;  // M1 off, M2 waits GAP_CYC

  localparam int CW = 2;  // holds the longest count, max(ENTRY_CYC, GAP_CYC, HOLD_CYC) - 1
  logic [2:0]    state, state_d;
  logic [CW-1:0] cnt, cnt_d;

  always_comb begin
    state_d = state;
    cnt_d   = cnt + 1'b1;
    case (state)
      RX:   if (tx_m & tx_h) state_d = ON2;
      // TX gone before M1 was asked on: M2 may drop at once.
      ON2:  if (!tx_m) state_d = RX;
            else if (cnt == CW'(ENTRY_CYC - 1)) state_d = ON1;
      ON1:  if (!tx_m) state_d = HOLD;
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

  // Tx-settled timer: counts while in Tx with dnw_ok (synchronised) up; cleared at
  // once while dnw_ok is low or in reset.
  localparam int SW = $clog2(SETTLE_CYC + 1);
  logic          set_clr_n;
  logic [SW-1:0] scnt;
  assign set_clr_n = ok_s & rst_s;
  always_ff @(posedge clk or negedge set_clr_n)
    if (!set_clr_n)                 scnt <= '0;
    else if (state != ON1 || state_d != ON1) scnt <= '0;
    else if (scnt != SW'(SETTLE_CYC))        scnt <= scnt + 1'b1;

  assign pump_en = en & rst_s;
  assign tx1     = state[0] & dnw_ok;
  // tx2 rises with TX through gates (M2 protects the LNA before the synchroniser has
  // seen TX), and holds by the state register through the exit; a TX pulse too short
  // for the synchroniser only pulses M2, which is safe in Rx. Reset takes it low.
  assign tx2     = state[1] | (tx & rst_s);
  // tx_m too: once the synchroniser has seen TX low, a TX back high cannot raise READY
  // again while the exit starts (the PA-off time counts from READY's last fall).
  assign ready   = tx & tx_m & dnw_ok & (scnt == SW'(SETTLE_CYC));

endmodule
