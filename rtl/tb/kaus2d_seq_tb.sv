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

  // Cycle model, independent of the RTL. EN is taken on the first CLK fall seen with EN high,
  // release comes on the (1 + WAIT_CYCLES)th CLK rise after that fall, and ready at the next fall.
  int rises = 0;
  logic m_taken = 1'b0, m_run = 1'b0, m_rdy = 1'b0;
  realtime t_en_rise = 0, t_clk_rise = 0;
  always @(posedge en) t_en_rise = $realtime;
  always @(negedge en) begin rises = 0; m_taken = 1'b0; m_run = 1'b0; m_rdy = 1'b0; end
  always @(posedge clk) begin
    t_clk_rise = $realtime;
    if (en && m_taken && !m_run) begin
      rises++;
      if (rises >= 1 + WAIT_CYCLES) m_run = 1'b1;
    end
  end
  always @(negedge clk) if (en) begin
    m_rdy = m_run;
    m_taken = 1'b1;
  end

  // Comparison
  int failures = 0, checks = 0;
  task automatic expect_eq(string name, logic got, logic want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0.1f ns: %s is %b, model %b", $realtime, name, got, want);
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

  // Release at least half a period after EN rose, on a CLK rise, so the first phase is a whole
  // sample phase
  always @(posedge sen) begin
    checks++;
    if ($realtime - t_en_rise < PERIOD / 2) begin
      failures++;
      $display("FAIL at %0.1f ns: release %0.1f ns after EN, under half a period", $realtime,
               $realtime - t_en_rise);
    end
    checks++;
    if (clk !== 1'b1 || $realtime != t_clk_rise) begin
      failures++;
      $display("FAIL at %0.1f ns: release away from a CLK rise, so the first sample phase is short",
               $realtime);
    end
  end

  // EN at fixed phases of CLK, in ns from a CLK fall, then at random from a fixed seed
  int offsets[] = '{-499, -400, -250, -100, -10, -5, -3, -2, -1, 1, 2, 3, 5, 10, 100, 250, 400,
                    499, 500, 501, 750, 997, 999};
  int seed = SEED;
  initial begin
    #1 en = 1'b0;
    foreach (offsets[i]) begin
      @(negedge clk);
      #(PERIOD + offsets[i]) en = 1'b1;
      #(PERIOD * (4 + WAIT_CYCLES) + 37 * i) en = 1'b0;
      #(PERIOD * 2 + 1);
    end
    repeat (60) begin
      #($urandom(seed) % 9000 + 7) en = ~en;
    end
    #(PERIOD * 10);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
