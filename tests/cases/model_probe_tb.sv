// =============================================================================
// model_probe_tb.sv    budiq_model's outputs at chosen times, for the tests
// =============================================================================

`timescale 1ns/1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "budiq_model.params"
`endif

module model_probe_tb;

  logic bias_en = 1'b0;
  logic pre     = 1'b0;
  real  vc      = 0.6;
  real  freq    = 5.2e9;
  real  gain_i_db, gain_q_db, phase_deg, irr_db;

  budiq_model #(.PARAMS(`MODEL_PARAMS)) dut (.*);

  // +wake=1 raises bias_en at 10 ns, and +pre=1 adds precharge from 70 to
  // 150 ns, as benches/model_settle.sp does
  initial begin
    int wake, with_pre;
    if (!$value$plusargs("wake=%d", wake)) wake = 1;
    if (!$value$plusargs("pre=%d", with_pre)) with_pre = 1;
    if ($value$plusargs("vc=%f", vc)) ;
    if ($value$plusargs("freq=%f", freq)) ;
    #10 bias_en = wake != 0;
    #60 pre = with_pre != 0;
    #80 pre = 1'b0;
  end

  // "at TIME GAIN_I GAIN_Q PHASE IRR" at 5, 100, 195 and 1500 ns
  task automatic show();
    $display("at %0.0f %.6g %.6g %.6g %.6g", $realtime, gain_i_db, gain_q_db, phase_deg, irr_db);
  endtask

  initial begin
    #5    show();
    #95   show();
    #95   show();
    #1305 show();
    $finish;
  end

endmodule
