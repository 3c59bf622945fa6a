// ------------------------------------------------------------------------------------------------
// todlc_model.sv   Model runner, start-up and phase step
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_model;
  import todlc_model_pkg::*;

  localparam real TOLERANCE_S    = 10e-12;
  localparam real HOLD_S         = 1e-6;
  localparam real LOCK_MARGIN_S  = 2e-6;
  localparam real NOT_REACHED_US = 99.0;
  localparam int  MAX_SAMPLES    = 1 << 20;

  // ----------------------------------------------------------------------------------------------
  // Bench and logic signals
  // ----------------------------------------------------------------------------------------------
  logic       power        = 1'b0;
  real        vd_start     = 0.0;
  real        release_s    = 0.0;
  real        jitter_s     = 0.0;
  real        drift_ppm    = 0.0;
  logic       control_hold = 1'b0;
  logic       pulse_check  = 1'b1;
  logic       bypass       = 1'b0;

  logic       rst_n        = 1'b0;
  logic [1:0] reg_addr     = 2'd0;
  logic       reg_write    = 1'b0;
  logic [7:0] reg_wdata    = 8'd0;
  logic [7:0] reg_rdata;

  logic       logic_bias_en, logic_preset, logic_cp_en, logic_ch_en, logic_div_hold;
  logic [3:0] logic_band;
  logic [2:0] logic_icp;
  logic       half_rate, locked, cal_done, cal_fail, loss_of_lock;

  logic       step_bias_en = 1'b0;
  logic       step_cp_en   = 1'b0;
  logic       step_ch_en   = 1'b0;
  logic       step_hold    = 1'b1;
  logic [3:0] step_band    = 4'd8;
  logic [2:0] step_icp     = 3'd3;

  logic       bias_en, preset, cp_en, ch_en, div_hold;
  logic [3:0] band;
  logic [2:0] icp;

  logic       ref_clk, ckl, div, bias_ready, up, dn, ch, anchor_preset;
  real        ref_origin_s, anchor_s, anchor_vd, anchor_vc1, anchor_current, frequency_hz;

  assign bias_en  = bypass ? step_bias_en : logic_bias_en;
  assign preset   = bypass ? 1'b0         : logic_preset;
  assign cp_en    = bypass ? step_cp_en   : logic_cp_en;
  assign ch_en    = bypass ? step_ch_en   : logic_ch_en;
  assign div_hold = bypass ? step_hold    : logic_div_hold;
  assign band     = bypass ? step_band    : logic_band;
  assign icp      = bypass ? step_icp     : logic_icp;

  todlc_pll_model u_pll (
    .power          (power),
    .vd_start       (vd_start),
    .release_s      (release_s),
    .jitter_s       (jitter_s),
    .drift_ppm      (drift_ppm),
    .control_hold   (control_hold),
    .pulse_check    (pulse_check),
    .bias_en        (bias_en),
    .preset         (preset),
    .band           (band),
    .icp            (icp),
    .cp_en          (cp_en),
    .ch_en          (ch_en),
    .div_hold       (div_hold),
    .ref_clk        (ref_clk),
    .ckl            (ckl),
    .div            (div),
    .ref_origin_s   (ref_origin_s),
    .bias_ready     (bias_ready),
    .up             (up),
    .dn             (dn),
    .ch             (ch),
    .anchor_s       (anchor_s),
    .anchor_vd      (anchor_vd),
    .anchor_vc1     (anchor_vc1),
    .anchor_current (anchor_current),
    .anchor_preset  (anchor_preset),
    .frequency_hz   (frequency_hz)
  );

  todlc_logic u_logic (
    .ckl          (ckl),
    .ref_clk      (ref_clk),
    .div          (div),
    .rst_n        (rst_n),
    .reg_addr     (reg_addr),
    .reg_write    (reg_write),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .bias_en      (logic_bias_en),
    .preset       (logic_preset),
    .band         (logic_band),
    .icp          (logic_icp),
    .cp_en        (logic_cp_en),
    .ch_en        (logic_ch_en),
    .half_rate    (half_rate),
    .div_hold     (logic_div_hold),
    .locked       (locked),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .loss_of_lock (loss_of_lock)
  );

  // ----------------------------------------------------------------------------------------------
  // Phase error at each DIV rising edge
  // ----------------------------------------------------------------------------------------------
  // The error is taken against the nearest REF rising edge, which the ideal reference places
  // exactly at origin + k T.
  bit  recording = 1'b0;
  real time_origin_s = 0.0;
  int  trace_fd = 0;
  int  samples = 0;
  real sample_s [MAX_SAMPLES];
  real error_s  [MAX_SAMPLES];

  always @(posedge div) begin
    real    t;
    longint k;
    real    edge_s;
    t      = now_s();
    k      = longint'($floor((t - ref_origin_s) / ref_period_s + 0.5));
    edge_s = ref_origin_s + k * ref_period_s;
    if (recording && samples < MAX_SAMPLES) begin
      sample_s[samples] = edge_s;
      error_s[samples]  = t - edge_s;
      samples++;
      if (trace_fd != 0) $fdisplay(trace_fd, "%.9e %.6e", edge_s - time_origin_s, t - edge_s);
    end
  end

  // ----------------------------------------------------------------------------------------------
  // Pull-in length
  // ----------------------------------------------------------------------------------------------
  // CKL cycles in the pull-in and stalled states before the first lock, sampled mid-cycle. The
  // sequencer leaves the pull-in state after 1024 of them.
  int pullin_cycles = 0;
  bit lock_state_seen = 1'b0;

  always @(negedge ckl) begin
    if (u_logic.state == todlc_logic_pkg::STATE_LOCKED) lock_state_seen = 1'b1;
    if (!lock_state_seen && (u_logic.state == todlc_logic_pkg::STATE_PULL_IN
                             || u_logic.state == todlc_logic_pkg::STATE_STALLED))
      pullin_cycles++;
  end

  // ----------------------------------------------------------------------------------------------
  // Settling
  // ----------------------------------------------------------------------------------------------
  // The final error is averaged over the last HOLD_S in whole chop periods. The error has settled
  // from the sample after the last one outside the tolerance, and must then hold for HOLD_S.
  function automatic real final_error(real end_s);
    int  count = 0;
    real sum   = 0.0;
    int  first = samples;
    while (first > 0 && sample_s[first - 1] > end_s - HOLD_S) first--;
    if ((samples - first) % 2) first++;
    for (int i = first; i < samples; i++) begin
      sum += error_s[i];
      count++;
    end
    return count > 0 ? sum / count : 0.0;
  endfunction

  function automatic real settled_at(real from_s, real end_s, real final_value);
    real settled = from_s;
    for (int i = 0; i < samples; i++) begin
      real gap = error_s[i] - final_value;
      if (sample_s[i] >= from_s && (gap > TOLERANCE_S || gap < -TOLERANCE_S))
        settled = (i + 1 < samples) ? sample_s[i + 1] : end_s;
    end
    return settled;
  endfunction

  // ----------------------------------------------------------------------------------------------
  // Register access
  // ----------------------------------------------------------------------------------------------
  task automatic write_register(logic [1:0] address, logic [7:0] value);
    @(negedge ckl);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ckl);
    reg_write = 1'b0;
  endtask

  // ----------------------------------------------------------------------------------------------
  // Start-up from enable to settled lock
  // ----------------------------------------------------------------------------------------------
  task automatic run_startup(real stop_s);
    real enable_s;
    real release_at_s = -1.0;
    real locked_s     = -1.0;
    real end_s;
    real final_value;
    real settled_s;
    real settle_us    = NOT_REACHED_US;
    real startup_us   = NOT_REACHED_US;
    real locked_us    = NOT_REACHED_US;

    power = 1'b1;
    repeat (4) @(posedge ckl);
    rst_n = 1'b1;
    repeat (2) @(posedge ckl);
    write_register(2'd0, 8'h03);
    enable_s = now_s();

    // search and release
    while (now_s() < enable_s + stop_s && !cal_fail && release_at_s < 0.0) begin
      @(negedge preset or posedge cal_fail or posedge ckl);
      if (!preset && cal_done && !cal_fail) release_at_s = now_s();
    end
    if (release_at_s >= 0.0) begin
      time_origin_s = release_at_s;
      recording     = 1'b1;

      // lock
      while (now_s() < enable_s + stop_s && !locked) @(posedge ckl);
      if (locked) begin
        locked_s = now_s();
        while (now_s() < locked_s + LOCK_MARGIN_S) @(posedge ckl);
      end
    end
    end_s = now_s();

    if (locked_s >= 0.0) begin
      final_value = final_error(end_s);
      settled_s   = settled_at(release_at_s, end_s, final_value);
      locked_us   = (locked_s - enable_s) * 1e6;
      if (end_s - settled_s >= HOLD_S) begin
        settle_us  = (settled_s - release_at_s) * 1e6;
        startup_us = ((settled_s > locked_s ? settled_s : locked_s) - enable_s) * 1e6;
      end
    end

    $display("startup_us = %.4f", startup_us);
    $display("settle_us = %.4f", settle_us);
    $display("band = %0d", band);
    $display("vd_lock_v = %.5f", filter_vd(anchor_s, anchor_vd, anchor_vc1, anchor_current,
                                           anchor_preset, end_s));
    $display("locked_us = %.4f", locked_us);
    $display("pullin_cycles = %0d", pullin_cycles);
    if (cal_fail) $display("cal_fail = 1");
  endtask

  // ----------------------------------------------------------------------------------------------
  // Phase step from lock, logic bypassed
  // ----------------------------------------------------------------------------------------------
  task automatic run_step(int step_band_value, real vd_value, real step_s, real stop_s);
    real start_s;

    bypass       = 1'b1;
    step_band    = step_band_value[3:0];
    vd_start     = vd_value;
    release_s    = step_s;
    set_target(tune_at(step_band_value, vd_value));
    power        = 1'b1;
    step_bias_en = 1'b1;
    wait (bias_ready);

    // the step starts on a REF edge with DIV released step_s late
    @(posedge ref_clk);
    start_s       = now_s();
    time_origin_s = start_s;
    step_hold     = 1'b0;
    step_cp_en    = 1'b1;
    step_ch_en    = 1'b1;
    recording     = 1'b1;
    #(units(stop_s));
  endtask

  // ----------------------------------------------------------------------------------------------
  // Command line
  // ----------------------------------------------------------------------------------------------
  initial begin
    string params_path;
    string run_mode;
    string trace_path;
    real   value;
    int    band_value;
    real   vd_value;
    real   step_ps;
    real   stop_us;

    if (!$value$plusargs("params=%s", params_path)) begin
      $fdisplay(32'h8000_0002, "missing +params=FILE");
      $fatal(1, "no parameter file");
    end
    if (!$value$plusargs("run=%s", run_mode)) run_mode = "";
    if (run_mode == "step") begin
      if (!$value$plusargs("band=%d", band_value) || band_value < 0 || band_value >= BANDS)
        $fatal(1, "step run needs +band=0..15");
      load_params(params_path, band_value);
    end else load_params(params_path);
    #1000;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_fd = $fopen(trace_path, "w");
      if (trace_fd == 0) $fatal(1, "cannot write %s", trace_path);
    end

    case (run_mode)
      "startup": begin
        if ($value$plusargs("target_hz=%g", value)) set_target(value);
        release_s = div_release_s;
        if ($value$plusargs("release_phase_ps=%g", value)) release_s = value * 1e-12;
        if (!$value$plusargs("stop_us=%g", stop_us)) stop_us = 80.0;
        run_startup(stop_us * 1e-6);
      end
      "step": begin
        if (!$value$plusargs("vd0=%g", vd_value)) $fatal(1, "step run needs +vd0=V");
        if (trace_fd == 0) $fatal(1, "step run needs +trace=FILE");
        if (!$value$plusargs("step_ps=%g", step_ps)) step_ps = 200.0;
        if (!$value$plusargs("stop_us=%g", stop_us)) stop_us = 3.0;
        if (step_ps < 0.0 || step_ps * 1e-12 >= 0.5 * ndiv / tune_at(band_value, vd_value))
          $fatal(1, "step_ps must lie within half a reference period");
        run_step(band_value, vd_value, step_ps * 1e-12, stop_us * 1e-6);
      end
      default: $fatal(1, "+run=startup or +run=step is needed");
    endcase

    if (trace_fd != 0) $fclose(trace_fd);
    if (violations != 0) $fatal(1, "%0d assertion failures", violations);
    $finish;
  end

endmodule
