// =============================================================================
// model_sweep_tb.sv    Settled budiq_model over VC and frequency
// =============================================================================

`timescale 1ns/1ps

// Icarus passes only a literal into a string parameter, so the file comes
// in as a macro (iverilog -DMODEL_PARAMS='"path"')
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "budiq_model.params"
`endif

module model_sweep_tb;

  logic bias_en = 1'b0;
  logic pre     = 1'b0;
  real  vc      = 0.6;
  real  freq    = 5.2e9;
  real  gain_i_db, gain_q_db, phase_deg, irr_db;

  budiq_model #(.PARAMS(`MODEL_PARAMS)) dut (.*);

  // Wake with precharge, settle, then one line a point:
  // "point VC FREQUENCY GAIN_I GAIN_Q PHASE IRR". Precharge closes for 40 ns
  // after each VC step, so that the varactor's gate follows within a few ns
  // instead of through its 49 kohm, and opens again before the points are
  // taken, because the closed switches load the RF.
  initial begin
    real vc_low, vc_high, vc_step, f_low, f_high, f_step;
    if (!($value$plusargs("vc_low=%f", vc_low) && $value$plusargs("vc_high=%f", vc_high) &&
          $value$plusargs("vc_step=%f", vc_step) && $value$plusargs("f_low=%f", f_low) &&
          $value$plusargs("f_high=%f", f_high) && $value$plusargs("f_step=%f", f_step)))
      $fatal(1, "model_sweep_tb: give +vc_low= +vc_high= +vc_step= +f_low= +f_high= +f_step=");
    if (vc_step <= 0 || f_step <= 0) $fatal(1, "model_sweep_tb: the steps must be positive");

    vc = vc_low;
    #10 bias_en = 1'b1;
    #60 pre = 1'b1;
    #80 pre = 1'b0;
    #2000;

    for (real v = vc_low; v <= vc_high + vc_step / 100; v = v + vc_step) begin
      vc  = v;
      pre = 1'b1;
      #40 pre = 1'b0;
      #1;
      for (real f = f_low; f <= f_high + f_step / 100; f = f + f_step) begin
        freq = f;
        #1;
        $display("point %.4f %.6g %.6g %.6g %.6g %.6g", v, f, gain_i_db, gain_q_db, phase_deg, irr_db);
      end
    end
    $finish;
  end

endmodule
