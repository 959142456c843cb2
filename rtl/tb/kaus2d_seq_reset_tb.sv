// ----------------------------------------------------------------------------------------------
// kaus2d_seq_reset_tb.sv  Reset test of kaus2d_seq from unknown flops
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module kaus2d_seq_reset_tb;
  logic clk = 1'b0, en;
  wire clka, pd, pre, sen, ready;
  kaus2d_seq dut (.clk(clk), .en(en), .clka(clka), .pd(pd), .pre(pre), .sen(sen), .ready(ready));
  always #500 clk = ~clk;

  // Every output must be known and at its reset level 5 ns after EN falls, for ten periods
  int unknown = 0, wrong = 0;
  wire [4:0] outs = {clka, pd, pre, sen, ready};
  initial begin
    en = 1'bx;
    #100 en = 1'b0;
    #5;
    repeat (1000) begin
      for (int i = 0; i < 5; i++) if ($isunknown(outs[i])) unknown++;
      if (!$isunknown(outs) && outs !== 5'b01100) wrong++;
      #10;
    end
    if (wrong) $display("outputs known but not at their reset levels in %0d samples", wrong);
    $display("unknown_outputs = %0d", unknown + wrong);
    $finish;
  end
endmodule
