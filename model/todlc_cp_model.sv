// ------------------------------------------------------------------------------------------------
// todlc_cp_model.sv   Chopped differential charge pump
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_cp_model
  import todlc_model_pkg::*;
(
  input  logic       power,
  input  logic       enable,
  input  logic       up,
  input  logic       dn,
  input  logic       ch,
  input  logic [2:0] icp,
  input  logic       pulse_check,
  input  real        anchor_s,
  input  real        anchor_vd,
  input  real        anchor_vc1,
  input  real        anchor_current,
  input  logic       anchor_preset,
  output real        current,
  output real        charge,
  output int         events
);

  // Output currents follow the compliance table; a long pulse is cut into segments of this length
  // so that the current tracks Vd as it moves.
  localparam real SEGMENT_S = 0.5e-9;

  int  segment_ticket = 0;
  int  up_ticket      = 0;
  int  dn_ticket      = 0;
  logic pulse_a;
  logic pulse_b;

  initial begin
    current = 0.0;
    charge  = 0.0;
    events  = 0;
  end

  assign pulse_a = power && enable && up;
  assign pulse_b = power && enable && dn;

  // ----------------------------------------------------------------------------------------------
  // Steering
  // ----------------------------------------------------------------------------------------------
  // Path A raises Vd with CH low and lowers it with CH high; path B does the opposite. The
  // differential current is held to the weaker of the source and the sink, because the common-mode
  // loop cannot keep an output that has reached its rail.
  function automatic real weaker(real a, real b);
    return a < b ? a : b;
  endfunction

  function automatic real path_current(real nominal, bit raise, real vd);
    real v_pos = vcm + 0.5 * vd;
    real v_neg = vcm - 0.5 * vd;
    if (raise) return  nominal * weaker(source_fraction(v_pos), sink_fraction(v_neg));
    else       return -nominal * weaker(source_fraction(v_neg), sink_fraction(v_pos));
  endfunction

  task automatic update();
    real vd = filter_vd(anchor_s, anchor_vd, anchor_vc1, anchor_current, anchor_preset, now_s());
    real sum = 0.0;
    if (pulse_a) sum += path_current(icp_up[icp], !ch, vd);
    if (pulse_b) sum += path_current(icp_dn[icp],  ch, vd);
    if (sum != current) begin
      current = sum;
      events++;
    end
    segment_ticket++;
    if (pulse_a || pulse_b) next_segment(segment_ticket);
  endtask

  task automatic next_segment(int own);
    fork
      begin
        #(units(SEGMENT_S));
        if (own == segment_ticket) update();
      end
    join_none
  endtask

  always @(pulse_a or pulse_b or ch or icp) update();

  // ----------------------------------------------------------------------------------------------
  // Residue
  // ----------------------------------------------------------------------------------------------
  // The file's residue is the whole net charge of a cycle with aligned inputs. The pulses already
  // carry the UP-to-DN current difference for one reset pulse, so only the rest is added here,
  // scaled with the code's current.
  function automatic real residue_rest(bit phase, logic [2:0] code);
    real scale   = (icp_up[code] + icp_dn[code]) / (icp_up[3] + icp_dn[3]);
    real aligned = (icp_up[code] - icp_dn[code]) * reset_s;
    return residue_c[phase] * scale - (phase ? -aligned : aligned);
  endfunction

  always @(negedge up) begin
    if (power && enable && !dn) begin
      charge += residue_rest(ch, icp);
      events++;
    end
  end

  // ----------------------------------------------------------------------------------------------
  // Pulse length
  // ----------------------------------------------------------------------------------------------
  task automatic watch_a(int own);
    fork
      begin
        #(units(ref_period_s));
        if (own == up_ticket && pulse_a && pulse_check)
          violation("pump pulse on path A longer than a reference period");
      end
    join_none
  endtask

  task automatic watch_b(int own);
    fork
      begin
        #(units(ref_period_s));
        if (own == dn_ticket && pulse_b && pulse_check)
          violation("pump pulse on path B longer than a reference period");
      end
    join_none
  endtask

  always @(pulse_a) begin
    up_ticket++;
    if (pulse_a) watch_a(up_ticket);
  end

  always @(pulse_b) begin
    dn_ticket++;
    if (pulse_b) watch_b(dn_ticket);
  end

endmodule
