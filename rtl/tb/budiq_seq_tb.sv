// =============================================================================
// budiq_seq_tb.sv    Sequencer testbench with the real-number model
// =============================================================================

`timescale 1ns/100fs

// Icarus 13 cannot hand a parameter on to a string-typed parameter, so the
// model's file is a macro that expands to a literal.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/budiq_model_typical.params"
`endif

module budiq_seq_tb;

  localparam real PERIOD       = 10.0;
  localparam real HALF         = PERIOD / 2;
  localparam real SETTLE       = 0.0001;
  localparam real TOLERANCE    = 0.001;
  localparam real SAMPLE       = 0.5;
  localparam real FREQUENCY    = 5.2e9;
  localparam real WAKE_LIMIT   = 300.0;
  localparam real GAIN_WINDOW  = 1.0;
  localparam real PHASE_WINDOW = 2.0;
  localparam real IRR_MIN      = 30.0;

  localparam int SYNC_CYCLES  = 2;
  localparam int BIAS_CYCLES  = 1;
  localparam int PRE_CYCLES   = 17;
  localparam int READY_CYCLES = 4;

  // ---------------------------------------------------------------------------
  // Sequencer and model
  // ---------------------------------------------------------------------------

  logic clk, rst_n, pd;
  logic clock_on = 1'b0;
  wire  bias_en, pre, ready;
  real  vc = 0.6;
  real  freq = FREQUENCY;
  real  gain_i_db, gain_q_db, phase_deg, irr_db;

  budiq_seq dut (.*);

  budiq_model #(.PARAMS(`MODEL_PARAMS)) model (.*);

  wire gated_clk = dut.clock_gate.GCLK;

  // The clock toggles on a 5 ns grid, so a stop and restart keeps its phase.
  initial begin
    clk = 1'bx;
    forever begin
      #(HALF);
      if (clock_on)
        clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Check bookkeeping
  // ---------------------------------------------------------------------------

  int    checks = 0, failures = 0, case_checks = 0, case_failures = 0;
  string case_name = "power-up";
  bit    monitors_on = 1'b0;

  function automatic void check(input bit pass, input string what);
    checks++;
    case_checks++;
    if (!pass) begin
      failures++;
      case_failures++;
      $display("MISS %s: %s at %0.4f ns", case_name, what, $realtime);
    end
  endfunction

  function automatic bit near(input real value, input real expected);
    return value >= expected - TOLERANCE && value <= expected + TOLERANCE;
  endfunction

  // ---------------------------------------------------------------------------
  // Settling against the model
  // ---------------------------------------------------------------------------

  bit  reference_taken = 1'b0, wake_open = 1'b0;
  real final_gain_i, final_gain_q, final_phase, final_irr;
  real worst_gain_i, worst_gain_q, worst_phase, least_irr;
  real worst_gain_i_at, worst_gain_q_at, worst_phase_at, least_irr_at;
  real ready_rise = -1.0;

  function automatic real phase_offset(input real phase, input real reference);
    real difference;
    difference = phase - reference;
    if (!(difference > -1.0e6 && difference < 1.0e6))
      return 1.0e9;
    while (difference > 180.0)
      difference -= 360.0;
    while (difference < -180.0)
      difference += 360.0;
    return difference < 0.0 ? -difference : difference;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic void open_wake();
    wake_open    = 1'b1;
    worst_gain_i = 0.0;
    worst_gain_q = 0.0;
    worst_phase  = 0.0;
    least_irr    = 1.0e9;
  endfunction

  // A NaN fails every comparison, so each test below is written to catch it.
  function automatic void sample_model();
    real since, deviation;
    since = $realtime - ready_rise;
    deviation = magnitude(gain_i_db - final_gain_i);
    if (!(deviation <= worst_gain_i)) begin
      worst_gain_i    = deviation;
      worst_gain_i_at = since;
    end
    deviation = magnitude(gain_q_db - final_gain_q);
    if (!(deviation <= worst_gain_q)) begin
      worst_gain_q    = deviation;
      worst_gain_q_at = since;
    end
    deviation = phase_offset(phase_deg, final_phase);
    if (!(deviation <= worst_phase)) begin
      worst_phase    = deviation;
      worst_phase_at = since;
    end
    if (!(irr_db >= least_irr)) begin
      least_irr    = irr_db;
      least_irr_at = since;
    end
  endfunction

  function automatic void judge_wake();
    if (!wake_open)
      return;
    wake_open = 1'b0;
    check(worst_gain_i <= GAIN_WINDOW,
          $sformatf("gain to I %0.3f dB off its final value %0.1f ns after ready",
                    worst_gain_i, worst_gain_i_at));
    check(worst_gain_q <= GAIN_WINDOW,
          $sformatf("gain to Q %0.3f dB off its final value %0.1f ns after ready",
                    worst_gain_q, worst_gain_q_at));
    check(worst_phase <= PHASE_WINDOW,
          $sformatf("phase %0.3f degrees off its final value %0.1f ns after ready",
                    worst_phase, worst_phase_at));
    check(least_irr >= IRR_MIN,
          $sformatf("image rejection %0.2f dB %0.1f ns after ready",
                    least_irr, least_irr_at));
  endfunction

  initial forever begin
    #(SAMPLE);
    if (wake_open && ready === 1'b1)
      sample_model();
  end

  // ---------------------------------------------------------------------------
  // Power-down, reset and the wake-up schedule
  // ---------------------------------------------------------------------------

  wire held = pd !== 1'b0 || rst_n !== 1'b1;
  wire #(SETTLE) pd_before = pd;

  logic seen_held = 1'b1, seen_bias = 1'b0, seen_pre = 1'b0, seen_ready = 1'b0;
  real  release_time = -1.0, bias_rise = -1.0, pre_rise = -1.0, pre_fall = -1.0;

  function automatic void follow_outputs(input real now);
    if (held !== seen_held) begin
      if (held) begin
        judge_wake();
        bias_rise  = -1.0;
        pre_rise   = -1.0;
        pre_fall   = -1.0;
        ready_rise = -1.0;
        check(bias_en === 1'b0 && pre === 1'b0 && ready === 1'b0,
              $sformatf("outputs %b%b%b not cleared at once", bias_en, pre, ready));
      end else
        release_time = now;
    end else if (held) begin
      check(bias_en === 1'b0 && pre === 1'b0 && ready === 1'b0,
            $sformatf("outputs %b%b%b changed in power-down or reset", bias_en, pre, ready));
    end

    if (!held && bias_en !== seen_bias) begin
      if (bias_en === 1'b1) begin
        check(release_time >= 0.0
              && now - release_time >= SYNC_CYCLES * PERIOD - TOLERANCE
              && now - release_time <= (SYNC_CYCLES + 1) * PERIOD + TOLERANCE,
              $sformatf("bias_en %0.4f ns after the release", now - release_time));
        bias_rise = now;
      end else
        check(1'b0, $sformatf("bias_en went to %b while awake", bias_en));
    end

    if (!held && pre !== seen_pre) begin
      if (pre === 1'b1) begin
        check(bias_rise >= 0.0 && near(now - bias_rise, BIAS_CYCLES * PERIOD),
              $sformatf("pre %0.4f ns after bias_en", now - bias_rise));
        pre_rise = now;
      end else if (pre === 1'b0) begin
        check(pre_rise >= 0.0 && near(now - pre_rise, PRE_CYCLES * PERIOD),
              $sformatf("pre high for %0.4f ns", now - pre_rise));
        pre_fall = now;
      end else
        check(1'b0, "pre unknown while awake");
    end

    if (!held && ready !== seen_ready) begin
      if (ready === 1'b1) begin
        check(pre_fall >= 0.0 && near(now - pre_fall, READY_CYCLES * PERIOD),
              $sformatf("ready %0.4f ns after pre fell", now - pre_fall));
        check(now - release_time <= WAKE_LIMIT,
              $sformatf("ready %0.4f ns after the release", now - release_time));
        ready_rise = now;
        if (reference_taken) begin
          open_wake();
          sample_model();
        end
      end else
        check(1'b0, $sformatf("ready went to %b while awake", ready));
    end

    seen_held  = held;
    seen_bias  = bias_en;
    seen_pre   = pre;
    seen_ready = ready;
  endfunction

  always @(bias_en or pre or ready or held) begin
    #(SETTLE);
    if (monitors_on)
      follow_outputs($realtime - SETTLE);
  end

  // ---------------------------------------------------------------------------
  // Gated clock
  // ---------------------------------------------------------------------------

  // The gate's latch holds a high phase that began before pd, so its fall may
  // follow pd. A high phase cut short by the clear cannot clock a flip-flop,
  // because the same clear holds them all, so it is printed and not judged.
  // Zero-delay RTL makes one when rst_n falls exactly on a rising edge.
  real gated_rise = -1.0e9, gated_fall = -1.0e9;
  int  cut_pulses = 0;

  always @(gated_clk) if (monitors_on) begin
    if (gated_clk === 1'b1) begin
      check(!(pd === 1'b1 && pd_before === 1'b1), "gated clock rose with pd high");
      check($realtime - gated_fall >= HALF - TOLERANCE,
            $sformatf("gated clock low for %0.4f ns", $realtime - gated_fall));
      gated_rise = $realtime;
    end else if (gated_clk === 1'b0) begin
      if (held && $realtime - gated_rise < HALF - TOLERANCE) begin
        cut_pulses++;
        $display("note %s: gated clock high for %0.4f ns, cut by the clear at %0.4f ns",
                 case_name, $realtime - gated_rise, $realtime);
      end else
        check($realtime - gated_rise >= HALF - TOLERANCE,
              $sformatf("gated clock high for %0.4f ns", $realtime - gated_rise));
      gated_fall = $realtime;
    end else
      check(1'b0, "gated clock unknown");
  end

  always @(negedge clk) if (monitors_on && pd === 1'b1) begin
    #(SETTLE);
    check(gated_clk === 1'b0, "gated clock still high after the clock fell with pd high");
  end

  // ---------------------------------------------------------------------------
  // Case tables
  // ---------------------------------------------------------------------------

  string stage_names     [0:4]  = '{"synchroniser", "bias wait", "precharge", "ready wait", "ready"};
  real   mid_cycle       [0:4]  = '{11.7, 23.3, 33.3, 13.3, 53.3};
  real   on_edge         [0:4]  = '{16.7, 30.0, 40.0, 20.0, 50.0};
  real   pulse_width     [0:4]  = '{0.01, 0.5, 3.0, 5.0, 9.9};
  string levels          [0:1]  = '{"low", "high"};
  string places          [0:2]  = '{"clock high", "clock low", "across a rising edge"};
  string causes          [0:1]  = '{"pd", "rst_n falling"};
  string alignments      [0:1]  = '{"mid-cycle", "on a rising edge"};
  real   release_offsets [0:14] = '{-1.0, -0.3, -0.1, -0.01, -0.001, 0.0, 0.001, 0.01,
                                    0.1, 0.3, 1.0, 4.99, 5.0, 5.01, 7.5};

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  task automatic begin_case(input string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
  endtask

  task automatic end_case();
    judge_wake();
    if (case_failures == 0)
      $display("case %s: passed, %0d checks", case_name, case_checks);
    else
      $display("case %s: MISSED %0d of %0d checks", case_name, case_failures, case_checks);
  endtask

  // A negative offset lands that far ahead of the next rising edge.
  task automatic at_clock(input real offset);
    @(posedge clk);
    if (offset > 0.0)
      #(offset);
    else if (offset < 0.0)
      #(PERIOD + offset);
  endtask

  task automatic stop_clock(input logic level);
    while (clk !== level)
      @(clk);
    clock_on = 1'b0;
  endtask

  task automatic start_clock();
    clock_on = 1'b1;
  endtask

  task automatic wait_ready(input real released, input real hold);
    while (ready !== 1'b1 && $realtime - released < WAKE_LIMIT + PERIOD)
      #(1.0);
    check(ready === 1'b1, "ready never rose");
    #(hold);
  endtask

  task automatic release_pd(input real offset, input real hold);
    at_clock(offset);
    pd = 1'b0;
    wait_ready($realtime, hold);
  endtask

  task automatic release_reset(input real offset, input real hold);
    at_clock(offset);
    rst_n = 1'b1;
    wait_ready($realtime, hold);
  endtask

  task automatic pd_with_clock_stopped(input logic level);
    stop_clock(level);
    #(2.0);
    pd = 1'b1;
    #(2 * SETTLE);
    check(bias_en === 1'b0 && pre === 1'b0 && ready === 1'b0, "outputs held with the clock stopped");
    #(50.0);
    start_clock();
    #(40.0);
    release_pd(4.1, 100.0);
  endtask

  task automatic fresh_wake();
    pd = 1'b1;
    #(30.0);
    at_clock(3.3);
    pd = 1'b0;
  endtask

  task automatic wait_stage(input int stage);
    bit reached;
    reached = stage == 0;
    if (!reached) begin
      fork
        begin
          case (stage)
            1:       @(posedge bias_en);
            2:       @(posedge pre);
            3:       @(negedge pre);
            default: @(posedge ready);
          endcase
          reached = 1'b1;
        end
        #(WAKE_LIMIT + PERIOD);
      join_any
      disable fork;
    end
    check(reached, $sformatf("%s never began", stage_names[stage]));
  endtask

  // ---------------------------------------------------------------------------
  // Trim and settled reference
  // ---------------------------------------------------------------------------

  task automatic scan_vc(input real start, input real stop, input real step,
                         inout real best_vc, inout real best_irr);
    for (real level = start; level <= stop + step / 2; level += step) begin
      vc = level;
      #(500.0);
      if (irr_db > best_irr) begin
        best_irr = irr_db;
        best_vc  = level;
      end
    end
  endtask

  task automatic trim();
    real best_vc, best_irr;
    best_vc  = 0.6;
    best_irr = -1.0e9;
    scan_vc(0.1, 1.1, 0.05, best_vc, best_irr);
    scan_vc(best_vc - 0.05, best_vc + 0.05, 0.005, best_vc, best_irr);
    vc = best_vc;
    #(3000.0);
    final_gain_i    = gain_i_db;
    final_gain_q    = gain_q_db;
    final_phase     = phase_deg;
    final_irr       = irr_db;
    reference_taken = 1'b1;
    $display("reference at vc %0.3f V, %0.3f GHz: gain I %0.3f dB, Q %0.3f dB, phase %0.3f deg, image rejection %0.2f dB",
             vc, freq / 1.0e9, final_gain_i, final_gain_q, final_phase, final_irr);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    rst_n = 1'bx;
    pd    = 1'bx;

    // Supply ramp with pd high
    begin_case("pd high through power-up, clock stopped, reset unknown");
    #(1.0);
    pd          = 1'b1;
    clk         = 1'b0;
    monitors_on = 1'b1;
    #(2 * SETTLE);
    check(bias_en === 1'b0 && pre === 1'b0 && ready === 1'b0,
          $sformatf("outputs %b%b%b after pd with no clock edge", bias_en, pre, ready));
    #(40.0);
    start_clock();
    #(60.0);
    rst_n = 1'b1;
    #(40.0);
    release_pd(3.3, 100.0);
    end_case();

    begin_case("trim");
    trim();
    end_case();

    // Ordinary wake-up
    begin_case("wake from reset");
    at_clock(2.1);
    rst_n = 1'b0;
    #(30.0);
    release_reset(2.7, 150.0);
    end_case();

    // pd with the clock stopped
    for (int level = 0; level < 2; level++) begin
      begin_case($sformatf("pd at ready with the clock stopped %s", levels[level]));
      pd_with_clock_stopped(level[0]);
      end_case();
    end

    begin_case("pd in precharge with the clock stopped low");
    fresh_wake();
    wait_stage(2);
    #(33.3);
    pd_with_clock_stopped(1'b0);
    end_case();

    // pd shorter than a period
    foreach (pulse_width[index]) begin
      real width;
      width = pulse_width[index];
      for (int place = 0; place < 3; place++) begin
        begin_case($sformatf("pd pulse of %0.2f ns at ready, %s", width, places[place]));
        at_clock(place == 0 ? 1.0 : place == 1 ? 6.0 : -width / 2);
        pd = 1'b1;
        #(width);
        pd = 1'b0;
        wait_ready($realtime, 100.0);
        end_case();
      end
    end

    foreach (pulse_width[index]) begin
      begin_case($sformatf("pd pulse of %0.2f ns in precharge", pulse_width[index]));
      fresh_wake();
      wait_stage(2);
      #(31.0);
      pd = 1'b1;
      #(pulse_width[index]);
      pd = 1'b0;
      wait_ready($realtime, 100.0);
      end_case();
    end

    // pd and reset in each phase
    for (int by_reset = 0; by_reset < 2; by_reset++)
      for (int stage = 0; stage < 5; stage++)
        for (int aligned = 0; aligned < 2; aligned++) begin
          begin_case($sformatf("%s in %s, %s", causes[by_reset], stage_names[stage],
                               alignments[aligned]));
          fresh_wake();
          wait_stage(stage);
          #(aligned ? on_edge[stage] : mid_cycle[stage]);
          if (by_reset)
            rst_n = 1'b0;
          else
            pd = 1'b1;
          #(40.0);
          if (by_reset)
            release_reset(6.2, 100.0);
          else
            release_pd(6.2, 100.0);
          end_case();
        end

    // Release near a clock edge
    foreach (release_offsets[index]) begin
      begin_case($sformatf("release %+0.3f ns from a rising edge", release_offsets[index]));
      pd = 1'b1;
      #(30.0);
      release_pd(release_offsets[index], 60.0);
      end_case();
    end

    $display("gated clock pulses cut by the clear: %0d", cut_pulses);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
