// ------------------------------------------------------------------------------------------------
// todlc_tb.sv   Self-checking logic bench around the model
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_tb;
  import todlc_model_pkg::*;

  localparam string CASES      = "tests/cases";
  localparam real   STARTUP_S  = 40e-6;
  localparam real   CONTROL_V  = 0.4;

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

  logic       rst_n        = 1'b0;
  logic [1:0] reg_addr     = 2'd0;
  logic       reg_write    = 1'b0;
  logic [7:0] reg_wdata    = 8'd0;
  logic [7:0] reg_rdata;

  logic       bias_en, preset, cp_en, ch_en, div_hold, half_rate;
  logic       locked, cal_done, cal_fail, loss_of_lock;
  logic [3:0] band;
  logic [2:0] icp;

  logic       ref_clk, ckl, div, bias_ready, up, dn, ch, anchor_preset;
  real        ref_origin_s, anchor_s, anchor_vd, anchor_vc1, anchor_current, frequency_hz;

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
    .bias_en      (bias_en),
    .preset       (preset),
    .band         (band),
    .icp          (icp),
    .cp_en        (cp_en),
    .ch_en        (ch_en),
    .half_rate    (half_rate),
    .div_hold     (div_hold),
    .locked       (locked),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .loss_of_lock (loss_of_lock)
  );

  // ----------------------------------------------------------------------------------------------
  // Observation
  // ----------------------------------------------------------------------------------------------
  real enable_s;
  real locked_s;
  int  lock_rises;
  int  lock_falls;
  int  loss_rises;
  bit  cp_seen;
  bit  ch_seen;

  always @(posedge locked) begin
    if (lock_rises == 0) locked_s = now_s();
    lock_rises++;
  end

  always @(negedge locked)       lock_falls++;
  always @(posedge loss_of_lock) loss_rises++;
  always @(posedge cp_en)        cp_seen = 1'b1;
  always @(posedge ch_en)        ch_seen = 1'b1;

  function automatic real vd_now();
    return filter_vd(anchor_s, anchor_vd, anchor_vc1, anchor_current, anchor_preset, now_s());
  endfunction

  // ----------------------------------------------------------------------------------------------
  // Case bookkeeping
  // ----------------------------------------------------------------------------------------------
  int    cases      = 0;
  int    failures   = 0;
  int    case_start_violations;
  int    case_misses;
  string case_reason;

  function automatic void check(bit condition, string reason);
    if (condition) return;
    failures++;
    case_misses++;
    if (case_reason == "") case_reason = reason;
  endfunction

  task automatic begin_case(string corner, real target = 0.0);
    power        = 1'b0;
    rst_n        = 1'b0;
    reg_write    = 1'b0;
    jitter_s     = 0.0;
    drift_ppm    = 0.0;
    control_hold = 1'b0;
    pulse_check  = 1'b1;
    #(units(1e-6));

    load_params({CASES, "/model_params_", corner, ".txt"});
    if (target > 0.0) set_target(target);
    release_s             = div_release_s;
    case_start_violations = violations;
    case_misses           = 0;
    case_reason           = "";
    lock_rises            = 0;
    lock_falls            = 0;
    loss_rises            = 0;
    cp_seen               = 1'b0;
    ch_seen               = 1'b0;

    power = 1'b1;
    repeat (4) @(posedge ckl);
    rst_n = 1'b1;
    repeat (2) @(posedge ckl);
  endtask

  task automatic end_case(string name);
    int asserted = violations - case_start_violations;
    if (asserted != 0) begin
      failures += asserted;
      if (case_reason == "") case_reason = $sformatf("%0d model assertions", asserted);
    end
    cases++;
    if (case_misses == 0 && asserted == 0) $display("case %s pass", name);
    else                                   $display("case %s miss: %s", name, case_reason);
  endtask

  // ----------------------------------------------------------------------------------------------
  // Register access and waits
  // ----------------------------------------------------------------------------------------------
  task automatic write_register(logic [1:0] address, logic [7:0] value);
    @(negedge ckl);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ckl);
    reg_write = 1'b0;
  endtask

  task automatic read_register(logic [1:0] address, output logic [7:0] value);
    @(negedge ckl);
    reg_addr = address;
    #(units(1e-9));
    value = reg_rdata;
  endtask

  task automatic read_state(output logic [3:0] value);
    logic [7:0] status;
    read_register(2'd3, status);
    value = status[7:4];
  endtask

  // Polls STATUS once a CKL cycle, for at most limit_s
  task automatic wait_state(logic [3:0] wanted, real limit_s, output bit reached);
    real        stop_s = now_s() + limit_s;
    logic [3:0] value;
    read_state(value);
    while (value != wanted && now_s() < stop_s) read_state(value);
    reached = value == wanted;
  endtask

  task automatic enable(logic [7:0] control);
    write_register(2'd0, control);
    enable_s = now_s();
  endtask

  task automatic run_for(real seconds);
    #(units(seconds));
  endtask

  task automatic wait_locked(real limit_s, output bit reached);
    real stop_s = now_s() + limit_s;
    while (!locked && now_s() < stop_s) @(posedge ckl);
    reached = locked;
  endtask

  task automatic wait_unlocked(real limit_s, output bit reached);
    real stop_s = now_s() + limit_s;
    while (locked && now_s() < stop_s) @(posedge ckl);
    reached = !locked;
  endtask

  task automatic wait_preset(real limit_s, output bit reached);
    real stop_s = now_s() + limit_s;
    while (!preset && now_s() < stop_s) @(posedge ckl);
    reached = preset;
  endtask

  // ----------------------------------------------------------------------------------------------
  // Tuning table edits
  // ----------------------------------------------------------------------------------------------
  function automatic int nearest_band(real target);
    int best = 0;
    for (int b = 1; b < BANDS; b++) begin
      real gap      = tune_at(b, 0.0) - target;
      real best_gap = tune_at(best, 0.0) - target;
      if ((gap < 0.0 ? -gap : gap) < (best_gap < 0.0 ? -best_gap : best_gap)) best = b;
    end
    return best;
  endfunction

  // The search compares counts of 512 reference cycles, one count being 1/512 of the target, so it
  // may keep a band whose distance from the target exceeds the nearest band's by under one count.
  function automatic bit searched_band(int b, real target);
    real gap     = tune_at(b, 0.0) - target;
    real nearest = tune_at(nearest_band(target), 0.0) - target;
    return (gap < 0.0 ? -gap : gap) < (nearest < 0.0 ? -nearest : nearest)
                                      + target / real'(todlc_logic_pkg::COUNT_TARGET);
  endfunction

  // Kvco scaled about each band's Vd = 0 point, then every band moved by the same offset.
  function automatic void reshape_tuning(real kvco_scale, real offset_hz);
    for (int b = 0; b < BANDS; b++) begin
      real centre = tune_at(b, 0.0);
      for (int i = 0; i < tune_n[b]; i++)
        tune_hz[b][i] = centre + kvco_scale * (tune_hz[b][i] - centre) + offset_hz;
    end
  endfunction

  // One band reaches ceiling_hz at the end of the control range and goes no higher above it.
  function automatic void cap_band(int b, real ceiling_hz);
    real offset_hz = ceiling_hz - tune_at(b, CONTROL_V);
    for (int i = 0; i < tune_n[b]; i++)
      tune_hz[b][i] = tune_vd[b][i] < CONTROL_V ? tune_hz[b][i] + offset_hz : ceiling_hz;
  endfunction

  // ----------------------------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------------------------
  task automatic case_start(string corner);
    bit reached;
    int expected;
    begin_case(corner);
    expected = nearest_band(target_hz);
    enable(8'h03);
    wait_locked(STARTUP_S, reached);
    check(reached, "no lock within 40 us of enable");
    run_for(5e-6);
    check(cal_done && !cal_fail, "cal_done low or cal_fail high");
    check(searched_band(band, target_hz), $sformatf("band %0d kept, %0d nearest the target", band,
                                                     expected));
    check(lock_falls == 0 && !loss_of_lock, "lock lost after it was declared");
    check(cp_en && ch_en && !preset, "pump, chopping or preset wrong in lock");
    check(vd_now() > -CONTROL_V && vd_now() < CONTROL_V, $sformatf("Vd = %0.3f V outside the control range", vd_now()));
    end_case({"start_", corner});
  endtask

  task automatic case_cal_fail();
    begin_case("tt", 5.6e9);
    enable(8'h03);
    run_for(STARTUP_S);
    check(cal_fail, "cal_fail not set with every band short of the target");
    check(preset, "loop not left preset");
    check(!cp_seen, "pump enabled after a failed search");
    check(lock_rises == 0, "lock declared after a failed search");
    end_case("cal_fail");
  endtask

  // The band below the target sits 1 MHz under it and counts 511; the band above lies one ss
  // band step higher, and every slope is 20 % under the corner's.
  task automatic case_dr1();
    bit reached;
    int below;
    begin_case("ss");
    below = nearest_band(target_hz);
    if (tune_at(below, 0.0) > target_hz) below--;
    reshape_tuning(0.8, target_hz - 1e6 - tune_at(below, 0.0));
    enable(8'h03);
    wait_locked(STARTUP_S, reached);
    check(reached, "no lock");
    check(band == below, $sformatf("band %0d kept, %0d expected", band, below));
    check(!cal_fail, "cal_fail set");
    end_case("dr1_placement");
  endtask

  // Band 9 is moved so that at the end of the control range and above it stays 400 ppm short.
  // The pump then holds pulses longer than a reference period as the loop slips, so that check
  // is off here.
  task automatic case_r4();
    bit reached;
    begin_case("tt");
    pulse_check = 1'b0;
    cap_band(9, target_hz * (1.0 - 400e-6));
    write_register(2'd1, 8'd9);
    enable(8'h0B);
    wait_locked(STARTUP_S, reached);
    check(!reached && lock_rises == 0, "locked with the band 400 ppm short of the target");
    check(band == 4'd9, "override band not used");
    end_case("r4_override_short");
  endtask

  task automatic case_dr4();
    bit         reached;
    logic [7:0] status;
    begin_case("tt");
    enable(8'h13);
    wait_locked(STARTUP_S, reached);
    check(reached, "no lock before the slip");
    run_for(2e-6);

    pulse_check  = 1'b0;
    control_hold = 1'b1;
    drift_ppm    = -2000.0;
    wait_unlocked(10e-6, reached);
    check(reached, "lock held over 10 us of a 2000 ppm slip");
    read_register(2'd3, status);
    check(status[3], "loss_of_lock not set");
    wait_preset(5e-6, reached);
    check(reached, "no new search after the loss");
    end_case("dr4_slow_slip");
  endtask

  task automatic case_rv1();
    bit reached;
    begin_case("tt");
    jitter_s = 3e-12;
    enable(8'h03);
    wait_locked(STARTUP_S, reached);
    check(reached, "no lock with jitter on DIV");
    run_for(1e-3);
    check(locked && lock_falls == 0, $sformatf("%0d false losses in 1 ms", lock_falls));
    check(loss_rises == 0, "loss_of_lock set in a clean lock");
    end_case("rv1_long_lock");
  endtask

  task automatic lose_lock(output bit lost);
    pulse_check  = 1'b0;
    control_hold = 1'b1;
    drift_ppm    = -2000.0;
    wait_unlocked(10e-6, lost);
    control_hold = 1'b0;
    drift_ppm    = 0.0;
  endtask

  task automatic case_dr8();
    bit reached;
    logic [7:0] status;
    begin_case("tt");
    enable(8'h13);
    wait_locked(STARTUP_S, reached);
    check(reached, "no first lock");

    // first loss
    lose_lock(reached);
    check(reached, "first loss not seen");
    read_register(2'd3, status);
    check(status[3], "loss_of_lock not set after the first loss");
    write_register(2'd3, 8'h08);
    read_register(2'd3, status);
    check(!status[3], "loss_of_lock not cleared by writing 1");

    // second loss
    pulse_check = 1'b1;
    wait_locked(STARTUP_S, reached);
    check(reached, "no lock after the new search");
    run_for(2e-6);
    lose_lock(reached);
    check(reached, "second loss not seen");
    read_register(2'd3, status);
    check(status[3], "loss_of_lock not set after the second loss");
    write_register(2'd3, 8'h08);
    read_register(2'd3, status);
    check(!status[3], "loss_of_lock not cleared the second time");
    end_case("dr8_two_losses");
  endtask

  task automatic case_chop_off();
    bit reached;
    begin_case("tt");
    enable(8'h01);
    wait_locked(STARTUP_S, reached);
    check(reached, "no lock with chopping off");
    run_for(5e-6);
    check(!ch_seen && !ch, "ch_en rose with CTRL.chop_en low");
    check(lock_falls == 0, "lock lost with chopping off");
    end_case("chop_off");
  endtask

  task automatic case_half_rate();
    bit reached;
    begin_case("tt");
    enable(8'h07);
    @(posedge ckl);
    check(half_rate, "half_rate low with CTRL.half_rate set");
    wait_locked(STARTUP_S, reached);
    check(reached, "no lock in half-rate mode");
    write_register(2'd0, 8'h03);
    @(posedge ckl);
    check(!half_rate, "half_rate high after CTRL.half_rate cleared");
    run_for(5e-6);
    check(locked && lock_falls == 0, "lock lost when the output mode changed");
    end_case("half_rate");
  endtask

  task automatic case_icp(int code);
    bit reached;
    logic [7:0] value;
    begin_case("tt");
    write_register(2'd2, code[7:0]);
    @(posedge ckl);
    check(icp == code[2:0], $sformatf("icp output %0d after writing %0d", icp, code));
    read_register(2'd2, value);
    check(value[2:0] == code[2:0], "ICP register reads back wrong");
    enable(8'h03);
    wait_locked(STARTUP_S, reached);
    check(reached, $sformatf("no lock at code %0d", code));
    run_for(3e-6);
    check(lock_falls == 0, $sformatf("lock lost at code %0d", code));
    end_case($sformatf("icp_code_%0d", code));
  endtask

  // A slip of 2500 ppm with the control held starts after lock and lasts through the search that
  // the loss starts and through the pull-in after it, which cannot lock. The pull-in must give
  // up within its time-out and search again. The slip ends as that search starts, and the loop
  // must then lock on the band nearest the target.
  localparam real         SLIP_PPM      = -2500.0;
  localparam logic [3:0]  STATE_SEARCH  = 4'd4;
  localparam logic [3:0]  STATE_PULL_IN = 4'd8;
  localparam logic [3:0]  STATE_LOCKED  = 4'd9;
  localparam logic [3:0]  STATE_STALLED = 4'd11;
  localparam real         PULL_IN_S     = 1024 * 25.6e-9;

  task automatic start_slip();
    pulse_check  = 1'b0;
    control_hold = 1'b1;
    drift_ppm    = SLIP_PPM;
  endtask

  task automatic end_slip();
    control_hold = 1'b0;
    drift_ppm    = 0.0;
  endtask

  task automatic case_recal_slip();
    bit reached;
    int expected;
    begin_case("tt");
    expected = nearest_band(target_hz);
    enable(8'h13);
    wait_locked(STARTUP_S, reached);
    check(reached, "no lock before the slip");
    run_for(2e-6);

    start_slip();
    wait_unlocked(10e-6, reached);
    check(reached, "lock held through a 2500 ppm slip");
    wait_state(STATE_SEARCH, 5e-6, reached);
    check(reached, "no new search after the loss");
    wait_state(STATE_PULL_IN, 30e-6, reached);
    check(reached, "no pull-in after the search in the slip");
    wait_state(STATE_SEARCH, PULL_IN_S + 2e-6, reached);
    check(reached, "pull-in not left for a new search within its time-out");
    check(lock_rises == 1, "lock declared during the slip");
    end_slip();

    wait_locked(STARTUP_S, reached);
    check(reached, "no lock again after the slip ended");
    run_for(5e-6);
    check(locked && searched_band(band, target_hz),
          $sformatf("band %0d in use, %0d nearest the target", band, expected));
    check(cal_done && !cal_fail, "cal_done low or cal_fail high after the new search");
    end_case("recal_slip");
  endtask

  // Without auto_recal the loss leads back to pull-in, which reports its time-out in STATUS and
  // keeps pumping, so lock is regained once the slip ends.
  task automatic case_stall_reported();
    bit reached;
    begin_case("tt");
    enable(8'h03);
    wait_locked(STARTUP_S, reached);
    check(reached, "no lock before the slip");
    run_for(2e-6);

    start_slip();
    wait_unlocked(10e-6, reached);
    check(reached, "lock held through a 2500 ppm slip");
    wait_state(STATE_STALLED, PULL_IN_S + 2e-6, reached);
    check(reached, "pull-in time-out not reported in STATUS");
    check(cp_en && !preset, "pump off or preset in the stalled state");
    end_slip();

    wait_locked(STARTUP_S, reached);
    check(reached, "no lock after the slip ended");
    wait_state(STATE_LOCKED, 1e-6, reached);
    check(reached, "state not locked after lock");
    end_case("stall_reported");
  endtask

  // At a lock and at a loss the lock detector decides on one CKL edge and the sequencer follows
  // on the next, so locked leads STATUS.state, loss_of_lock and ch_en by exactly one CKL cycle.
  // reg_addr stays on STATUS, so reg_rdata is sampled after every edge.
  task automatic step_edge(inout int edge_count, output logic [7:0] status);
    @(posedge ckl);
    #(units(1e-9));
    edge_count++;
    status = reg_rdata;
  endtask

  task automatic case_lock_edges();
    bit         reached;
    logic [7:0] status;
    logic [7:0] previous;
    int         edge_count;
    int         locked_edge;
    int         state_edge;
    int         loss_edge;
    int         chop_edge;
    real        stop_s;
    begin_case("tt");
    enable(8'h03);
    read_register(2'd3, status);

    // lock
    edge_count  = 0;
    locked_edge = -1;
    state_edge  = -1;
    stop_s      = now_s() + STARTUP_S;
    while (state_edge < 0 && now_s() < stop_s) begin
      previous = status;
      step_edge(edge_count, status);
      if (locked && locked_edge < 0) locked_edge = edge_count;
      if (status[7:4] == STATE_LOCKED && previous[7:4] != STATE_LOCKED) state_edge = edge_count;
    end
    check(locked_edge >= 0 && state_edge >= 0, "no lock within 40 us of enable");
    check(state_edge - locked_edge == 1,
          $sformatf("state 9 %0d CKL edges after locked rose, 1 expected", state_edge - locked_edge));
    run_for(2e-6);

    // loss
    start_slip();
    edge_count  = 0;
    locked_edge = -1;
    state_edge  = -1;
    loss_edge   = -1;
    chop_edge   = -1;
    stop_s      = now_s() + 10e-6;
    while ((state_edge < 0 || loss_edge < 0 || chop_edge < 0) && now_s() < stop_s) begin
      step_edge(edge_count, status);
      if (!locked && locked_edge < 0) locked_edge = edge_count;
      if (status[7:4] != STATE_LOCKED && state_edge < 0) state_edge = edge_count;
      if (status[3] && loss_edge < 0) loss_edge = edge_count;
      if (!ch_en && chop_edge < 0) chop_edge = edge_count;
    end
    check(locked_edge >= 0 && state_edge >= 0, "lock held through a 2500 ppm slip");
    check(state_edge - locked_edge == 1,
          $sformatf("state left 9 %0d CKL edges after locked fell, 1 expected",
                    state_edge - locked_edge));
    check(loss_edge == state_edge, $sformatf("loss_of_lock set %0d CKL edges after the state",
                                             loss_edge - state_edge));
    check(chop_edge == state_edge, $sformatf("ch_en fell %0d CKL edges after the state",
                                             chop_edge - state_edge));
    check(status[7:4] == STATE_PULL_IN, $sformatf("state %0d after the loss, 8 expected",
                                                  status[7:4]));
    end_slip();
    end_case("lock_edges");
  endtask

  // Every sequencer output is at its reset value on the CKL edge that makes the state idle, and
  // a new enable locks again.
  task automatic case_enable_cleared();
    bit         reached;
    logic [3:0] state;
    begin_case("tt");
    enable(8'h03);
    wait_locked(STARTUP_S, reached);
    check(reached, "no first lock");
    run_for(2e-6);

    write_register(2'd0, 8'h02);
    @(posedge ckl);
    #(units(1e-9));
    check(!bias_en && !preset && !cp_en && !ch_en && !locked && !cal_done && !cal_fail,
          "an output was not at its reset value with the idle state");
    check(band == 4'd8, $sformatf("band %0d with enable cleared", band));
    check(!loss_of_lock, "loss_of_lock set by clearing enable");
    read_state(state);
    check(state == 4'd0, $sformatf("state %0d after enable was cleared", state));
    run_for(1e-6);
    check(!div_hold, "div_hold high with enable cleared");

    enable(8'h03);
    wait_locked(STARTUP_S, reached);
    check(reached, "no lock after enable was set again");
    end_case("enable_cleared");
  endtask

  // ----------------------------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------------------------
  initial begin
    stop_on_violation = 1'b0;
    #(units(1e-9));

    case_start("tt");
    case_start("ss");
    case_start("ff");
    case_cal_fail();
    case_dr1();
    case_r4();
    case_dr4();
    case_rv1();
    case_dr8();
    case_chop_off();
    case_half_rate();
    for (int code = 0; code < 8; code++) case_icp(code);
    case_recal_slip();
    case_stall_reported();
    case_enable_cleared();
    case_lock_edges();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
