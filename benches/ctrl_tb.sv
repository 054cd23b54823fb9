// ctrl_tb: self-checking bench of tektrs_ctrl around a behavioural model of the pump
// and of the two switches' gates (Icarus, iverilog -g2012).
//
// The plant: dnw_ok rises T_UP after pump_en rises while the clock runs; it falls
// T_FALL after pump_en falls, at once on a forced loss, and T_DECAY after the clock
// stops (the pump stops and VDNW sags under its threshold). Each gate is a first-order
// lag on tx1 and tx2 with the time constants of the drawn core at ss_hot (design run
// through drv, Rg and Rgd): tau1 = 9.6 ns (M1), tau2 = 15.1 ns (M2).
//
// Rules checked (each check counted in checks_n, each miss in ctrl_fail_n):
//  R3      tx1 never high while dnw_ok is low (falls within TOL); tx1 implies tx2
//  R4      tx1 rises only after tx2 has been high 3 tau2; tx2 falls only after tx1 has
//          been low 3 tau2; with steady inputs tx2 leads tx1 by ENTRY_MIN-ENTRY_MAX
//          (80-120 ns) on entry and follows it by GAP (80 ns) on exit
//  case 1  READY falls within TOL of TX; if tx1 was high, tx1 and tx2 hold PA_OFF
//          (120 ns) after TX falls and tx1 falls within 160 ns, tx2 GAP after it
//  case 2  READY rises only with TX, dnw_ok, tx1 and tx2 high, tx1 and dnw_ok high for
//          3 tau1, and both gates within 5% of on; READY falls within TOL of any of
//          TX, dnw_ok, tx1
//  case 5  rst_n low gives tx1, tx2, pump_en, READY low within TOL, and holds them
//  timing  with steady inputs: TX to tx2 within TOL (gates), to tx1 80-120 ns, to
//          READY 120-160 ns; both gates at 97% (S21 settled) when READY is due
//  misc    pump_en = en out of reset; no unknown output out of reset; Rx (both low)
//          once TX has been low 240 ns
// Scenarios: start-up from EN; TX at eight phases of the clock; dnw_ok lost in Tx,
// briefly and for long; EN low in Tx; the clock stopped with TX high; reset in Tx; TX
// toggling fast with random losses of dnw_ok (fixed seed).
// Prints ctrl_fail_n and checks_n; each failure is printed as a line "FAIL ...".
`timescale 1ns / 1ps

module ctrl_tb;
  localparam real T       = 40.0;   // 25 MHz
  localparam real TOL     = 2.0;    // gate delays of the netlist (unit-delay models)
  localparam real TAU1    = 9.6;
  localparam real TAU2    = 15.1;
  localparam real GAP     = 80.0;
  localparam real ENTRY_MIN = 80.0;
  localparam real ENTRY_MAX = 120.0;
  localparam real PA_OFF  = 120.0;
  localparam real T_UP    = 600.0;
  localparam real T_FALL  = 5.0;
  localparam real T_DECAY = 1000.0;

  logic clk = 1'b0, rst_n = 1'bx, en = 1'b0, tx = 1'b0, dnw_ok;
  wire  pump_en, tx1, tx2, ready;
  logic clk_run = 1'b1, force_loss = 1'b0;

  tektrs_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .tx(tx), .dnw_ok(dnw_ok),
                   .pump_en(pump_en), .tx1(tx1), .tx2(tx2), .ready(ready));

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
  real last_clk = 0.0, up_since = -1.0, pe_low_since = 0.0;
  logic ok_i = 1'b0;
  always @(posedge clk) last_clk = $realtime;
  always @(negedge pump_en) pe_low_since = $realtime;
  always #0.5 begin
    if (!(pump_en === 1'b1) || force_loss || ($realtime - last_clk > T_DECAY)) begin
      up_since = -1.0;
      if (force_loss || ($realtime - last_clk > T_DECAY)
          || ($realtime - pe_low_since >= T_FALL)) ok_i = 1'b0;
    end else begin
      if (up_since < 0.0) up_since = $realtime;
      if ($realtime - up_since >= T_UP) ok_i = 1'b1;
    end
  end
  assign dnw_ok = ok_i;

  // ---- plant: gates --------------------------------------------------------------
  real g1 = 0.0, g2 = 0.0;
  always #0.5 begin
    g1 = g1 + ((tx1 === 1'b1 ? 1.0 : 0.0) - g1) * (1.0 - $exp(-0.5 / TAU1));
    g2 = g2 + ((tx2 === 1'b1 ? 1.0 : 0.0) - g2) * (1.0 - $exp(-0.5 / TAU2));
  end

  // ---- edge times ----------------------------------------------------------------
  real t_tx_r = -1e9, t_tx_f = -1e9, t_ok_r = -1e9, t_ok_f = -1e9, t_rst_r = -1e9;
  real t_tx1_r = -1e9, t_tx1_f = -1e9, t_tx2_r = -1e9, t_tx2_f = -1e9;
  real t_en_c = -1e9, t_clk_c = -1e9;
  always @(posedge tx) t_tx_r = $realtime;
  always @(negedge tx) t_tx_f = $realtime;
  always @(posedge dnw_ok) t_ok_r = $realtime;
  always @(negedge dnw_ok) t_ok_f = $realtime;
  always @(posedge rst_n) t_rst_r = $realtime;
  always @(en) t_en_c = $realtime;
  always @(clk_run) t_clk_c = $realtime;
  // "steady": nothing but TX has moved for a while, so the stated times apply
  function automatic bit steady(input real since);
    return ($realtime - since > t_ok_r) && ($realtime - since > t_ok_f)
        && ($realtime - since > t_rst_r) && ($realtime - since > t_en_c)
        && ($realtime - since > t_clk_c) && dnw_ok && rst_n && clk_run;
  endfunction

  // ---- R3 and R4 ---------------------------------------------------------------
  always @(negedge dnw_ok) fork
    begin #(TOL); check(tx1 === 1'b0, "R3: tx1 still high after dnw_ok fell"); end
    begin #(TOL); check(!(ready === 1'b1), "case 2: READY still high after dnw_ok fell"); end
  join_none

  always @(posedge tx1) begin
    check(dnw_ok === 1'b1, "R3: tx1 rose without dnw_ok");
    check(tx2 === 1'b1 && $realtime - t_tx2_r >= 3.0 * TAU2,
          "R4: tx1 rose before tx2 had been high 3 tau2");
    // a rise that is not M1's return with dnw_ok, on an entry whose tx2 rose with TX
    // (not one that found tx2 still held by an exit), must come ENTRY_MIN-ENTRY_MAX
    // after tx2
    if ($realtime - t_ok_r > TOL && steady(4.0 * T) && t_tx_f < t_tx_r
        && t_tx2_r - t_tx_r >= 0.0 && t_tx2_r - t_tx_r < TOL)
      check($realtime - t_tx2_r > ENTRY_MIN - TOL && $realtime - t_tx2_r < ENTRY_MAX + TOL,
            $sformatf("R4: tx2 to tx1 %0.1f ns, stated %0.0f-%0.0f", $realtime - t_tx2_r,
                      ENTRY_MIN, ENTRY_MAX));
    t_tx1_r = $realtime;
  end

  logic tx1_fall_seq;  // tx1 fell by the sequence (dnw_ok was up)
  always @(negedge tx1) begin
    t_tx1_f = $realtime;
    tx1_fall_seq = dnw_ok && rst_n;
  end

  always @(posedge tx2) t_tx2_r = $realtime;
  always @(negedge tx2) begin
    if (rst_n) begin
      check(tx1 === 1'b0 && $realtime - t_tx1_f >= 3.0 * TAU2,
            "R4: tx2 fell before tx1 had been low 3 tau2");
      // the stated gap, where TX has been low since before tx1 fell (else tx2 follows TX)
      if (tx1_fall_seq && t_tx1_f > t_tx2_r && steady(4.0 * T)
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

  // ---- case 1: Tx exit -------------------------------------------------------------
  always @(negedge tx) begin : exit_chk
    // the stated exit times apply to an exit from a settled Tx: TX high 300 ns,
    // nothing else moving since before it rose
    bit settled_tx;
    settled_tx = ($realtime - t_tx_r >= 300.0) && (t_tx_r - t_tx_f > 300.0);
    fork
      begin
        #(TOL);
        check(ready === 1'b0, "case 1: READY still high after TX fell");
      end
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
        if (settled_tx && !tx && t_tx_r < tf && rst_n)
          check(tx1 === 1'b0 && tx2 === 1'b0, "Rx: a switch still on 240 ns after TX fell");
      end
    join_none
  end

  // The PA-off time counts from READY's fall: tx1 and tx2 hold for it, unless dnw_ok
  // or rst_n takes them.
  always @(negedge ready) begin : pa_off
    real tf;
    tf = $realtime;
    if (tx1 === 1'b1 && dnw_ok) begin
      #(PA_OFF - TOL);
      if (dnw_ok && rst_n && t_ok_f < tf)
        check(tx1 === 1'b1 && tx2 === 1'b1 && t_tx1_f < tf,
              "case 1: tx1 or tx2 fell inside the PA-off time after READY fell");
    end
  end

  // ---- case 2: READY ---------------------------------------------------------------
  always @(posedge ready) begin
    check(tx === 1'b1 && dnw_ok === 1'b1 && tx1 === 1'b1 && tx2 === 1'b1,
          "case 2: READY rose without TX, dnw_ok, tx1 and tx2");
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

  // READY after dnw_ok comes back in Tx: at least two cycles of the synchroniser
  always @(posedge ready)
    if ($realtime - t_ok_r < 4.0 * T)
      check($realtime - t_ok_r > 2.0 * T - TOL,
            "case 2: READY within two cycles of dnw_ok's return");

  // ---- case 5, pump_en, unknowns ---------------------------------------------------
  always @(negedge rst_n) #(TOL)
    check(tx1 === 1'b0 && tx2 === 1'b0 && pump_en === 1'b0 && ready === 1'b0,
          "case 5: an output not low after rst_n fell");
  always @(posedge clk) begin
    #(TOL);
    if (!rst_n)
      check(tx1 === 1'b0 && tx2 === 1'b0 && pump_en === 1'b0 && ready === 1'b0,
            "case 5: an output not low in reset");
    else if ($realtime - t_rst_r > 2.0 * T + TOL) begin
      check(^{tx1, tx2, pump_en, ready} !== 1'bx, "an unknown output out of reset");
      check(pump_en === en, "pump_en does not follow en");
    end
  end

  // ---- scenarios ------------------------------------------------------------------------
  task automatic tx_pulse(input real width, input real gap_after);
    tx = 1'b1; #(width); tx = 1'b0; #(gap_after);
  endtask

  integer i, seed;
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
    // dnw_ok lost in Tx: brief (10 ns) and long (500 ns)
    tx = 1'b1; #(500.0);
    force_loss = 1'b1; #(10.0); force_loss = 1'b0; #(400.0);
    force_loss = 1'b1; #(500.0); force_loss = 1'b0; #(1200.0);
    tx = 1'b0; #(600.0);
    // EN low in Tx, then back
    tx = 1'b1; #(500.0); en = 1'b0; #(500.0); en = 1'b1; #(1200.0);
    tx = 1'b0; #(600.0);
    // the clock stopped with TX high, then restarted
    tx = 1'b1; #(500.0); clk_run = 1'b0; #(2000.0); clk_run = 1'b1; #(1500.0);
    tx = 1'b0; #(600.0);
    // reset in Tx, asynchronous to the clock
    tx = 1'b1; #(500.0); #(7.3); rst_n = 1'b0; #(200.0); rst_n = 1'b1; #(1500.0);
    tx = 1'b0; #(600.0);
    // TX toggling fast: random widths 3-300 ns, random brief losses of dnw_ok
    for (i = 0; i < 400; i++) begin
      w = 3.0 + ($urandom(seed) % 2970) / 10.0;
      seed = seed + 1;
      tx = ~tx; #(w);
      if (($urandom(seed) % 23) == 0) begin
        force_loss = 1'b1; #(3.0 + ($urandom(seed) % 200)); force_loss = 1'b0;
      end
    end
    tx = 1'b0; #(1500.0);
    // TX toggling at the clock rate and at half of it
    for (i = 0; i < 40; i++) begin tx = ~tx; #(T + 0.7); end
    for (i = 0; i < 40; i++) begin tx = ~tx; #(T / 2 + 0.3); end
    tx = 1'b0; #(1500.0);
    $display("ctrl_fail_n = %0d", fail_n);
    $display("checks_n = %0d", checks_n);
    $finish;
  end
endmodule
