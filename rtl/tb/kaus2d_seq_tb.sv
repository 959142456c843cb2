// Self-checking bench of kaus2d_seq, around a cycle model of the sequencer written from the plan
// (architecture section 4), not from the RTL. CLK is 1 MHz; EN toggles at fixed-seed random times, some
// within a few ns of a CLK edge. Every 10 ns the outputs are compared with the model; each release is
// also checked to come at least two whole CLK periods after EN rose (review finding R7). Prints
// "failures = N" (and "checks = N"); exits through $finish.
`timescale 1ns / 1ps
module kaus2d_seq_tb;
  parameter int unsigned WAIT_CYCLES = 0;
  parameter int SEED = 20261224;
  localparam real PERIOD = 1000.0;

  logic clk = 1'b0, en = 1'bx;  // EN from unknown to low at 1 ns: the power-up reset
  wire clka, pd, pre, sen, ready;
  kaus2d_seq #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
      .clk(clk), .en(en), .clka(clka), .pd(pd), .pre(pre), .sen(sen), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;

  // The model: count CLK rises seen with EN high since EN rose; release after 3 + WAIT_CYCLES of them
  // (two to synchronise, one to release), ready at the next fall.
  int rises = 0;
  logic m_run = 1'b0, m_rdy = 1'b0;
  realtime t_en_rise = 0, t_release = 0;
  always @(posedge en) t_en_rise = $realtime;
  always @(negedge en) begin rises = 0; m_run = 1'b0; m_rdy = 1'b0; end
  always @(posedge clk) if (en) begin
    rises++;
    if (rises >= 3 + WAIT_CYCLES && !m_run) begin m_run = 1'b1; t_release = $realtime; end
  end
  always @(negedge clk) if (en) m_rdy = m_run;

  int failures = 0, checks = 0;
  task automatic expect_eq(string name, logic got, logic want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t ns: %s = %b, model %b", $realtime, name, got, want);
    end
  endtask

  // Compare every 10 ns on a grid offset by 5.5 ns, so that no comparison falls on a CLK or EN edge
  // (both change on whole nanoseconds); the model updates at the edge itself.
  initial begin
    #5.5;
    forever begin
      expect_eq("pd", pd, ~en);
      expect_eq("sen", sen, m_run);
      expect_eq("pre", pre, ~m_run);
      expect_eq("ready", ready, m_rdy);
      expect_eq("clka", clka, clk & m_run);
      #10;
    end
  end

  // R7: the release edge of sen comes >= 2 whole periods after EN rose.
  always @(posedge sen) begin
    checks++;
    if ($realtime - t_en_rise < 2 * PERIOD) begin
      failures++;
      $display("FAIL at %0t ns: release %0t ns after EN, under two periods", $realtime,
               $realtime - t_en_rise);
    end
  end

  int seed = SEED;
  initial begin
    #1 en = 1'b0;
    // EN just before and just after CLK rises (worst cases of the synchroniser), then random.
    #(PERIOD * 3.5 - 3 - 1) en = 1'b1;   // 3 ns before a rise
    #(PERIOD * 8) en = 1'b0;
    #(PERIOD * 3 + 3 + 5) en = 1'b1; // 5 ns after a rise
    #(PERIOD * 8) en = 1'b0;
    repeat (60) begin
      #($urandom(seed) % 9000 + 7) en = ~en;
    end
    #(PERIOD * 10);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
