// ------------------------------------------------------------------------------------------------
// todlc_model_pkg.sv   Block figures and shared loop equations
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

package todlc_model_pkg;

  localparam int BANDS      = 16;
  localparam int CODES      = 8;
  localparam int MAX_POINTS = 64;
  localparam int EVERY_BAND = -1;

  // ----------------------------------------------------------------------------------------------
  // Block figures
  // ----------------------------------------------------------------------------------------------
  real fref_hz;
  real ndiv;
  real vdd;
  real vcm;
  real icp_up        [CODES];
  real icp_dn        [CODES];
  real compliance_v  [MAX_POINTS];
  real compliance_f  [MAX_POINTS];
  int  compliance_n;
  real residue_c     [2];
  real reset_s;
  real rz_ohm;
  real c1_f;
  real c2_f;
  real tune_vd       [BANDS][MAX_POINTS];
  real tune_hz       [BANDS][MAX_POINTS];
  int  tune_n        [BANDS];
  real bias_start_s;
  real preset_s;
  real div_release_s;

  // reference as run, target / ndiv
  real target_hz;
  real ref_period_s;

  // ----------------------------------------------------------------------------------------------
  // Assertions
  // ----------------------------------------------------------------------------------------------
  int  violations;
  bit  stop_on_violation = 1'b1;

  function automatic void violation(string message);
    violations++;
    $fdisplay(32'h8000_0002, "assertion failed at %0.6f us: %s", $realtime * 1e-9, message);
    if (stop_on_violation) $fatal(1, "model stopped");
  endfunction

  function automatic void file_error(string path, int line_number, string message);
    $fdisplay(32'h8000_0002, "%s:%0d: %s", path, line_number, message);
    $fatal(1, "bad parameter file");
  endfunction

  // ----------------------------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------------------------
  string loop_keys[$]    = '{"fref_hz", "ndiv", "vdd", "vcm", "reset_s", "rz_ohm", "c1_f", "c2_f"};
  string startup_keys[$] = '{"bias_start_s", "preset_s", "div_release_s"};

  function automatic string strip_comment(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic void set_target(real hz);
    target_hz    = hz;
    ref_period_s = ndiv / hz;
  endfunction

  function automatic int split(string line, output string tokens[$]);
    string word = "";
    tokens.delete();
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (word.len() > 0) tokens.push_back(word);
        word = "";
      end else word = {word, line[i]};
    end
    if (word.len() > 0) tokens.push_back(word);
    return tokens.size();
  endfunction

  // A number must be made of numeric characters only and read whole, so that "1.5x" is refused.
  function automatic bit to_real(string text, output real value);
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] inside {["0":"9"], "+", "-", ".", "e", "E"})) return 1'b0;
    return $sscanf(text, "%g", value) == 1;
  endfunction

  function automatic bit to_index(string text, output int value);
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] inside {["0":"9"]})) return 1'b0;
    return $sscanf(text, "%d", value) == 1;
  endfunction

  // A step run reads its file with step_band set. The start-up keys and the other bands' tuning
  // may then be left out, since the run starts in lock on one band, and whatever the file does
  // hold is checked as for a start-up run.
  function automatic void load_params(string path, int step_band = EVERY_BAND);
    int    fd;
    int    line_number;
    int    index;
    string line;
    string key;
    string tokens[$];
    real   first;
    real   second;
    bit    scalar_seen [string];
    int    up_seen     [CODES];
    int    dn_seen     [CODES];
    int    residue_seen[2];

    fd = $fopen(path, "r");
    if (fd == 0) file_error(path, 0, "cannot be opened");

    compliance_n = 0;
    foreach (tune_n[b]) tune_n[b] = 0;
    foreach (up_seen[c]) begin
      up_seen[c] = 0;
      dn_seen[c] = 0;
    end
    residue_seen[0] = 0;
    residue_seen[1] = 0;
    line_number     = 0;

    while ($fgets(line, fd) != 0) begin
      line_number++;
      if (split(strip_comment(line), tokens) == 0) continue;
      key = tokens[0];

      // records with an index
      if (key == "icp_up" || key == "icp_dn" || key == "residue") begin
        if (tokens.size() != 3 || !to_index(tokens[1], index) || !to_real(tokens[2], first))
          file_error(path, line_number, {"expected ", key, " INDEX VALUE"});
        if (key == "residue") begin
          if (index > 1) file_error(path, line_number, "chop phase must be 0 or 1");
          if (residue_seen[index] != 0) file_error(path, line_number, "repeated residue");
          residue_seen[index] = 1;
          residue_c[index]    = first;
        end else begin
          if (index >= CODES) file_error(path, line_number, "code must be 0 to 7");
          if (first <= 0.0) file_error(path, line_number, "pump current must be positive");
          if (key == "icp_up") begin
            if (up_seen[index] != 0) file_error(path, line_number, "repeated icp_up code");
            up_seen[index] = 1;
            icp_up[index]  = first;
          end else begin
            if (dn_seen[index] != 0) file_error(path, line_number, "repeated icp_dn code");
            dn_seen[index] = 1;
            icp_dn[index]  = first;
          end
        end
        continue;
      end

      // compliance points
      if (key == "compliance") begin
        if (tokens.size() != 3 || !to_real(tokens[1], first) || !to_real(tokens[2], second))
          file_error(path, line_number, "expected compliance VOUT FRACTION");
        if (compliance_n == MAX_POINTS) file_error(path, line_number, "too many compliance points");
        if (compliance_n > 0 && first <= compliance_v[compliance_n - 1])
          file_error(path, line_number, "compliance VOUT must ascend");
        if (second < 0.0 || second > 1.5) file_error(path, line_number, "compliance fraction out of range");
        compliance_v[compliance_n] = first;
        compliance_f[compliance_n] = second;
        compliance_n++;
        continue;
      end

      // tuning points
      if (key == "tune") begin
        if (tokens.size() != 4 || !to_index(tokens[1], index) || !to_real(tokens[2], first)
            || !to_real(tokens[3], second))
          file_error(path, line_number, "expected tune BAND VD HZ");
        if (index >= BANDS) file_error(path, line_number, "band must be 0 to 15");
        if (tune_n[index] == MAX_POINTS) file_error(path, line_number, "too many tuning points");
        if (tune_n[index] > 0 && first <= tune_vd[index][tune_n[index] - 1])
          file_error(path, line_number, "tuning Vd must ascend within a band");
        if (second <= 0.0) file_error(path, line_number, "tuning frequency must be positive");
        tune_vd[index][tune_n[index]] = first;
        tune_hz[index][tune_n[index]] = second;
        tune_n[index]++;
        continue;
      end

      // scalars
      if (tokens.size() != 2 || !to_real(tokens[1], first))
        file_error(path, line_number, {"expected ", key, " VALUE"});
      if (scalar_seen.exists(key)) file_error(path, line_number, {"repeated ", key});
      scalar_seen[key] = 1'b1;
      case (key)
        "fref_hz":       fref_hz       = first;
        "ndiv":          ndiv          = first;
        "vdd":           vdd           = first;
        "vcm":           vcm           = first;
        "reset_s":       reset_s       = first;
        "rz_ohm":        rz_ohm        = first;
        "c1_f":          c1_f          = first;
        "c2_f":          c2_f          = first;
        "bias_start_s":  bias_start_s  = first;
        "preset_s":      preset_s      = first;
        "div_release_s": div_release_s = first;
        default:         file_error(path, line_number, {"unknown key ", key});
      endcase
      if (first < 0.0 || (first == 0.0 && key != "div_release_s"))
        file_error(path, line_number, {key, " must be positive"});
    end
    $fclose(fd);

    // completeness
    foreach (loop_keys[i])
      if (!scalar_seen.exists(loop_keys[i]))
        file_error(path, line_number, {"scalar key is missing: ", loop_keys[i]});
    if (step_band == EVERY_BAND)
      foreach (startup_keys[i])
        if (!scalar_seen.exists(startup_keys[i]))
          file_error(path, line_number, {"scalar key is missing: ", startup_keys[i]});
    for (int c = 0; c < CODES; c++)
      if (up_seen[c] == 0 || dn_seen[c] == 0) file_error(path, line_number, "an icp_up or icp_dn code is missing");
    if (residue_seen[0] == 0 || residue_seen[1] == 0) file_error(path, line_number, "a residue chop phase is missing");
    if (compliance_n < 3) file_error(path, line_number, "fewer than 3 compliance points");
    if (compliance_v[0] > 0.0 || compliance_v[compliance_n - 1] < vdd)
      file_error(path, line_number, "compliance points do not reach both rails");
    if (ndiv != 32.0) file_error(path, line_number, "ndiv must be 32, the divider chain's ratio");
    if (vcm >= vdd) file_error(path, line_number, "vcm must lie below vdd");
    if (step_band != EVERY_BAND && (step_band < 0 || step_band >= BANDS))
      file_error(path, line_number, $sformatf("step band %0d is not 0 to 15", step_band));
    for (int b = 0; b < BANDS; b++) begin
      if (step_band != EVERY_BAND && b != step_band && tune_n[b] == 0) continue;
      if (tune_n[b] < 2) file_error(path, line_number, $sformatf("band %0d has fewer than 2 tuning points", b));
      if (tune_vd[b][0] > -vdd + 1e-9 || tune_vd[b][tune_n[b] - 1] < vdd - 1e-9)
        file_error(path, line_number, $sformatf("band %0d does not span the rails", b));
    end

    set_target(fref_hz * ndiv);
  endfunction

  // ----------------------------------------------------------------------------------------------
  // Tables
  // ----------------------------------------------------------------------------------------------
  function automatic real tune_at(int band, real vd);
    int n = tune_n[band];
    if (vd <= tune_vd[band][0])     return tune_hz[band][0];
    if (vd >= tune_vd[band][n - 1]) return tune_hz[band][n - 1];
    for (int i = 1; i < n; i++)
      if (vd <= tune_vd[band][i])
        return tune_hz[band][i - 1] + (tune_hz[band][i] - tune_hz[band][i - 1])
               * (vd - tune_vd[band][i - 1]) / (tune_vd[band][i] - tune_vd[band][i - 1]);
    return tune_hz[band][n - 1];
  endfunction

  function automatic real compliance_at(real vout);
    int n = compliance_n;
    if (vout <= compliance_v[0])     return compliance_f[0];
    if (vout >= compliance_v[n - 1]) return compliance_f[n - 1];
    for (int i = 1; i < n; i++)
      if (vout <= compliance_v[i])
        return compliance_f[i - 1] + (compliance_f[i] - compliance_f[i - 1])
               * (vout - compliance_v[i - 1]) / (compliance_v[i] - compliance_v[i - 1]);
    return compliance_f[n - 1];
  endfunction

  // The upper half of the compliance table limits a source and the lower half a sink, since a
  // PMOS source loses headroom towards VDD and an NMOS sink towards VSS.
  function automatic real source_fraction(real vout);
    return compliance_at(vout > vcm ? vout : vcm);
  endfunction

  function automatic real sink_fraction(real vout);
    return compliance_at(vout < vcm ? vout : vcm);
  endfunction

  // ----------------------------------------------------------------------------------------------
  // Filter trajectory
  // ----------------------------------------------------------------------------------------------
  // State (Vd, Vc1) at t_s from the anchor (t0_s, vd0, vc10) with a constant differential pump
  // current, or decaying to VCM while preset. The charge on C1 + C2 grows linearly and the voltage
  // across Rz settles with tau = Rz C1 C2 / (C1 + C2).
  function automatic void filter_at(input real t0_s, input real vd0, input real vc10,
                                    input real current, input bit preset, input real t_s,
                                    output real vd, output real vc1);
    real dt = t_s - t0_s;
    real total_capacitance;
    real tau;
    real charge;
    real across_rz;
    real across_rz_final;

    if (preset) begin
      vd  = vd0  * $exp(-dt / preset_s);
      vc1 = vc10 * $exp(-dt / preset_s);
      return;
    end
    total_capacitance = c1_f + c2_f;
    tau               = rz_ohm * c1_f * c2_f / total_capacitance;
    charge            = c1_f * vc10 + c2_f * vd0 + current * dt;
    across_rz_final   = current * rz_ohm * c1_f / total_capacitance;
    across_rz         = across_rz_final + (vd0 - vc10 - across_rz_final) * $exp(-dt / tau);
    vd                = (charge + c1_f * across_rz) / total_capacitance;
    vc1               = (charge - c2_f * across_rz) / total_capacitance;
  endfunction

  function automatic real filter_vd(real t0_s, real vd0, real vc10, real current, bit preset,
                                    real t_s);
    real vd;
    real vc1;
    filter_at(t0_s, vd0, vc10, current, preset, t_s, vd, vc1);
    return vd;
  endfunction

  // ----------------------------------------------------------------------------------------------
  // Time
  // ----------------------------------------------------------------------------------------------
  // simulation time is counted in femtoseconds
  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  function automatic real units(real seconds);
    return seconds * 1e15;
  endfunction

  function automatic real delay_to(real t_s);
    real wait_units = t_s * 1e15 - $realtime;
    return wait_units > 0.0 ? wait_units : 0.0;
  endfunction

endpackage
