// ------------------------------------------------------------------------------------------------
// todlc_pll_model.sv   Analog blocks of todlc wired as the top
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_pll_model
  import todlc_model_pkg::*;
(
  // bench
  input  logic       power,
  input  real        vd_start,
  input  real        release_s,
  input  real        jitter_s,
  input  real        drift_ppm,
  input  logic       control_hold,
  input  logic       pulse_check,

  // logic
  input  logic       bias_en,
  input  logic       preset,
  input  logic [3:0] band,
  input  logic [2:0] icp,
  input  logic       cp_en,
  input  logic       ch_en,
  input  logic       div_hold,
  output logic       ref_clk,
  output logic       ckl,
  output logic       div,

  // observation
  output real        ref_origin_s,
  output logic       bias_ready,
  output logic       up,
  output logic       dn,
  output logic       ch,
  output real        anchor_s,
  output real        anchor_vd,
  output real        anchor_vc1,
  output real        anchor_current,
  output logic       anchor_preset,
  output real        frequency_hz
);

  real pump_current;
  real pump_charge;
  int  pump_events;
  int  anchor_events;
  real phase_goal;
  int  goal_events;
  int  zero_events;
  int  reach_events;

  todlc_ref_model u_ref (
    .start    (power),
    .ref_clk  (ref_clk),
    .origin_s (ref_origin_s)
  );

  todlc_refdiv4_model u_refdiv4 (
    .ref_clk (ref_clk),
    .ckl     (ckl)
  );

  todlc_bias_model u_bias (
    .power  (power),
    .enable (bias_en),
    .ready  (bias_ready)
  );

  todlc_pfd_model u_pfd (
    .power       (power),
    .ref_clk     (ref_clk),
    .div         (div),
    .chop_enable (ch_en),
    .up          (up),
    .dn          (dn),
    .ch          (ch)
  );

  todlc_cp_model u_cp (
    .power          (power),
    .enable         (cp_en && bias_ready),
    .up             (up),
    .dn             (dn),
    .ch             (ch),
    .icp            (icp),
    .pulse_check    (pulse_check),
    .anchor_s       (anchor_s),
    .anchor_vd      (anchor_vd),
    .anchor_vc1     (anchor_vc1),
    .anchor_current (anchor_current),
    .anchor_preset  (anchor_preset),
    .current        (pump_current),
    .charge         (pump_charge),
    .events         (pump_events)
  );

  todlc_lf_model u_lf (
    .power          (power),
    .preset         (preset),
    .vd_start       (vd_start),
    .pump_current   (pump_current),
    .pump_charge    (pump_charge),
    .pump_events    (pump_events),
    .anchor_s       (anchor_s),
    .anchor_vd      (anchor_vd),
    .anchor_vc1     (anchor_vc1),
    .anchor_current (anchor_current),
    .anchor_preset  (anchor_preset),
    .anchor_events  (anchor_events)
  );

  todlc_vco_model u_vco (
    .power          (power),
    .enable         (bias_en && bias_ready),
    .band           (band),
    .anchor_s       (anchor_s),
    .anchor_vd      (anchor_vd),
    .anchor_vc1     (anchor_vc1),
    .anchor_current (anchor_current),
    .anchor_preset  (anchor_preset),
    .anchor_events  (anchor_events),
    .drift_ppm      (drift_ppm),
    .control_hold   (control_hold),
    .phase_goal     (phase_goal),
    .goal_events    (goal_events),
    .zero_events    (zero_events),
    .reach_events   (reach_events),
    .frequency_hz   (frequency_hz)
  );

  todlc_div_model u_div (
    .power        (power),
    .hold         (div_hold),
    .release_s    (release_s),
    .jitter_s     (jitter_s),
    .reach_events (reach_events),
    .phase_goal   (phase_goal),
    .goal_events  (goal_events),
    .zero_events  (zero_events),
    .div          (div)
  );

endmodule
