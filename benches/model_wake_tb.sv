// =============================================================================
// model_wake_tb.sv    Wake-up and settled figures of budiq_model
// =============================================================================

`timescale 1ns/1ps

// Icarus passes only a literal into a string parameter, so the file comes
// in as a macro (iverilog -DMODEL_PARAMS='"path"')
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "budiq_model.params"
`endif

module model_wake_tb;

  // The sequencer RTL drives the model. pd rises at 1 ns, which clears it
  // (a value given at time 0 makes no edge), and is released at RELEASE_NS; the 100 MHz clock's first rising edge comes
  // 5 ns after the release, as in the wake bench. The record starts at the
  // release, one sample every SAMPLE ns.
  localparam real RELEASE_NS = 20.0;
  localparam real HALF_NS    = 5.0;
  localparam real STOP_NS    = 1000.0;
  localparam real SAMPLE     = 0.5;
  localparam int  SAMPLES    = 2000;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic pd    = 1'b0;
  wire  bias_en, pre, ready;
  real  vc    = 0.6;
  real  freq  = 5.2e9;
  real  gain_i_db, gain_q_db, phase_deg, irr_db;

  budiq_seq seq (.*);

  budiq_model #(.PARAMS(`MODEL_PARAMS)) dut (.*);

  real record_i [SAMPLES];
  real record_q [SAMPLES];
  real record_p [SAMPLES];
  real record_r [SAMPLES];

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  always #(HALF_NS) clk = ~clk;

  initial begin
    if (!$value$plusargs("vc=%f", vc)) $fatal(1, "model_wake_tb: no +vc= given");
    if ($value$plusargs("freq=%f", freq)) ;
    #1 pd = 1'b1;
    #(RELEASE_NS - 1) pd = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Record and figures
  // ---------------------------------------------------------------------------

  real ready_ns = -1.0;
  always @(posedge ready) if (ready_ns < 0) ready_ns = $realtime - RELEASE_NS;

  initial begin
    real off_phase, settle, irr_worst;
    int  ready_at;

    #(RELEASE_NS);
    for (int n = 0; n < SAMPLES; n++) begin
      #(SAMPLE);
      record_i[n] = gain_i_db;
      record_q[n] = gain_q_db;
      record_p[n] = phase_deg;
      record_r[n] = irr_db;
    end

    // Settled means no change over the last 100 ns
    if ($abs(record_i[SAMPLES - 1] - record_i[SAMPLES - 201]) > 0.01 ||
        $abs(record_q[SAMPLES - 1] - record_q[SAMPLES - 201]) > 0.01 ||
        $abs(record_p[SAMPLES - 1] - record_p[SAMPLES - 201]) > 0.01)
      $fatal(1, "model_wake_tb: the model has not settled by %0.0f ns", STOP_NS);

    settle = 0.0;
    for (int n = 0; n < SAMPLES; n++) begin
      off_phase = record_p[n] - record_p[SAMPLES - 1];
      if ($abs(record_i[n] - record_i[SAMPLES - 1]) > 1.0 || $abs(record_q[n] - record_q[SAMPLES - 1]) > 1.0 ||
          $abs(off_phase) > 2.0)
        settle = (n + 1) * SAMPLE;
    end

    if (ready_ns < 0) $fatal(1, "model_wake_tb: ready did not rise within %0.0f ns", STOP_NS);
    if (bias_en !== 1'b1 || pre !== 1'b0 || ready !== 1'b1)
      $fatal(1, "model_wake_tb: the sequencer ends in %b%b%b, not awake", bias_en, pre, ready);
    ready_at  = $rtoi(ready_ns / SAMPLE) - 1;
    irr_worst = record_r[ready_at];
    for (int n = ready_at; n < SAMPLES; n++) if (record_r[n] < irr_worst) irr_worst = record_r[n];

    $display("model_gain_i_db = %.6g", record_i[SAMPLES - 1]);
    $display("model_gain_q_db = %.6g", record_q[SAMPLES - 1]);
    $display("model_phase_deg = %.6g", record_p[SAMPLES - 1]);
    $display("model_irr_db = %.6g", record_r[SAMPLES - 1]);
    $display("model_settle_ns = %.6g", settle);
    $display("model_irr_ready_db = %.6g", irr_worst);
    $display("model_ready_ns = %.6g", ready_ns);
    $finish;
  end

endmodule
