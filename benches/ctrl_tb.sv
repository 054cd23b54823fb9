// ctrl_tb: self-checking bench of tektrs_ctrl around a behavioural model of the pump
// and of the two switches' gates (Icarus, iverilog -g2012).
//
// The plant, the pump (the interface that the pump keeps with the controller): the
// wells charge T_UP after pump_en rises while the clock runs, and discharge T_FALL
// after pump_en falls (the off mode), on a forced loss, or T_DECAY after the clock
// stops. dnw_ok is high while the wells are charged, pump_en is high (or fell under
// T_FALL ago) and the clock is alive: it falls loss_t (45-100 ns) after the clock's
// last edge (the pump's clock-loss detector), and comes back on the first edge of a
// clock that restarts while the wells are still charged (the harshest return). A
// forced chatter drops dnw_ok alone for a few ns (a comparator's chatter, the wells
// still up). dnw_hold rises with dnw_ok and falls once dnw_ok has been low hold_t
// (130-280 ns, the pump's analog timer), clock or no clock. Each gate is a
// first-order lag on tx1 and tx2 with the time constants of the drawn core at ss_hot
// (design run through drv, Rg and Rgd): tau1 = 9.6 ns (M1), tau2 = 15.1 ns (M2).
//
// Rules checked (each check counted in checks_n, each miss in ctrl_fail_n):
//  R3      tx1 rises only with dnw_ok and dnw_hold high, and only once dnw_ok has been
//          high two cycles (the entry waits for the synchronised dnw_ok); tx1 low
//          within TOL of dnw_hold's fall; once dnw_hold has fallen with M1 on, tx1 stays
//          low for at least 7 clock edges (the sequencer's exit, RX and a new entry), so a
//          clock and a dnw_ok that come back cannot turn M1 on again; tx1 implies tx2
//  R4      tx1 rises only after tx2 has been high 3 tau2; tx2 falls only after tx1 has
//          been low 3 tau2; with steady inputs tx2 leads tx1 by ENTRY_MIN-ENTRY_MAX
//          (80-120 ns) on entry and follows it by GAP (80 ns) on exit
//  S1      one exit for every cause (the review of the signed-off design, S1): READY
//          low within TOL of TX, EN or dnw_ok falling; at each fall of READY with tx1
//          high, tx1 and tx2 stay high PA_OFF (120 ns) less HTOL (the netlist's gate
//          delays), whatever the cause and the clock, unless reset; with the clock
//          running, tx1 falls within 160 ns of READY's fall; pump_en never falls while
//          tx1 is high (the wells stay biased through the hold)
//  off     with EN low and the exit done (pump_en low): tx1, tx2 and READY low
//          whatever TX is; pump_en low once EN has been low 240 ns, clock running
//  case 1  with steady inputs, tx1 falls 120-160 ns after TX and both switches are off
//          240 ns after it
//  case 2  READY rises only with TX, EN, dnw_ok, tx1 and tx2 high, tx1 and dnw_ok high
//          for 3 tau1, and both gates within 5% of on; READY falls within TOL of any of
//          TX, EN, dnw_ok, tx1, tx2
//  case 5  rst_n low gives tx1, tx2, pump_en, READY low within TOL, and holds them
//  timing  with steady inputs: TX to tx2 within TOL (gates), to tx1 80-120 ns, to
//          READY 120-160 ns; both gates at 97% (S21 settled) when READY is due
//  misc    pump_en high while EN is high, out of reset; no unknown output out of reset
// Scenarios: start-up from EN; TX at eight phases of the clock; each cause falling
// from 1 ns before a clock edge to 0.25 ns after it; the wells lost in Tx,
// briefly and for long; dnw_ok chattering in Tx; EN low in Tx at four phases, and for
// 5 ns; the off mode with TX toggling; the clock stopped with TX high, at both ends of
// the contract's times, for long, for 500 ns (dnw_ok back on the first edge with M1
// already off), for 250 ns (back before dnw_hold falls) and for 100 ns; reset in Tx;
// random toggles of TX with random losses, chatters, EN falls and clock stops (fixed
// seed); TX toggling at the clock rate.
// Prints ctrl_fail_n and checks_n; each failure is printed as a line "FAIL ...", and
// the least hold seen from READY's fall to tx1's fall as a line "info: ...".
`timescale 1ns / 1ps

module ctrl_tb;
  localparam real T       = 40.0;   // 25 MHz
  localparam real TOL     = 2.0;    // gate delays of the netlist (unit-delay models)
  localparam real HTOL    = 0.5;    // the hold's: READY's gates against tx1's
  localparam real TAU1    = 9.6;
  localparam real TAU2    = 15.1;
  localparam real GAP     = 80.0;
  localparam real ENTRY_MIN = 80.0;
  localparam real ENTRY_MAX = 120.0;
  localparam real PA_OFF  = 120.0;
  localparam real EXIT_MAX = 160.0;  // READY's fall to tx1's, clock running
  localparam real T_UP    = 600.0;
  localparam real T_FALL  = 5.0;
  localparam real T_DECAY = 1000.0;
  localparam integer REENTRY_EDGES = 7;

  logic clk = 1'b0, rst_n = 1'bx, en = 1'b0, tx = 1'b0, dnw_ok, dnw_hold;
  wire  pump_en, tx1, tx2, ready;
  logic clk_run = 1'b1, force_loss = 1'b0, force_chat = 1'b0;
  real  loss_t = 100.0, hold_t = 180.0;   // the contract: 45-100 and 130-280 ns

  tektrs_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .tx(tx), .dnw_ok(dnw_ok),
                   .dnw_hold(dnw_hold), .pump_en(pump_en), .tx1(tx1), .tx2(tx2),
                   .ready(ready));

  always #(T / 2) if (clk_run) clk = ~clk;

  integer fail_n = 0, checks_n = 0;
  task automatic check(input bit ok, input string what);
    checks_n++;
    if (!ok) begin
      fail_n++;
      if (fail_n <= 40) $display("FAIL t=%0.1f ns: %s", $realtime, what);
    end
  endtask

  // ---- plant: pump -------------------------------------------------------------
  real last_clk = 0.0, up_since = -1.0, pe_low_since = 0.0, ok_low_since = -1e9;
  logic charged = 1'b0, ok_i = 1'b0, hold_i = 1'b0;
  always @(posedge clk) last_clk = $realtime;
  always @(negedge pump_en) pe_low_since = $realtime;
  always #0.5 begin : pump
    bit alive, pe_on;
    alive = ($realtime - last_clk) <= loss_t;
    pe_on = (pump_en === 1'b1);
    if (pe_on && alive && !force_loss) begin
      if (up_since < 0.0) up_since = $realtime;
      if ($realtime - up_since >= T_UP) charged = 1'b1;
    end else begin
      up_since = -1.0;
      if (force_loss || ($realtime - last_clk > T_DECAY)
          || (!pe_on && $realtime - pe_low_since >= T_FALL)) charged = 1'b0;
    end
    ok_i = charged && alive && !force_chat
           && (pe_on || $realtime - pe_low_since < T_FALL);
    if (ok_i) hold_i = 1'b1;
    else begin
      if (hold_i && ok_low_since < 0.0) ok_low_since = $realtime;
      if (!hold_i || $realtime - ok_low_since >= hold_t) hold_i = 1'b0;
    end
    if (ok_i) ok_low_since = -1.0;
  end
  assign dnw_ok = ok_i;
  assign dnw_hold = hold_i;

  // ---- plant: gates --------------------------------------------------------------
  real g1 = 0.0, g2 = 0.0;
  always #0.5 begin
    g1 = g1 + ((tx1 === 1'b1 ? 1.0 : 0.0) - g1) * (1.0 - $exp(-0.5 / TAU1));
    g2 = g2 + ((tx2 === 1'b1 ? 1.0 : 0.0) - g2) * (1.0 - $exp(-0.5 / TAU2));
  end

  // ---- edge times ----------------------------------------------------------------
  real t_tx_r = -1e9, t_tx_f = -1e9, t_ok_r = -1e9, t_ok_f = -1e9, t_rst_r = -1e9;
  real t_rst_f = -1e9, t_en_r = -1e9, t_en_f = -1e9, t_hold_f = -1e9;
  real t_tx1_r = -1e9, t_tx1_f = -1e9, t_tx2_r = -1e9, t_tx2_f = -1e9;
  real t_en_c = -1e9, t_clk_c = -1e9, t_clk_stop = -1e9;
  integer edges_since_hold = 1000;
  always @(posedge tx) t_tx_r = $realtime;
  always @(negedge tx) t_tx_f = $realtime;
  always @(posedge dnw_ok) t_ok_r = $realtime;
  always @(negedge dnw_ok) t_ok_f = $realtime;
  // tx1 a quarter ns ago (the plant moves on the half ns): was M1 on as dnw_hold fell?
  logic tx1_q = 1'b0;
  initial #0.25 forever begin tx1_q = tx1; #0.5; end
  always @(negedge dnw_hold) begin
    t_hold_f = $realtime;
    if (tx1_q === 1'b1) edges_since_hold = 0;
  end
  always @(posedge clk) if (edges_since_hold < 1000) edges_since_hold++;
  always @(posedge rst_n) t_rst_r = $realtime;
  always @(negedge rst_n) t_rst_f = $realtime;
  always @(posedge en) t_en_r = $realtime;
  always @(negedge en) t_en_f = $realtime;
  always @(en) t_en_c = $realtime;
  always @(clk_run) begin t_clk_c = $realtime; if (!clk_run) t_clk_stop = $realtime; end
  // "steady": nothing but TX has moved for a while, so the stated times apply
  function automatic bit steady(input real since);
    return ($realtime - since > t_ok_r) && ($realtime - since > t_ok_f)
        && ($realtime - since > t_rst_r) && ($realtime - since > t_en_c)
        && ($realtime - since > t_clk_c) && dnw_ok && rst_n && clk_run && en;
  endfunction
  // the clock has run without a stop since `since`
  function automatic bit clk_ran(input real since);
    return clk_run && t_clk_c < since;
  endfunction

  // ---- R3 ------------------------------------------------------------------------
  always @(negedge dnw_hold) #(TOL)
    check(tx1 === 1'b0, "R3: tx1 still high after dnw_hold fell");
  always @(negedge dnw_ok) #(TOL)
    check(!(ready === 1'b1), "S1: READY still high after dnw_ok fell");

  always @(posedge tx1) begin
    check(dnw_ok === 1'b1 && dnw_hold === 1'b1, "R3: tx1 rose without dnw_ok and dnw_hold");
    check($realtime - t_ok_r >= 2.0 * T - TOL,
          $sformatf("R3: tx1 rose %0.1f ns after dnw_ok, under two cycles (unsynchronised)",
                    $realtime - t_ok_r));
    check(edges_since_hold >= REENTRY_EDGES,
          $sformatf("R3: tx1 rose %0d clock edges after dnw_hold fell, before a re-entry",
                    edges_since_hold));
    check(tx2 === 1'b1 && $realtime - t_tx2_r >= 3.0 * TAU2,
          "R4: tx1 rose before tx2 had been high 3 tau2");
    // a rise on an entry whose tx2 rose with TX (not one that found tx2 still held by
    // an exit), with dnw_ok long up, must come ENTRY_MIN-ENTRY_MAX after tx2
    if (steady(4.0 * T) && t_tx_f < t_tx_r && t_tx1_r < t_tx2_r
        && t_tx2_r - t_tx_r >= 0.0 && t_tx2_r - t_tx_r < TOL)
      check($realtime - t_tx2_r > ENTRY_MIN - TOL && $realtime - t_tx2_r < ENTRY_MAX + TOL,
            $sformatf("R4: tx2 to tx1 %0.1f ns, stated %0.0f-%0.0f", $realtime - t_tx2_r,
                      ENTRY_MIN, ENTRY_MAX));
    t_tx1_r = $realtime;
  end

  // ---- R4 ------------------------------------------------------------------------
  logic tx1_fall_seq;  // tx1 fell by the sequence (dnw_hold was up)
  always @(negedge tx1) begin
    t_tx1_f = $realtime;
    tx1_fall_seq = dnw_hold && rst_n;
  end

  always @(posedge tx2) t_tx2_r = $realtime;
  always @(negedge tx2) begin
    if (rst_n) begin
      check(tx1 === 1'b0 && $realtime - t_tx1_f >= 3.0 * TAU2,
            "R4: tx2 fell before tx1 had been low 3 tau2");
      // the stated gap, where TX has been low since before tx1 fell (else tx2 follows TX)
      if (tx1_fall_seq && t_tx1_f > t_tx2_r && steady(6.0 * T)
          && t_tx_f > t_tx_r && t_tx_f < t_tx1_f)
        check($realtime - t_tx1_f > GAP - TOL && $realtime - t_tx1_f < GAP + TOL,
              $sformatf("R4: tx1 to tx2 on exit %0.1f ns, stated %0.0f",
                        $realtime - t_tx1_f, GAP));
    end
    t_tx2_f = $realtime;
  end

  // tx1 never without tx2, sampled on both clock edges and on each output change
  always @(clk or tx1 or tx2) if (rst_n && $realtime > 100.0)
    #(TOL / 2) check(!(tx1 === 1'b1 && tx2 !== 1'b1), "R4: tx1 high with tx2 low");

  // ---- S1: one exit -------------------------------------------------------------------
  always @(negedge tx) #(TOL) check(ready === 1'b0, "S1: READY still high after TX fell");
  always @(negedge en) #(TOL) check(ready === 1'b0, "S1: READY still high after EN fell");

  real hold_min = 1e9;
  always @(negedge ready) begin : pa_off
    real tf;
    tf = $realtime;
    // M1 was on as READY fell: still on, or fallen in this very step (a cause that
    // takes both at once); the order of events within a step is the simulator's
    #(0.01);
    if ((tx1 === 1'b1 || t_tx1_f >= tf) && rst_n) fork
      begin
        #(PA_OFF - HTOL);
        if (t_rst_f < tf)
          check(tx1 === 1'b1 && tx2 === 1'b1 && t_tx1_f < tf && t_tx2_f < tf,
                $sformatf("S1: tx1 or tx2 fell inside the PA-off time after READY fell (tx1 %0.1f ns after)",
                          t_tx1_f - tf));
      end
      begin
        #(EXIT_MAX + TOL);
        if (t_rst_f < tf && clk_ran(tf - T))
          check(tx1 === 1'b0 && t_tx1_f > tf,
                "S1: tx1 still high 160 ns after READY fell, clock running");
        if (t_rst_f < tf && t_tx1_f > tf && t_tx1_f - tf < hold_min)
          hold_min = t_tx1_f - tf;
      end
    join_none
  end

  always @(negedge pump_en) if (rst_n === 1'b1)
    check(tx1 === 1'b0, "S1: pump_en fell with tx1 high (the wells must hold through the hold)");

  // ---- off mode and pump_en ------------------------------------------------------------
  always @(posedge clk) begin
    #(TOL);
    if (rst_n === 1'b1 && $realtime - t_rst_r > 2.0 * T + TOL) begin
      if (en === 1'b1)
        check(pump_en === 1'b1, "pump_en low with EN high");
      if (en === 1'b0 && $realtime - t_en_f > 240.0 + TOL && clk_ran(t_en_f))
        check(pump_en === 1'b0, "off: pump_en high 240 ns after EN fell");
      if (en === 1'b0 && pump_en === 1'b0)
        check(tx1 === 1'b0 && tx2 === 1'b0 && ready === 1'b0,
              "off: a switch or READY high in the off mode");
    end
  end

  // ---- case 1: Tx exit, steady inputs ------------------------------------------------------
  always @(negedge tx) begin : exit_chk
    // the stated exit times apply to an exit from a settled Tx: TX high 300 ns,
    // nothing else moving since before it rose
    bit settled_tx;
    settled_tx = ($realtime - t_tx_r >= 300.0) && (t_tx_r - t_tx_f > 300.0);
    fork
      begin : off
        real tf;
        tf = $realtime;
        #(300.0);
        if (settled_tx && !tx && t_tx_r < tf && steady($realtime - tf + 700.0))
          check(tx1 === 1'b0 && $realtime - t_tx1_f < 300.0 - 120.0 - TOL
                && $realtime - t_tx1_f > 300.0 - 160.0 - TOL,
                $sformatf("case 1: tx1 fell %0.1f ns after TX, stated 120-160",
                          t_tx1_f - tf));
      end
      begin : rx
        real tf;
        tf = $realtime;
        #(240.0 + TOL);
        if (settled_tx && !tx && t_tx_r < tf && rst_n && clk_ran(tf - T))
          check(tx1 === 1'b0 && tx2 === 1'b0, "Rx: a switch still on 240 ns after TX fell");
      end
    join_none
  end

  // ---- case 2: READY ---------------------------------------------------------------
  always @(posedge ready) begin
    check(tx === 1'b1 && en === 1'b1 && dnw_ok === 1'b1 && tx1 === 1'b1 && tx2 === 1'b1,
          "case 2: READY rose without TX, EN, dnw_ok, tx1 and tx2");
    check($realtime - t_tx1_r >= 3.0 * TAU1 && $realtime - t_ok_r >= 3.0 * TAU1,
          "case 2: READY rose before M1 had been on 3 tau1");
    check(g1 >= 0.95 && g2 >= 0.95,
          $sformatf("case 2: READY with the gates at %0.3f and %0.3f", g1, g2));
  end
  always @(negedge tx1 or negedge tx2) #(TOL)
    check(!(ready === 1'b1), "case 2: READY high with a switch off");

  // ---- Rx to Tx timing, steady inputs ------------------------------------------------
  always @(posedge tx) begin : entry
    real tr;
    bit from_rx;
    tr = $realtime;
    // tx2 follows TX through gates, so it may already have risen in this time step
    from_rx = (tx1 === 1'b0 && (t_tx2_f > t_tx2_r || t_tx2_r == tr)
               && $realtime - t_tx2_f > 2.0 * T);
    if (from_rx && steady(8.0 * T)) begin
      #(160.0 + TOL);
      if (tx && t_tx_f < tr && steady(160.0 + TOL)) begin
        check(t_tx2_r - tr >= 0.0 && t_tx2_r - tr < TOL,
              $sformatf("timing: TX to tx2 %0.1f ns, stated under %0.0f (gates)",
                        t_tx2_r - tr, TOL));
        check(t_tx1_r - tr > 80.0 - TOL && t_tx1_r - tr < 120.0 + TOL,
              $sformatf("timing: TX to tx1 %0.1f ns, stated 80-120", t_tx1_r - tr));
        check(ready === 1'b1, "timing: READY low 160 ns after TX rose");
        check(g1 >= 0.97 && g2 >= 0.97,
              $sformatf("timing: gates %0.3f %0.3f 160 ns after TX (S21 settled)", g1, g2));
      end
    end
  end

  // READY after dnw_ok comes back: at least two cycles of the synchroniser
  always @(posedge ready)
    check($realtime - t_ok_r > 2.0 * T - TOL,
          "case 2: READY within two cycles of dnw_ok's return");

  // ---- case 5, unknowns ---------------------------------------------------
  always @(negedge rst_n) #(TOL)
    check(tx1 === 1'b0 && tx2 === 1'b0 && pump_en === 1'b0 && ready === 1'b0,
          "case 5: an output not low after rst_n fell");
  always @(posedge clk) begin
    #(TOL);
    if (!rst_n)
      check(tx1 === 1'b0 && tx2 === 1'b0 && pump_en === 1'b0 && ready === 1'b0,
            "case 5: an output not low in reset");
    else if ($realtime - t_rst_r > 2.0 * T + TOL)
      check(^{tx1, tx2, pump_en, ready} !== 1'bx, "an unknown output out of reset");
  end

  // ---- scenarios ------------------------------------------------------------------------
  task automatic tx_pulse(input real width, input real gap_after);
    tx = 1'b1; #(width); tx = 1'b0; #(gap_after);
  endtask

  // TX high and settled (READY up), then the clock stopped for `len` ns, then 1500 ns
  task automatic clock_stop(input real len, input real lt, input real ht);
    loss_t = lt; hold_t = ht;
    tx = 1'b1; #(800.0);
    clk_run = 1'b0; #(len); clk_run = 1'b1; #(1500.0);
    tx = 1'b0; #(600.0);
    loss_t = 100.0; hold_t = 180.0;
  endtask

  integer i, seed, r;
  real w;
  initial begin
    seed = 7;
    // power-up: every flop unknown, reset held, then EN
    #(1.0); rst_n = 1'b0;
    #(3.3 * T); rst_n = 1'b1;
    #(2.7 * T); en = 1'b1;
    // TX before dnw_ok: M1 waits for it
    #(100.0); tx = 1'b1;
    #(1500.0); tx = 1'b0; #(600.0);
    // TX at eight phases of the clock, long pulses
    for (i = 0; i < 8; i++) begin
      #(5.0 + 0.013 * i); tx_pulse(600.0, 600.0);
    end
    // each cause (TX, EN, dnw_ok chattering) falling close to a rising clock edge,
    // before and after it: the PA-off time at its shortest
    for (i = 0; i < 18; i++) begin
      tx = 1'b1; #(600.0);
      @(posedge clk); #(T - 1.0 + 0.25 * (i % 6));   // 1 ns before the edge to 0.25 after
      case (i / 6)
        0: tx = 1'b0;
        1: begin en = 1'b0; #(300.0); en = 1'b1; end
        2: begin force_chat = 1'b1; #(3.0); force_chat = 1'b0; end
      endcase
      #(600.0); tx = 1'b0; #(600.0);
    end
    // the wells lost in Tx: brief (10 ns) and long (500 ns)
    tx = 1'b1; #(500.0);
    force_loss = 1'b1; #(10.0); force_loss = 1'b0; #(1400.0);
    force_loss = 1'b1; #(500.0); force_loss = 1'b0; #(1200.0);
    tx = 1'b0; #(600.0);
    // dnw_ok chattering in Tx (the wells up): 2 ns and 30 ns at a few phases
    for (i = 0; i < 4; i++) begin
      tx = 1'b1; #(500.0 + 9.7 * i);
      force_chat = 1'b1; #(i % 2 == 0 ? 2.0 : 30.0); force_chat = 1'b0;
      #(800.0); tx = 1'b0; #(600.0);
    end
    // EN low in Tx at four phases, then back; then EN low for 5 ns in Tx
    for (i = 0; i < 4; i++) begin
      tx = 1'b1; #(500.0 + 10.3 * i); en = 1'b0; #(500.0); en = 1'b1; #(1200.0);
      tx = 1'b0; #(600.0);
    end
    tx = 1'b1; #(500.0); en = 1'b0; #(5.0); en = 1'b1; #(1200.0);
    tx = 1'b0; #(600.0);
    // the off mode: EN low, TX toggling
    en = 1'b0; #(400.0);
    for (i = 0; i < 10; i++) begin tx = ~tx; #(97.0 + 31.0 * i); end
    tx = 1'b1; #(300.0); en = 1'b1; #(1500.0); tx = 1'b0; #(600.0);
    // the clock stopped with TX high: for long (the wells decay), at both ends of the
    // contract's times; for 500 ns (M1 off, dnw_ok back on the first edge); for 250 ns
    // (dnw_ok back before dnw_hold falls); for 100 ns (under the detector's time)
    clock_stop(2000.0, 45.0, 130.0);
    clock_stop(2000.0, 100.0, 280.0);
    clock_stop(500.0, 45.0, 130.0);
    clock_stop(500.0, 100.0, 180.0);
    clock_stop(250.0, 45.0, 280.0);
    clock_stop(100.0, 100.0, 130.0);
    // EN low while the clock is stopped with TX high, the clock back later
    tx = 1'b1; #(800.0); clk_run = 1'b0; #(30.0); en = 1'b0; #(600.0); clk_run = 1'b1;
    #(400.0); en = 1'b1; #(1500.0); tx = 1'b0; #(600.0);
    // reset in Tx, asynchronous to the clock
    tx = 1'b1; #(500.0); #(7.3); rst_n = 1'b0; #(200.0); rst_n = 1'b1; #(1500.0);
    tx = 1'b0; #(600.0);
    // random toggles: TX of widths 3-300 ns, with random losses of the wells, chatters
    // of dnw_ok, EN falls and clock stops, at random contract times
    for (i = 0; i < 600; i++) begin
      w = 3.0 + ($urandom(seed) % 2970) / 10.0;
      seed = seed + 1;
      tx = ~tx; #(w);
      r = $urandom(seed) % 100;
      loss_t = 45.0 + ($urandom(seed) % 56);
      hold_t = 130.0 + ($urandom(seed) % 151);
      if (r < 4) begin
        force_loss = 1'b1; #(3.0 + ($urandom(seed) % 200)); force_loss = 1'b0;
      end else if (r < 10) begin
        force_chat = 1'b1; #(0.5 + ($urandom(seed) % 50)); force_chat = 1'b0;
      end else if (r < 16) begin
        en = 1'b0; #(3.0 + ($urandom(seed) % 400)); en = 1'b1;
      end else if (r < 20) begin
        clk_run = 1'b0; #(20.0 + ($urandom(seed) % 600)); clk_run = 1'b1;
      end
    end
    loss_t = 100.0; hold_t = 180.0;
    tx = 1'b0; #(1500.0);
    // TX toggling at the clock rate and at half of it
    for (i = 0; i < 40; i++) begin tx = ~tx; #(T + 0.7); end
    for (i = 0; i < 40; i++) begin tx = ~tx; #(T / 2 + 0.3); end
    tx = 1'b0; #(1500.0);
    $display("info: least hold from READY's fall to tx1's fall: %0.2f ns", hold_min);
    $display("ctrl_fail_n = %0d", fail_n);
    $display("checks_n = %0d", checks_n);
    $finish;
  end
endmodule
