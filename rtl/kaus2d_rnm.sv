// ----------------------------------------------------------------------------------------------
// kaus2d_rnm.sv  Real-number view of the kaus2d sample-and-hold
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// The parameter file is read inside the module, so each corner's file can be named at compile time
// (iverilog -DKAUS2D_RNM_PARAMS='"path/file.svh"'), because Icarus takes no array parameters.
`ifndef KAUS2D_RNM_PARAMS
`define KAUS2D_RNM_PARAMS "kaus2d_rnm_tt.svh"
`endif

module kaus2d_rnm #(
    parameter int unsigned WAIT_CYCLES   = 0,      // extra bias wait, in CLK periods
    parameter real         READ_DELAY_NS = 450.0,  // held value read after the hold starts
    parameter int          ITERATIONS    = 20      // fixed-point steps of the held output
) (
    input  real  vin,
    input  real  vinn,
    input  real  vcm,
    output real  outp,
    output real  outn,
    input  logic clk,
    input  logic en,
    output logic ready
);
`include `KAUS2D_RNM_PARAMS

  // ============================================================================================
  // OTA transfer and gain
  // ============================================================================================

  // Vid(Vout), linear between the measured points. Outside them the end point is used and an
  // error is reported, because the measured transfer says nothing of a saturated OTA.
  function automatic real ota_input(input real vout);
    int i;
    if (vout < ota_vod[0] || vout > ota_vod[OTA_POINTS-1]) begin
      $error("kaus2d_rnm: output %g V outside the OTA's measured transfer", vout);
      return (vout < ota_vod[0]) ? ota_vid[0] : ota_vid[OTA_POINTS-1];
    end
    i = 0;
    while (i < OTA_POINTS - 2 && vout > ota_vod[i+1]) i++;
    return ota_vid[i] + (vout - ota_vod[i]) * (ota_vid[i+1] - ota_vid[i])
           / (ota_vod[i+1] - ota_vod[i]);
  endfunction

  // A(Vout) = Vout / (Vid(Vout) - Vid(0)), and its small-signal value at zero output
  function automatic real open_loop_gain(input real vout);
    if (vout < 1e-6 && vout > -1e-6) return A_ZERO;
    return vout / (ota_input(vout) - ota_input(0.0));
  endfunction

  // ============================================================================================
  // Held output
  // ============================================================================================

  // Verr,net(level): the held error of the switch network and its clocks with an ideal amplifier,
  // measured in single-ended use, linear between the measured levels. Beyond the end levels the
  // end values are held, and more than 10 mV beyond them is reported.
  function automatic real network_error(input real level);
    int i;
    if (level < net_v[0] - 0.01 || level > net_v[NET_POINTS-1] + 0.01)
      $error("kaus2d_rnm: level %g V outside the network's measured levels", level);
    if (level <= net_v[0]) return net_err[0];
    if (level >= net_v[NET_POINTS-1]) return net_err[NET_POINTS-1];
    i = 0;
    while (i < NET_POINTS - 2 && level > net_v[i+1]) i++;
    return net_err[i] + (level - net_v[i]) * (net_err[i+1] - net_err[i])
           / (net_v[i+1] - net_v[i]);
  endfunction

  // Vout = (G_I (Vin - VINN) + Verr,net + Vos,out) / (1 + 1/(A beta)), G_I = C_I/C_F, with A
  // taken at Vout itself
  function automatic real held_output(input real level);
    real ideal, vout;
    ideal = GAIN_IDEAL * level + network_error(level) + VOS_OUT;
    vout = ideal;
    repeat (ITERATIONS) vout = ideal / (1.0 + 1.0 / (open_loop_gain(vout) * BETA));
    return vout;
  endfunction

  // Slew at SLEW_RATE until the error is SR tau, then exp(-t beta omega_u). The outputs are shorted
  // in the sample phase, so every hold steps from zero.
  function automatic real settled(input real target, input real t);
    real tau, step, linear, t_slew, error;
    tau  = 1.0 / (BETA * OMEGA_U);
    step = (target < 0.0) ? -target : target;
    linear = SLEW_RATE * tau;
    if (step <= linear) begin
      t_slew = 0.0;
      error  = step;
    end else begin
      t_slew = (step - linear) / SLEW_RATE;
      error  = linear;
    end
    if (t <= t_slew) error = step - SLEW_RATE * t;
    else error = error * $exp(-(t - t_slew) / tau);
    return (target < 0.0) ? target + error : target - error;
  endfunction

  // ============================================================================================
  // Wake-up
  // ============================================================================================

  // EN low clears at once. EN is taken in on a CLK fall and released on the next CLK rise (after
  // WAIT_CYCLES more), and READY follows at the next CLK fall, as in kaus2d_seq.
  int unsigned rises = 0;
  logic taken = 1'b0;
  logic run = 1'b0;

  initial ready = 1'b0;

  always @(negedge clk or negedge en) begin
    if (!en) taken = 1'b0;
    else taken = 1'b1;
  end

  always @(posedge clk or negedge en) begin
    if (!en) begin
      rises = 0;
      run   = 1'b0;
    end else if (taken && !run) begin
      rises++;
      run = (rises >= 1 + WAIT_CYCLES);
    end
  end

  always @(negedge clk or negedge en) begin
    if (!en) ready <= 1'b0;
    else ready <= run;
  end

  // ============================================================================================
  // Sample and hold
  // ============================================================================================

  real held = 0.0;
  int unsigned hold_count = 0;

  // Power-down clears the held value and drops any hold in progress
  always @(negedge en) begin
    hold_count++;
    held = 0.0;
  end

  // A hold starts at each CLK fall after release, with the input of that instant. Its value is
  // read READ_DELAY_NS later, or at the CLK rise that ends a shorter hold.
  always @(negedge clk) begin
    if (run) begin : hold
      int unsigned this_hold;
      real target, t_start;
      hold_count++;
      this_hold = hold_count;
      target    = held_output(vin - vinn);
      t_start   = $realtime;
      fork
        #(READ_DELAY_NS);
        @(posedge clk);
      join_any
      disable fork;
      if (hold_count == this_hold) held = settled(target, ($realtime - t_start) * 1e-9);
    end
  end

  // Outputs
  assign outp = vcm + held / 2.0;
  assign outn = vcm - held / 2.0;
endmodule
