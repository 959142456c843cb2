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
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // Release flop. It sets one CLK rise after the synchroniser, so the bias has had at least two
  // whole periods and the first analog phase after release is a whole sample phase.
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

  // Ready on the following CLK fall
  always_ff @(negedge clk or negedge en) begin
    if (!en) rdy <= 1'b0;
    else rdy <= run;
  end

  // Outputs
  // pd bypasses the flops so that the bias starts while EN is still being synchronised.
  // clka is gated by the release flop, so no analog clock toggles in power-down or during the wait.
  assign pd    = ~en;
  assign sen   = run;
  assign pre   = ~run;
  assign clka  = clk & run;
  assign ready = rdy;
endmodule
