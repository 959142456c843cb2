// ----------------------------------------------------------------------------------------------
// kaus2d_seq_tb.sv  Self-checking testbench of kaus2d_seq
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module kaus2d_seq_tb;
  parameter int unsigned WAIT_CYCLES = 0;
  parameter int SEED = 20261224;
  localparam real PERIOD = 1000.0;

  // EN goes from unknown to low at 1 ns, as at power-up
  logic clk = 1'b0, en = 1'bx;
  wire clka, pd, pre, sen, ready;
  kaus2d_seq #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
      .clk(clk), .en(en), .clka(clka), .pd(pd), .pre(pre), .sen(sen), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;

  // Cycle model, independent of the RTL. Release comes on the (3 + WAIT_CYCLES)th CLK rise seen
  // with EN high, two to synchronise and one to release, and ready at the next fall.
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

  // Comparison
  int failures = 0, checks = 0;
  task automatic expect_eq(string name, logic got, logic want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t ns: %s = %b, model %b", $realtime, name, got, want);
    end
  endtask

  // The 10 ns grid is offset by 5.5 ns so that no comparison falls on a CLK or EN edge, because
  // both change on whole nanoseconds and the model updates at the edge itself.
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

  // Release at least two whole periods after EN rose
  always @(posedge sen) begin
    checks++;
    if ($realtime - t_en_rise < 2 * PERIOD) begin
      failures++;
      $display("FAIL at %0t ns: release %0t ns after EN, under two periods", $realtime,
               $realtime - t_en_rise);
    end
  end

  // Stimulus
  int seed = SEED;
  initial begin
    #1 en = 1'b0;
    // EN 3 ns before and 5 ns after a CLK rise, the synchroniser's worst cases, then at random
    #(PERIOD * 3.5 - 3 - 1) en = 1'b1;
    #(PERIOD * 8) en = 1'b0;
    #(PERIOD * 3 + 3 + 5) en = 1'b1;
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
