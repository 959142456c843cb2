// ----------------------------------------------------------------------------------------------
// kaus2d_seq.sv  Wake-up sequencer of the kaus2d sample-and-hold
// ----------------------------------------------------------------------------------------------
module kaus2d_seq #(
    parameter int unsigned WAIT_CYCLES = 0  // extra bias wait, in CLK periods
) (
    input  logic clk,
    input  logic en,
    output logic clka,
    output logic pd,
    output logic pre,
    output logic sen,
    output logic ready
);
  logic sync1, sync2;
  logic run;
  logic rdy;

  // EN synchroniser
  // The first flop takes EN on the CLK fall and the second on the rise after it, so each flop has
  // half a period to resolve and a release on that rise starts with a whole sample phase.
  always_ff @(negedge clk or negedge en) begin
    if (!en) sync1 <= 1'b0;
    else sync1 <= 1'b1;
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) sync2 <= 1'b0;
    else sync2 <= sync1;
  end

  // Release
  if (WAIT_CYCLES == 0) begin : g_nowait
    assign run = sync2;
  end else begin : g_wait
    localparam int W = $clog2(WAIT_CYCLES + 1);
    logic [W-1:0] count;
    logic released;
    always_ff @(posedge clk or negedge en) begin
      if (!en) begin
        count    <= '0;
        released <= 1'b0;
      end else if (sync2 && !released) begin
        if (count == W'(WAIT_CYCLES - 1)) released <= 1'b1;
        else count <= count + 1'b1;
      end
    end
    assign run = released;
  end

  // Ready on the following CLK fall
  always_ff @(negedge clk or negedge en) begin
    if (!en) rdy <= 1'b0;
    else rdy <= run;
  end

  // Outputs
  // pd bypasses the flops so that the bias starts while EN is still being synchronised.
  // clka is gated by the release, so no analog clock toggles in power-down or during the wait.
  assign pd    = ~en;
  assign sen   = run;
  assign pre   = ~run;
  assign clka  = clk & run;
  assign ready = rdy;
endmodule
