// ------------------------------------------------------------------------------------------------
// todlc_lf_model.sv   Differential loop filter with preset
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_lf_model
  import todlc_model_pkg::*;
(
  input  logic power,
  input  logic preset,
  input  real  vd_start,
  input  real  pump_current,
  input  real  pump_charge,
  input  int   pump_events,
  output real  anchor_s,
  output real  anchor_vd,
  output real  anchor_vc1,
  output real  anchor_current,
  output logic anchor_preset,
  output int   anchor_events
);

  real charge_taken;

  initial begin
    anchor_s       = 0.0;
    anchor_vd      = 0.0;
    anchor_vc1     = 0.0;
    anchor_current = 0.0;
    anchor_preset  = 1'b0;
    anchor_events  = 0;
    charge_taken   = 0.0;
  end

  // ----------------------------------------------------------------------------------------------
  // State equations
  // ----------------------------------------------------------------------------------------------
  // C2 dVd/dt = I - (Vd - Vc1) / Rz and C1 dVc1/dt = (Vd - Vc1) / Rz, solved exactly from one
  // anchor to the next. A residue charge lands on C2 at once.
  function automatic void reanchor();
    real vd;
    real vc1;
    real now = now_s();

    filter_at(anchor_s, anchor_vd, anchor_vc1, anchor_current, anchor_preset, now, vd, vc1);
    vd           += (pump_charge - charge_taken) / c2_f;
    charge_taken  = pump_charge;

    anchor_s       = now;
    anchor_vd      = vd;
    anchor_vc1     = vc1;
    anchor_preset  = preset;
    anchor_current = preset ? 0.0 : pump_current;
    anchor_events++;

    assert (0.5 * (vd < 0.0 ? -vd : vd) <= (vcm < vdd - vcm ? vcm : vdd - vcm))
      else violation($sformatf("Vd = %0.4f V puts an output beyond the rails", vd));
  endfunction

  always @(pump_events or preset) if (power) reanchor();

  // ----------------------------------------------------------------------------------------------
  // Power-up
  // ----------------------------------------------------------------------------------------------
  always @(posedge power) begin
    anchor_s       = now_s();
    anchor_vd      = vd_start;
    anchor_vc1     = vd_start;
    anchor_current = 0.0;
    anchor_preset  = preset;
    charge_taken   = pump_charge;
    anchor_events++;
  end

endmodule
