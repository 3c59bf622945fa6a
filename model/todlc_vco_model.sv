// ------------------------------------------------------------------------------------------------
// todlc_vco_model.sv   Banded oscillator with exact phase
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_vco_model
  import todlc_model_pkg::*;
(
  input  logic       power,
  input  logic       enable,
  input  logic [3:0] band,
  input  real        anchor_s,
  input  real        anchor_vd,
  input  real        anchor_vc1,
  input  real        anchor_current,
  input  logic       anchor_preset,
  input  int         anchor_events,
  input  real        drift_ppm,
  input  logic       control_hold,
  input  real        phase_goal,
  input  int         goal_events,
  input  int         zero_events,
  output int         reach_events,
  output real        frequency_hz
);

  // Simpson panel of the phase integral and the Newton tolerance of a crossing (0.2 fs at 5 GHz)
  localparam real PANEL_S         = 250e-12;
  localparam real PHASE_TOLERANCE = 1e-6;
  localparam int  NEWTON_LIMIT    = 30;
  localparam real NO_GOAL         = 1e15;

  real  start_s;
  real  phase;
  real  goal;
  int   zero_seen;
  int   ticket;

  // inputs in force since start_s
  bit   running;
  int   band_used;
  real  trajectory_s;
  real  trajectory_vd;
  real  trajectory_vc1;
  real  trajectory_current;
  bit   trajectory_preset;
  real  drift_used;
  bit   hold_used;
  real  vd_held;

  initial begin
    start_s      = 0.0;
    phase        = 0.0;
    goal         = NO_GOAL;
    zero_seen    = 0;
    ticket       = 0;
    running      = 1'b0;
    band_used    = 0;
    hold_used    = 1'b0;
    drift_used   = 0.0;
    reach_events = 0;
    frequency_hz = 0.0;
  end

  // ----------------------------------------------------------------------------------------------
  // Frequency and phase
  // ----------------------------------------------------------------------------------------------
  function automatic real control_at(real t_s);
    if (hold_used) return vd_held;
    return filter_vd(trajectory_s, trajectory_vd, trajectory_vc1, trajectory_current,
                     trajectory_preset, t_s);
  endfunction

  function automatic real frequency_at(real t_s);
    if (!running) return 0.0;
    return tune_at(band_used, control_at(t_s)) * (1.0 + drift_used * 1e-6);
  endfunction

  // oscillator cycles from ta_s to tb_s, negative when tb_s lies before ta_s
  function automatic real cycles(real ta_s, real tb_s);
    real span = tb_s - ta_s;
    int  panels;
    real h;
    real sum;
    if (!running || span == 0.0) return 0.0;
    panels = 2 * (int'($ceil((span < 0.0 ? -span : span) / PANEL_S / 2.0)));
    if (panels < 2) panels = 2;
    h   = span / panels;
    sum = frequency_at(ta_s) + frequency_at(tb_s);
    for (int k = 1; k < panels; k++)
      sum += (k % 2 ? 4.0 : 2.0) * frequency_at(ta_s + k * h);
    return sum * h / 3.0;
  endfunction

  // ----------------------------------------------------------------------------------------------
  // Events
  // ----------------------------------------------------------------------------------------------
  function automatic void advance();
    real now = now_s();
    phase  += cycles(start_s, now);
    start_s = now;
  endfunction

  function automatic void adopt();
    real vd;
    if (control_hold && !hold_used) vd_held = control_at(now_s());
    running            = power && enable;
    band_used          = band;
    trajectory_s       = anchor_s;
    trajectory_vd      = anchor_vd;
    trajectory_vc1     = anchor_vc1;
    trajectory_current = anchor_current;
    trajectory_preset  = anchor_preset;
    drift_used         = drift_ppm;
    hold_used          = control_hold;
    goal               = phase_goal;
    frequency_hz       = frequency_at(now_s());
    if (running) begin
      vd = control_at(now_s());
      assert (vd >= tune_vd[band_used][0] && vd <= tune_vd[band_used][tune_n[band_used] - 1])
        else violation($sformatf("Vd = %0.4f V lies outside the tuning table of band %0d", vd,
                                 band_used));
    end
  endfunction

  task automatic predict();
    real t;
    real t_last;
    real reached;
    real f;
    if (!running || goal >= NO_GOAL) return;
    t       = start_s;
    reached = phase;
    for (int i = 0; i < NEWTON_LIMIT; i++) begin
      if (goal - reached < PHASE_TOLERANCE && goal - reached > -PHASE_TOLERANCE) break;
      f = frequency_at(t);
      assert (f > 0.0) else violation("oscillator frequency not positive");
      t_last   = t;
      t        = t + (goal - reached) / f;
      if (t < start_s) t = start_s;
      reached += cycles(t_last, t);
    end
    assert (goal - reached < 1e-3 && goal - reached > -1e-3)
      else violation("oscillator phase crossing did not converge");
    wake(ticket, t);
  endtask

  task automatic wake(int own, real t_s);
    fork
      begin
        #(delay_to(t_s));
        if (own == ticket) begin
          advance();
          phase = goal;
          reach_events++;
        end
      end
    join_none
  endtask

  always @(anchor_events or band or power or enable or drift_ppm or control_hold
           or goal_events or zero_events) begin
    ticket++;
    advance();
    adopt();
    if (zero_events != zero_seen) begin
      zero_seen = zero_events;
      phase     = 0.0;
    end
    predict();
  end

endmodule
