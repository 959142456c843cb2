// kaus2d_seq: wake-up sequencer of the kaus2d sample-and-hold (DVDD domain, sg13g2_stdcell).
//
// States OFF -> SYNC -> RUN (architecture section 4):
// - en low resets every flop asynchronously: pd = 1, pre = 1, sen = 0, ready = 0.
// - pd follows en at once (combinational, through the level shifter), so the bias starts while en is
//   synchronised by two flops on clk rising.
// - a third flop on clk rising (after WAIT_CYCLES more periods) sets sen = 1 and pre = 0: the bias has had
//   at least two whole clk periods (2.0 us at 1 MHz) since en rose, and the first analog phase after
//   release is a whole sample phase (review finding R7).
// - ready rises at the following clk fall, so every hold that begins with ready high is valid.
// - clka = clk & sen: no analog clock toggles in power-down or during the wait (review finding R8).
// The supplies must be in range before en rises: the sequencer counts clk edges, not the bias.
module kaus2d_seq #(
    parameter int unsigned WAIT_CYCLES = 0  // extra clk periods of bias wait before release
) (
    input  logic clk,
    input  logic en,
    output logic clka,
    output logic pd,
    output logic pre,
    output logic sen,
    output logic ready
);
  logic sync1, sync2;  // two-flop synchroniser of en
  logic run;           // release flop: sampling enabled, CMFB preset released
  logic rdy;           // ready, on the clk fall after release

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  if (WAIT_CYCLES == 0) begin : g_nowait
    always_ff @(posedge clk or negedge en) begin
      if (!en) run <= 1'b0;
      else if (sync2) run <= 1'b1;
    end
  end else begin : g_wait
    localparam int W = $clog2(WAIT_CYCLES + 1);
    logic [W-1:0] count;
    always_ff @(posedge clk or negedge en) begin
      if (!en) begin
        count <= '0;
        run   <= 1'b0;
      end else if (sync2) begin
        if (count == W'(WAIT_CYCLES)) run <= 1'b1;
        else count <= count + 1'b1;
      end
    end
  end

  always_ff @(negedge clk or negedge en) begin
    if (!en) rdy <= 1'b0;
    else rdy <= run;
  end

  assign pd    = ~en;
  assign sen   = run;
  assign pre   = ~run;
  assign clka  = clk & run;
  assign ready = rdy;
endmodule
