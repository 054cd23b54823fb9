// ctrl_reset_tb: power-up and reset test of tektrs_ctrl (Icarus, iverilog -g2012).
//
// Every flop starts unknown (Icarus starts registers, and the kit's flop models, at
// x) and rst_n comes up low with the supplies (the interface rules). Two power-ups,
// each a run of its own (the second with +stopped):
//  A  the clock running, every other input high (TX, EN, and dnw_ok and dnw_hold as
//     if the pump still held the wells up): reset must give tx1, tx2, pump_en and READY low at
//     once, with no clock edge, and hold them low;
//  B  the clock stopped through the reset, so only the asynchronous clear acts; the
//     clock starts a while after rst_n rises.
// After each reset the inputs move (TX pulses, losses of dnw_ok and dnw_hold, EN low) and every
// output is sampled each nanosecond: none may be unknown (x or z), and in reset each
// must be low. Prints ctrl_reset_bad_n (samples with an unknown output, or with one
// not low in reset) and ctrl_reset_samples_n.
`timescale 1ns / 1ps

module ctrl_reset_tb;
  localparam real T = 40.0;
  localparam real TOL = 2.0;

  logic clk = 1'b0, clk_run = 1'b0;
  logic rst_n = 1'bx, en = 1'bx, tx = 1'bx, dnw_ok = 1'bx, dnw_hold = 1'bx;
  wire  pump_en, tx1, tx2, ready;

  tektrs_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .tx(tx), .dnw_ok(dnw_ok),
                   .dnw_hold(dnw_hold), .pump_en(pump_en), .tx1(tx1), .tx2(tx2),
                   .ready(ready));

  always #(T / 2) if (clk_run) clk = ~clk;

  integer bad_n = 0, samples_n = 0;
  bit     watch = 1'b0;   // sampling on (from TOL after rst_n falls)
  bit     in_rst = 1'b0;  // rst_n low (since at least TOL)
  always #1.0 if (watch) begin
    samples_n++;
    if (^{pump_en, tx1, tx2, ready} === 1'bx) begin
      bad_n++;
      if (bad_n <= 20)
        $display("BAD t=%0.1f ns: unknown output pump_en=%b tx1=%b tx2=%b ready=%b",
                 $realtime, pump_en, tx1, tx2, ready);
    end else if (in_rst && {pump_en, tx1, tx2, ready} !== 4'b0000) begin
      bad_n++;
      if (bad_n <= 20)
        $display("BAD t=%0.1f ns: an output high in reset pump_en=%b tx1=%b tx2=%b ready=%b",
                 $realtime, pump_en, tx1, tx2, ready);
    end
  end

  task automatic reset_low();
    rst_n = 1'b0;
    #(TOL);
    in_rst = 1'b1;
    watch = 1'b1;
  endtask

  task automatic reset_high();
    in_rst = 1'b0;
    rst_n = 1'b1;
  endtask

  // inputs move after a reset: TX pulses, dnw_ok lost and back (then with dnw_hold,
  // 150 ns after it), EN low and back
  task automatic exercise();
    integer i;
    for (i = 0; i < 4; i++) begin
      tx = 1'b1; #(400.0 + 13.1 * i);
      tx = 1'b0; #(400.0 - 7.7 * i);
    end
    tx = 1'b1; #(300.0);
    dnw_ok = 1'b0; #(100.0); dnw_ok = 1'b1; #(300.0);
    dnw_ok = 1'b0; #(150.0); dnw_hold = 1'b0; #(100.0);
    dnw_ok = 1'b1; dnw_hold = 1'b1; #(300.0);
    en = 1'b0; #(50.0); en = 1'b1; #(300.0);
    tx = 1'b0; #(400.0);
  endtask

  initial begin
    en = 1'b1; tx = 1'b1; dnw_ok = 1'b1; dnw_hold = 1'b1;
    if (!$test$plusargs("stopped")) begin
      // A: the clock running and every input high
      clk_run = 1'b1;
      #(1.0);
      reset_low();
      #(5.0 * T + 3.1);
      reset_high();
      #(200.0);
      exercise();
      // reset again in Tx, held for half a cycle only
      tx = 1'b1; #(500.0);
      reset_low(); #(T / 2 - TOL); reset_high(); #(300.0);
      tx = 1'b0; #(400.0);
    end else begin
      // B: the clock stopped through the reset, started 100 ns after it
      #(1.0);
      reset_low();
      #(300.0);
      reset_high();
      #(100.0 + 1.3);
      clk_run = 1'b1;
      #(300.0);
      exercise();
    end
    $display("ctrl_reset_bad_n = %0d", bad_n);
    $display("ctrl_reset_samples_n = %0d", samples_n);
    $finish;
  end
endmodule
