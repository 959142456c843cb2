// ----------------------------------------------------------------------------------------------
// kaus2d_rnm_tb.sv  Self-checking testbench of the real-number view
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module kaus2d_rnm_tb;
  parameter int unsigned WAIT_CYCLES = 0;
  localparam real PERIOD     = 1000.0;
  localparam real READ_DELAY = 450.0;
  localparam real TOLERANCE  = 20e-6;  // V, the tt gain at zero output is 14 uV off at 0.8 V
  localparam real EXACT      = 1e-12;   // V

  real vin = 1.5, vinn = 1.5, vcm = 1.5;
  real outp, outn;
  // EN goes from unknown to low at 1 ns, as at power-up
  logic clk = 1'b0, en = 1'bx;
  wire ready;
  wire seq_clka, seq_pd, seq_pre, seq_sen, seq_ready;

  kaus2d_rnm #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
      .vin(vin), .vinn(vinn), .vcm(vcm), .outp(outp), .outn(outn), .clk(clk), .en(en),
      .ready(ready));

  // The product's sequencer on the same CLK and EN, as the reference for READY and release
  kaus2d_seq #(.WAIT_CYCLES(WAIT_CYCLES)) seq (
      .clk(clk), .en(en), .clka(seq_clka), .pd(seq_pd), .pre(seq_pre), .sen(seq_sen),
      .ready(seq_ready));

  always #(PERIOD / 2) clk = ~clk;

  // ============================================================================================
  // Checks
  // ============================================================================================

  int failures = 0, checks = 0;

  task automatic expect_near(string name, real got, real want, real tolerance);
    checks++;
    if (got - want > tolerance || want - got > tolerance) begin
      failures++;
      $display("FAIL at %0t ns: %s = %.9f V, expected %.9f V +/- %.1e V", $realtime, name, got,
               want, tolerance);
    end
  endtask

  task automatic expect_bit(string name, logic got, logic want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL at %0t ns: %s = %b, expected %b", $realtime, name, got, want);
    end
  endtask

  // Held output with the OTA gain taken at zero output; the network's error is the view's own
  // table, which the rnm bench compares with the Python model
  function automatic real expected(input real level);
    real loop;
    loop = 1.0 / (1.0 + 1.0 / (dut.A_ZERO * dut.BETA));
    return (dut.GAIN_IDEAL * level + dut.network_error(level) + dut.VOS_OUT) * loop;
  endfunction

  // READY, the power-down value and the output CM, on a grid clear of every edge
  initial begin
    #5.5;
    forever begin
      expect_bit("ready", ready, seq_ready);
      if (!en) expect_near("outp - outn in power-down", outp - outn, 0.0, 0.0);
      expect_near("output CM", (outp + outn) / 2.0, vcm, EXACT);
      #10;
    end
  end

  // Each hold of the sequencer: the old value up to the read, the new one after it
  always @(negedge clk) begin
    if (seq_sen) begin : hold
      real level, previous;
      level  = vin - vinn;
      previous = outp - outn;
      #(READ_DELAY - 10.0);
      if (en) expect_near("outp - outn before the read", outp - outn, previous, 0.0);
      #20.0;
      if (en) expect_near("outp - outn after the read", outp - outn, expected(level), TOLERANCE);
    end
  end

  // ============================================================================================
  // Stimulus
  // ============================================================================================

  // One input pair a period, changed in the middle of the hold
  task automatic next_level(input real vp, input real vn);
    @(negedge clk);
    #(PERIOD / 4);
    vin  = vp;
    vinn = vn;
  endtask

  initial begin
    #1 en = 1'b0;

    // EN 5 ns after a CLK fall, the slowest wake
    #(2 * PERIOD + 4) en = 1'b1;
    vin = 2.2;
    repeat (4 + WAIT_CYCLES) @(negedge clk);
    next_level(0.7, 1.5);
    next_level(2.3, 1.5);
    next_level(1.6, 1.5);
    next_level(1.9, 1.1);
    next_level(1.1, 1.9);
    next_level(1.5, 1.5);

    // Power-down inside a hold, before its read, then a second wake with VCM moved, EN 3 ns
    // before a CLK fall (the fastest wake)
    @(negedge clk);
    #(READ_DELAY / 2) en = 1'b0;
    #(3 * PERIOD - READ_DELAY / 2 - 3) en = 1'b1;
    vcm = 1.45;
    repeat (4 + WAIT_CYCLES) @(negedge clk);
    next_level(1.85, 1.5);
    next_level(1.15, 1.5);
    repeat (2) @(negedge clk);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "kaus2d_rnm_tb: %0d of %0d checks failed", failures, checks);
    $finish(0);
  end
endmodule
