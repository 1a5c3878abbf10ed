`timescale 1ps/1fs

// Real-number model of the sub-sampling loop, closed around the control logic.
module pll_model (
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata
);

  localparam int BANDS = 8;
  localparam int POINTS = 64;
  localparam int PUMP_POINTS = 32;
  localparam int HELPER_POINTS = 64;
  localparam int HELPER_OUTPUTS = 8;
  localparam int DETECTOR_POINTS = 16;
  localparam real UNSET = -1.0e30;
  localparam real NEVER = 1.0e9;
  localparam real PI = 3.14159265358979;
  localparam real SAME_TIME = 1.0e-16;

  // PARAMETERS
  real vdd_v = 1.8;
  real ref_nominal_hz = 100.0e6;
  real divide = 32.0;
  real table_vtune [0:POINTS-1];
  real table_hz [0:BANDS-1][0:POINTS-1];
  int  table_points = 0;
  real freq_scale = 1.0;
  real freq_offset_hz = 0.0;
  real slope_v_per_s = 14.7e9;          // held-sample slope at the lock point
  real sample_delay_s = 250.0e-12;      // reference edge to sampling instant
  real window_start_s = 400.0e-12;
  real window_s = 9.38e-9;
  real gm_normal_s = 1.0e-6;            // averaged over a nominal reference period
  real gm_gear_s = 16.0e-6;
  real r_ohm = 28.0e3;
  real c1_f = 23.0e-12;
  real c2_f = 0.47e-12;
  real gear_r_factor = 4.0;
  real cp_prop_up_a = 10.0e-6;
  real cp_prop_dn_a = 10.0e-6;
  real cp_int_up_a = 10.0e-6;
  real cp_int_dn_a = 10.0e-6;
  real cp_prop_up_gear_a = 160.0e-6;
  real cp_prop_dn_gear_a = 160.0e-6;
  real cp_int_up_gear_a = 160.0e-6;
  real cp_int_dn_gear_a = 160.0e-6;
  // Large-signal tables of both pumps. Without them the model takes gm_normal_s, gm_gear_s and
  // the cp_* currents above as a linear pump and constant currents, as older parameter sets do.
  real pump_held_v [0:PUMP_POINTS-1];
  real pump_charge_c [0:1][0:PUMP_POINTS-1];        // a reference period, normal and gear
  int  pump_points = 0;
  real cp_v [0:HELPER_POINTS-1];
  real cp_table_a [0:HELPER_OUTPUTS-1][0:HELPER_POINTS-1];
  int  cp_points = 0;
  // The detector's zero-charge phase against vtune in each gear, as a time after the held
  // sample's zero. Without it the detector has no offset.
  real detector_v [0:DETECTOR_POINTS-1];
  real detector_offset_s [0:1][0:DETECTOR_POINTS-1];
  int  detector_points = 0;
  real dz_acquire_s = 0.0;
  real dz_track_up_s = 475.0e-12;       // UP alone, divider late
  real dz_track_dn_s = 475.0e-12;
  real fll_threshold_up_s = 70.0e-12;   // acquire only, track sets on any qualified pulse
  real fll_threshold_dn_s = 70.0e-12;
  real pfd_reset_s = 150.0e-12;
  real divider_delay_s = 300.0e-12;
  real vco_start_s = 100.0e-9;
  real vvar_coupling = 0.0;             // share of a vtune change that reaches vvar
  real vvar_start_v = 0.0;              // varactor bias offset at time zero, relaxing with vvar_tau_s
  real vvar_tau_s = 1.0e-6;
  real ref_first_s = 5.0e-9;
  real ref_step_time_s = NEVER;
  real ref_step = 0.0;                  // relative frequency step of the reference
  real ref_phase_step_time_s = NEVER;
  real ref_phase_step_s = 0.0;          // delay added to every later reference edge
  real ref_gap_time_s = NEVER;
  real ref_gap_cycles = 0.0;            // reference edges removed from ref_gap_time_s on, below zero for good
  real manual = 0.0;                    // 1 runs track from the manual_* state, logic unused
  real manual_band = 4.0;
  real manual_vtune_v = 0.9;
  real manual_c1_v = -1.0;              // below zero means equal to manual_vtune_v
  real manual_start_error_s = 0.0;
  real manual_gear = 0.0;
  real manual_fll_en = 1.0;
  real realign = 1.0;                   // 1 lets ctrl's realign hold div32 and pfd_dz
  real realign_offset_s = 0.0;          // first div32 edge after the release minus the next reference edge

  // SETTABLE AND OBSERVED
  real ref_hz;
  real div_offset_s;
  real phase_error_s = 0.0;
  real vtune = 0.9;
  real c1 = 0.9;
  real vco_hz = 0.0;
  real pfd_spacing_s = 0.0;             // divider edge minus reference edge, latest pair
  int  assertion_failures = 0;
  int  searches = 0;
  int  tuning_clamps = 0;               // intervals that end at or past the table's ends
  real vtune_high_after_step = 0.0;     // extremes of vtune from the reference step on
  real vtune_low_after_step = 0.0;
  real acquisition [0:1][0:3];          // lowest and highest vtune and c1 while acquire or the gear is high, before and from the reference step
  int  trace_handle = 0;
  string trace_path;

  // CONTROL LOGIC
  logic ref_clk = 1'b0;
  logic div32 = 1'b0;
  logic fll_act = 1'b0;
  logic fll_clear, en, preset, acquire, gear, pump_en, fll_en, lock, cal_fail;
  logic realign_out;
  logic [2:0] band;

  pll_ctrl ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .div32(div32), .fll_act(fll_act), .fll_clear(fll_clear),
    .en(en), .band(band), .preset(preset), .acquire(acquire), .gear(gear), .pump_en(pump_en),
    .fll_en(fll_en), .realign(realign_out), .lock(lock), .cal_fail(cal_fail),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata)
  );

  // Controls as the analog blocks see them
  logic m_en, m_preset, m_acquire, m_gear, m_pump_en, m_fll_en, m_realign;
  int   m_band;

  always_comb begin
    if (manual > 0.5) begin
      m_en = 1'b1;
      m_preset = 1'b0;
      m_acquire = 1'b0;
      m_gear = manual_gear > 0.5;
      m_pump_en = 1'b1;
      m_fll_en = manual_fll_en > 0.5;
      m_realign = 1'b0;
      m_band = int'(manual_band);
    end else begin
      m_en = en === 1'b1;
      m_preset = preset === 1'b1;
      m_acquire = acquire === 1'b1;
      m_gear = gear === 1'b1;
      m_pump_en = pump_en === 1'b1;
      m_fll_en = fll_en === 1'b1;
      m_realign = realign_out === 1'b1 && realign > 0.5;
      m_band = (^band === 1'bx) ? 0 : int'(band);
    end
  end

  // PARAMETER FILE
  string scalar_names [$] = '{
    "vdd_v", "ref_nominal_hz", "divide", "freq_scale", "freq_offset_hz", "slope_v_per_s",
    "sample_delay_s", "window_start_s", "window_s", "gm_normal_s", "gm_gear_s", "r_ohm", "c1_f",
    "c2_f", "gear_r_factor", "cp_prop_up_a", "cp_prop_dn_a", "cp_int_up_a", "cp_int_dn_a",
    "cp_prop_up_gear_a", "cp_prop_dn_gear_a", "cp_int_up_gear_a", "cp_int_dn_gear_a",
    "dz_acquire_s", "dz_track_up_s", "dz_track_dn_s", "fll_threshold_up_s", "fll_threshold_dn_s",
    "pfd_reset_s", "divider_delay_s",
    "vco_start_s", "vvar_coupling", "vvar_start_v", "vvar_tau_s", "ref_first_s", "ref_step_time_s",
    "ref_step", "ref_phase_step_time_s", "ref_phase_step_s", "manual", "manual_band", "manual_vtune_v",
    "manual_c1_v", "manual_start_error_s", "manual_gear", "manual_fll_en", "realign",
    "realign_offset_s", "ref_hz",
    "div_offset_s", "ref_gap_time_s", "ref_gap_cycles"
  };

  function automatic bit set_scalar(input string name, input real value);
    set_scalar = 1'b1;
    if (name == "vdd_v") vdd_v = value;
    else if (name == "ref_nominal_hz") ref_nominal_hz = value;
    else if (name == "divide") divide = value;
    else if (name == "freq_scale") freq_scale = value;
    else if (name == "freq_offset_hz") freq_offset_hz = value;
    else if (name == "slope_v_per_s") slope_v_per_s = value;
    else if (name == "sample_delay_s") sample_delay_s = value;
    else if (name == "window_start_s") window_start_s = value;
    else if (name == "window_s") window_s = value;
    else if (name == "gm_normal_s") gm_normal_s = value;
    else if (name == "gm_gear_s") gm_gear_s = value;
    else if (name == "r_ohm") r_ohm = value;
    else if (name == "c1_f") c1_f = value;
    else if (name == "c2_f") c2_f = value;
    else if (name == "gear_r_factor") gear_r_factor = value;
    else if (name == "cp_prop_up_a") cp_prop_up_a = value;
    else if (name == "cp_prop_dn_a") cp_prop_dn_a = value;
    else if (name == "cp_int_up_a") cp_int_up_a = value;
    else if (name == "cp_int_dn_a") cp_int_dn_a = value;
    else if (name == "cp_prop_up_gear_a") cp_prop_up_gear_a = value;
    else if (name == "cp_prop_dn_gear_a") cp_prop_dn_gear_a = value;
    else if (name == "cp_int_up_gear_a") cp_int_up_gear_a = value;
    else if (name == "cp_int_dn_gear_a") cp_int_dn_gear_a = value;
    else if (name == "dz_acquire_s") dz_acquire_s = value;
    else if (name == "dz_track_up_s") dz_track_up_s = value;
    else if (name == "dz_track_dn_s") dz_track_dn_s = value;
    else if (name == "fll_threshold_up_s") fll_threshold_up_s = value;
    else if (name == "fll_threshold_dn_s") fll_threshold_dn_s = value;
    else if (name == "pfd_reset_s") pfd_reset_s = value;
    else if (name == "divider_delay_s") divider_delay_s = value;
    else if (name == "vco_start_s") vco_start_s = value;
    else if (name == "vvar_coupling") vvar_coupling = value;
    else if (name == "vvar_start_v") vvar_start_v = value;
    else if (name == "vvar_tau_s") vvar_tau_s = value;
    else if (name == "ref_first_s") ref_first_s = value;
    else if (name == "ref_step_time_s") ref_step_time_s = value;
    else if (name == "ref_step") ref_step = value;
    else if (name == "ref_phase_step_time_s") ref_phase_step_time_s = value;
    else if (name == "ref_phase_step_s") ref_phase_step_s = value;
    else if (name == "ref_gap_time_s") ref_gap_time_s = value;
    else if (name == "ref_gap_cycles") ref_gap_cycles = value;
    else if (name == "manual") manual = value;
    else if (name == "manual_band") manual_band = value;
    else if (name == "manual_vtune_v") manual_vtune_v = value;
    else if (name == "manual_c1_v") manual_c1_v = value;
    else if (name == "manual_start_error_s") manual_start_error_s = value;
    else if (name == "manual_gear") manual_gear = value;
    else if (name == "manual_fll_en") manual_fll_en = value;
    else if (name == "realign") realign = value;
    else if (name == "realign_offset_s") realign_offset_s = value;
    else if (name == "ref_hz") ref_hz = value;
    else if (name == "div_offset_s") div_offset_s = value;
    else set_scalar = 1'b0;
  endfunction

  // Table entries are named vtune_v_INDEX and freq_hz_BAND_INDEX
  function automatic bit set_table(input string name, input real value);
    string rest;
    int index, row;
    set_table = 1'b0;
    if (name.len() > 8 && name.substr(0, 7) == "vtune_v_") begin
      rest = name.substr(8, name.len() - 1);
      index = rest.atoi();
      if (index >= 0 && index < POINTS) begin
        table_vtune[index] = value;
        if (index + 1 > table_points) table_points = index + 1;
        set_table = 1'b1;
      end
    end else if (name.len() > 10 && name.substr(0, 7) == "freq_hz_" && name.substr(9, 9) == "_") begin
      rest = name.substr(8, 8);
      row = rest.atoi();
      rest = name.substr(10, name.len() - 1);
      index = rest.atoi();
      if (row >= 0 && row < BANDS && index >= 0 && index < POINTS) begin
        table_hz[row][index] = value;
        set_table = 1'b1;
      end
    end
  endfunction

  // fll_cp's tables are named as its scalars with _INDEX, in this order
  string helper_names [$] = '{
    "cp_prop_up_a", "cp_prop_dn_a", "cp_int_up_a", "cp_int_dn_a",
    "cp_prop_up_gear_a", "cp_prop_dn_gear_a", "cp_int_up_gear_a", "cp_int_dn_gear_a"
  };

  // Index of a table entry named PREFIX_INDEX, or -1 if the name is not one
  function automatic int table_index(input string name, input string prefix, input int size);
    string rest;
    int value;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return -1;
    rest = name.substr(prefix.len(), name.len() - 1);
    value = rest.atoi();
    // atoi stops at the first character that is not a digit, so a name is checked by its copy
    if ($sformatf("%0d", value) != rest) return -1;
    return value < size ? value : -1;
  endfunction

  // A point of a table with a column a gear, named prefix, gear and index, as gear * size + index
  function automatic int gear_point(input string name, input string prefix, input int size);
    int index;
    for (int gear = 0; gear < 2; gear++) begin
      index = table_index(name, {prefix, gear ? "1_" : "0_"}, size);
      if (index >= 0) return gear * size + index;
    end
    return -1;
  endfunction

  function automatic bit set_pump_table(input string name, input real value);
    int index;
    set_pump_table = 1'b1;
    index = table_index(name, "pump_held_v_", PUMP_POINTS);
    if (index >= 0) begin
      pump_held_v[index] = value;
      if (index + 1 > pump_points) pump_points = index + 1;
      return 1'b1;
    end
    index = gear_point(name, "pump_charge_c_", PUMP_POINTS);
    if (index >= 0) begin
      pump_charge_c[index / PUMP_POINTS][index % PUMP_POINTS] = value;
      return 1'b1;
    end
    index = table_index(name, "detector_v_", DETECTOR_POINTS);
    if (index >= 0) begin
      detector_v[index] = value;
      if (index + 1 > detector_points) detector_points = index + 1;
      return 1'b1;
    end
    index = gear_point(name, "detector_offset_s_", DETECTOR_POINTS);
    if (index >= 0) begin
      detector_offset_s[index / DETECTOR_POINTS][index % DETECTOR_POINTS] = value;
      return 1'b1;
    end
    index = table_index(name, "cp_v_", HELPER_POINTS);
    if (index >= 0) begin
      cp_v[index] = value;
      if (index + 1 > cp_points) cp_points = index + 1;
      return 1'b1;
    end
    for (int row = 0; row < HELPER_OUTPUTS; row++) begin
      index = table_index(name, {helper_names[row], "_"}, HELPER_POINTS);
      if (index >= 0) begin
        cp_table_a[row][index] = value;
        return 1'b1;
      end
    end
    set_pump_table = 1'b0;
  endfunction

  task automatic load_parameters();
    string path, line, name;
    int handle, count;
    real value;
    ref_hz = -1.0;
    div_offset_s = 0.0;
    for (int b = 0; b < BANDS; b++)
      for (int i = 0; i < POINTS; i++) table_hz[b][i] = -1.0;
    for (int i = 0; i < PUMP_POINTS; i++) begin
      pump_held_v[i] = UNSET;
      pump_charge_c[0][i] = UNSET;
      pump_charge_c[1][i] = UNSET;
    end
    for (int i = 0; i < DETECTOR_POINTS; i++) begin
      detector_v[i] = UNSET;
      detector_offset_s[0][i] = UNSET;
      detector_offset_s[1][i] = UNSET;
    end
    for (int i = 0; i < HELPER_POINTS; i++) begin
      cp_v[i] = UNSET;
      for (int k = 0; k < HELPER_OUTPUTS; k++) cp_table_a[k][i] = UNSET;
    end
    if (!$value$plusargs("params=%s", path)) $fatal(1, "pll_model: no +params=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "pll_model: cannot open %s", path);
    while (!$feof(handle)) begin
      count = $fgets(line, handle);
      if (count > 0 && line.substr(0, 0) != "#" && $sscanf(line, "%s %f", name, value) == 2)
        if (!set_scalar(name, value) && !set_table(name, value) && !set_pump_table(name, value))
          $fatal(1, "pll_model: unknown parameter %s in %s", name, path);
    end
    $fclose(handle);

    // Plusarg overrides
    foreach (scalar_names[k])
      if ($value$plusargs({scalar_names[k], "=%f"}, value)) void'(set_scalar(scalar_names[k], value));

    // Checks
    if (table_points < 2) $fatal(1, "pll_model: the tuning table has fewer than two points");
    for (int i = 1; i < table_points; i++)
      if (!(table_vtune[i] > table_vtune[i-1])) $fatal(1, "pll_model: vtune_v must increase");
    for (int b = 0; b < BANDS; b++)
      for (int i = 0; i < table_points; i++)
        if (!(table_hz[b][i] > 0.0)) $fatal(1, "pll_model: freq_hz_%0d_%0d is missing", b, i);
    if (!(r_ohm > 0.0 && c1_f > 0.0 && c2_f > 0.0 && gear_r_factor > 0.0 && window_s > 0.0))
      $fatal(1, "pll_model: the filter and window values must be positive");
    if (pump_points == 1) $fatal(1, "pll_model: the pump table has one point");
    for (int i = 0; i < pump_points; i++) begin
      if (i > 0 && !(pump_held_v[i] > pump_held_v[i-1]))
        $fatal(1, "pll_model: pump_held_v must increase");
      if (pump_charge_c[0][i] == UNSET || pump_charge_c[1][i] == UNSET)
        $fatal(1, "pll_model: pump_charge_c of point %0d is missing", i);
    end
    if (detector_points == 1) $fatal(1, "pll_model: the detector table has one point");
    for (int i = 0; i < detector_points; i++) begin
      if (i > 0 && !(detector_v[i] > detector_v[i-1])) $fatal(1, "pll_model: detector_v must increase");
      if (detector_offset_s[0][i] == UNSET || detector_offset_s[1][i] == UNSET)
        $fatal(1, "pll_model: detector_offset_s of point %0d is missing", i);
    end
    if (cp_points == 1) $fatal(1, "pll_model: the fll_cp table has one point");
    for (int i = 0; i < cp_points; i++) begin
      if (i > 0 && !(cp_v[i] > cp_v[i-1])) $fatal(1, "pll_model: cp_v must increase");
      for (int k = 0; k < HELPER_OUTPUTS; k++)
        if (cp_table_a[k][i] == UNSET)
          $fatal(1, "pll_model: %s_%0d is missing", helper_names[k], i);
    end
    if (ref_hz <= 0.0) ref_hz = ref_nominal_hz;
  endtask

  // TUNING
  real vco_slope_hz_per_v;

  function automatic real tuning(input int row, input real control);
    int i;
    real share;
    if (control <= table_vtune[0]) begin
      vco_slope_hz_per_v = 0.0;
      return table_hz[row][0] * freq_scale + freq_offset_hz;
    end
    if (control >= table_vtune[table_points-1]) begin
      vco_slope_hz_per_v = 0.0;
      return table_hz[row][table_points-1] * freq_scale + freq_offset_hz;
    end
    i = 1;
    while (table_vtune[i] < control) i++;
    share = (control - table_vtune[i-1]) / (table_vtune[i] - table_vtune[i-1]);
    vco_slope_hz_per_v = (table_hz[row][i] - table_hz[row][i-1]) * freq_scale
                         / (table_vtune[i] - table_vtune[i-1]);
    return (table_hz[row][i-1] + share * (table_hz[row][i] - table_hz[row][i-1])) * freq_scale
           + freq_offset_hz;
  endfunction

  // PUMP TABLES
  // Straight segments between the points, held flat beyond the ends
  function automatic real between(input real x, input real x0, input real x1, input real y0,
                                 input real y1);
    return y0 + (x - x0) / (x1 - x0) * (y1 - y0);
  endfunction

  function automatic real pump_charge(input int gear, input real held);
    int i;
    if (held <= pump_held_v[0]) return pump_charge_c[gear][0];
    if (held >= pump_held_v[pump_points-1]) return pump_charge_c[gear][pump_points-1];
    i = 1;
    while (pump_held_v[i] < held) i++;
    return between(held, pump_held_v[i-1], pump_held_v[i], pump_charge_c[gear][i-1],
                   pump_charge_c[gear][i]);
  endfunction

  function automatic real detector_offset(input int gear, input real level);
    int i;
    if (detector_points == 0) return 0.0;
    if (level <= detector_v[0]) return detector_offset_s[gear][0];
    if (level >= detector_v[detector_points-1]) return detector_offset_s[gear][detector_points-1];
    i = 1;
    while (detector_v[i] < level) i++;
    return between(level, detector_v[i-1], detector_v[i], detector_offset_s[gear][i-1],
                   detector_offset_s[gear][i]);
  endfunction

  function automatic real helper_current(input int row, input real level);
    int i;
    if (cp_points == 0)
      case (row)
        0: return cp_prop_up_a;
        1: return cp_prop_dn_a;
        2: return cp_int_up_a;
        3: return cp_int_dn_a;
        4: return cp_prop_up_gear_a;
        5: return cp_prop_dn_gear_a;
        6: return cp_int_up_gear_a;
        default: return cp_int_dn_gear_a;
      endcase
    if (level <= cp_v[0]) return cp_table_a[row][0];
    if (level >= cp_v[cp_points-1]) return cp_table_a[row][cp_points-1];
    i = 1;
    while (cp_v[i] < level) i++;
    return between(level, cp_v[i-1], cp_v[i], cp_table_a[row][i-1], cp_table_a[row][i]);
  endfunction

  // STATE
  real t_now = 0.0;
  real phase_cycles = 0.0;              // oscillator phase in cycles
  real vvar_lowpass = 0.9;
  bit  vco_running = 1'b0;
  real amplitude_v = 0.0;
  real held_v = 0.0;
  bit  window_open = 1'b0;
  real pump_current_a = 0.0;            // into vtune
  real integral_current_a = 0.0;        // into c1
  bit  en_seen = 1'b0;
  bit  preset_seen = 1'b0;
  bit  realign_seen = 1'b0;
  bit  divider_held = 1'b0;

  // Events
  real t_ref_base, t_ref_edge, t_ref_fall, t_sample, t_window_open, t_window_close;
  real t_count, t_div_fall, t_pfd_reset, t_helper_on, t_latch_set, t_vco_start, t_step;
  real t_div_edge [0:3];
  real next_count;
  int  ref_gap_removed = 0;

  // PFD
  bit  up = 1'b0, dn = 1'b0, in_reset = 1'b0;
  bit  helper_up = 1'b0, helper_dn = 1'b0;
  bit  set_active = 1'b0;               // a pulse past the latch threshold holds the set
  real t_up, t_dn;

  // FILTER AND PHASE OVER ONE INTERVAL
  // The currents are constant over the interval, so the two-pole filter has an exact solution,
  // and the phase is the exact integral of the table's straight segment through both ends.
  task automatic advance(input real interval);
    real resistance, tau, total, charge, difference, target, decay, mean_area;
    real v2_start, v2_end, vvar_shift, f_start, f_end, slope;
    if (interval <= 0.0) return;
    v2_start = vtune;
    vvar_shift = vvar_coupling * (vtune - vvar_lowpass);
    if (vvar_start_v != 0.0) vvar_shift += vvar_start_v * $exp(-t_now / vvar_tau_s);

    if (m_preset) begin
      vtune = vdd_v / 2.0;
      c1 = vdd_v / 2.0;
      mean_area = vtune * interval;
      v2_start = vtune;
    end else begin
      resistance = m_gear ? r_ohm / gear_r_factor : r_ohm;
      total = c1_f + c2_f;
      tau = resistance * c1_f * c2_f / total;
      charge = c1_f * c1 + c2_f * vtune;
      difference = vtune - c1;
      target = (pump_current_a / c2_f - integral_current_a / c1_f) * tau;
      decay = $exp(-interval / tau);
      mean_area = (charge * interval + (pump_current_a + integral_current_a) * interval * interval / 2.0
                   + c1_f * (target * interval + (difference - target) * tau * (1.0 - decay))) / total;
      charge += (pump_current_a + integral_current_a) * interval;
      difference = target + (difference - target) * decay;
      vtune = (charge + c1_f * difference) / total;
      c1 = (charge - c2_f * difference) / total;
    end
    v2_end = vtune;

    if (vco_running) begin
      if (t_now >= ref_step_time_s && (v2_end - vvar_shift <= table_vtune[0]
                                       || v2_end - vvar_shift >= table_vtune[table_points-1]))
        tuning_clamps++;
      f_start = tuning(m_band, v2_start - vvar_shift);
      slope = vco_slope_hz_per_v;
      f_end = tuning(m_band, v2_end - vvar_shift);
      if (v2_end - v2_start > 1.0e-12 || v2_start - v2_end > 1.0e-12)
        slope = (f_end - f_start) / (v2_end - v2_start);
      phase_cycles += f_start * interval + slope * (mean_area - v2_start * interval);
      vco_hz = f_end;
    end else begin
      vco_hz = 0.0;
    end

    if (vvar_coupling != 0.0)
      vvar_lowpass += (mean_area / interval - vvar_lowpass) * (1.0 - $exp(-interval / vvar_tau_s));
    else
      vvar_lowpass = vtune;

    // Pump compliance at the rails
    if (vtune > vdd_v) vtune = vdd_v;
    if (vtune < 0.0) vtune = 0.0;
    if (c1 > vdd_v) c1 = vdd_v;
    if (c1 < 0.0) c1 = 0.0;
  endtask

  // PUMP CURRENTS FOR THE NEXT INTERVAL
  // fll_cp's currents are taken at vtune and c1 as they stand at the interval's start. Intervals
  // end at every PFD and pump event, so a pulse's current follows its node to within a pulse.
  task automatic set_currents();
    int gear_row;
    pump_current_a = 0.0;
    integral_current_a = 0.0;
    if (!m_en || m_preset) return;
    if (window_open && m_pump_en && vco_running) begin
      if (pump_points > 0) pump_current_a += pump_charge(m_gear, held_v) / window_s;
      else pump_current_a += (m_gear ? gm_gear_s : gm_normal_s) / (ref_nominal_hz * window_s) * held_v;
    end
    if (m_fll_en) begin
      gear_row = m_gear ? 4 : 0;
      // UP sinks from both nodes, which raises the frequency because Kvco is negative
      if (helper_up) begin
        pump_current_a -= helper_current(gear_row, vtune);
        integral_current_a -= helper_current(gear_row + 2, c1);
      end
      if (helper_dn) begin
        pump_current_a += helper_current(gear_row + 1, vtune);
        integral_current_a += helper_current(gear_row + 3, c1);
      end
    end
  endtask

  // PFD
  function automatic real dead_zone(input bit up_first);
    real zone;
    zone = m_acquire ? dz_acquire_s : (up_first ? dz_track_up_s : dz_track_dn_s);
    return zone > 0.0 ? zone : 0.0;
  endfunction

  task automatic first_edge(input real now, input bit up_first);
    t_helper_on = now + dead_zone(up_first);
    if (m_acquire) t_latch_set = now + (up_first ? fll_threshold_up_s : fll_threshold_dn_s);
    else t_latch_set = t_helper_on;
  endtask

  task automatic pair_complete(input real now);
    pfd_spacing_s = t_dn - t_up;
    helper_up = 1'b0;
    helper_dn = 1'b0;
    t_helper_on = NEVER;
    t_latch_set = NEVER;
    set_active = 1'b0;
    in_reset = 1'b1;
    t_pfd_reset = now + pfd_reset_s;
    if (trace_handle != 0)
      $fwrite(trace_handle, "P %.12e %.6e %0d\n", now, pfd_spacing_s, m_acquire);
  endtask

  task automatic reference_edge(input real now);
    if (in_reset || up || divider_held) return;
    up = 1'b1;
    t_up = now;
    if (dn) pair_complete(now);
    else first_edge(now, 1'b1);
  endtask

  task automatic divider_edge(input real now);
    if (in_reset || dn) return;
    dn = 1'b1;
    t_dn = now;
    if (up) pair_complete(now);
    else first_edge(now, 1'b0);
  endtask

  // The latch clears only while no qualified pulse is present, so set wins
  always @(posedge fll_clear) if (!set_active) fll_act = 1'b0;

  // TRACE
  task automatic take_sample(input real now);
    real nearest;
    nearest = $floor(phase_cycles + 0.5);
    phase_error_s = (phase_cycles - nearest) / (divide * ref_hz);
    held_v = vco_running ? amplitude_v * $sin(2.0 * PI * (phase_cycles - divide * ref_nominal_hz
                                                          * detector_offset(m_gear, vtune))) : 0.0;
    if (trace_handle != 0)
      $fwrite(trace_handle, "S %.12e %.6e %.7f %.7f %.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
              now, phase_error_s, vtune, c1, vco_hz, m_band, m_en, m_preset, m_acquire, m_gear,
              m_pump_en, m_fll_en, fll_act, lock === 1'b1, cal_fail === 1'b1);
  endtask

  // ASSERTIONS
  task automatic check_state();
    assert (vtune >= 0.0 && vtune <= vdd_v && c1 >= 0.0 && c1 <= vdd_v)
      else begin
        assertion_failures++;
        $error("pll_model: vtune %g V or c1 %g V outside the rails", vtune, c1);
      end
    if (manual < 0.5) begin
      assert (!(m_pump_en && m_preset))
        else begin
          assertion_failures++;
          $error("pll_model: the sampler pump runs while the search holds the preset");
        end
      assert (!(lock === 1'b1 && (m_preset || m_acquire || !m_pump_en)))
        else begin
          assertion_failures++;
          $error("pll_model: lock is declared outside track");
        end
    end
  endtask

  task automatic widen(input int after);
    if (vtune < acquisition[after][0]) acquisition[after][0] = vtune;
    if (vtune > acquisition[after][1]) acquisition[after][1] = vtune;
    if (c1 < acquisition[after][2]) acquisition[after][2] = c1;
    if (c1 > acquisition[after][3]) acquisition[after][3] = c1;
  endtask

  // EVENT LOOP
  real t_next;

  initial begin
    load_parameters();
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_handle = $fopen(trace_path, "w");
      if (trace_handle == 0) $fatal(1, "pll_model: cannot write %s", trace_path);
    end
    amplitude_v = slope_v_per_s / (2.0 * PI * divide * ref_nominal_hz);

    t_ref_base = ref_first_s;
    t_ref_edge = ref_first_s;
    t_ref_fall = NEVER;
    t_sample = NEVER;
    t_window_open = NEVER;
    t_window_close = NEVER;
    t_count = NEVER;
    t_div_fall = NEVER;
    t_pfd_reset = NEVER;
    t_helper_on = NEVER;
    t_latch_set = NEVER;
    t_vco_start = NEVER;
    t_step = ref_step_time_s;
    for (int i = 0; i < 4; i++) t_div_edge[i] = NEVER;
    vtune = vdd_v / 2.0;
    c1 = vdd_v / 2.0;
    vvar_lowpass = vtune;
    for (int k = 0; k < 4; k++) begin
      acquisition[0][k] = vdd_v / 2.0;
      acquisition[1][k] = vdd_v / 2.0;
    end

    // Manual start in track at a given phase error
    if (manual > 0.5) begin
      #0;
      vtune = manual_vtune_v;
      c1 = manual_c1_v >= 0.0 ? manual_c1_v : manual_vtune_v;
      vvar_lowpass = vtune;
      vco_running = 1'b1;
      en_seen = 1'b1;
      vco_hz = tuning(m_band, vtune);
      phase_cycles = manual_start_error_s * divide * ref_hz - vco_hz * (ref_first_s + sample_delay_s);
      next_count = $floor(phase_cycles + vco_hz * (ref_first_s - divider_delay_s) + 0.5);
      while (next_count <= phase_cycles) next_count += divide;
      t_count = (next_count - phase_cycles) / vco_hz;
    end

    forever begin
      t_next = t_ref_edge;
      if (t_ref_fall < t_next) t_next = t_ref_fall;
      if (t_sample < t_next) t_next = t_sample;
      if (t_window_open < t_next) t_next = t_window_open;
      if (t_window_close < t_next) t_next = t_window_close;
      if (t_count < t_next) t_next = t_count;
      if (t_div_fall < t_next) t_next = t_div_fall;
      if (t_pfd_reset < t_next) t_next = t_pfd_reset;
      if (t_helper_on < t_next) t_next = t_helper_on;
      if (t_latch_set < t_next) t_next = t_latch_set;
      if (t_vco_start < t_next) t_next = t_vco_start;
      if (t_step < t_next) t_next = t_step;
      for (int i = 0; i < 4; i++) if (t_div_edge[i] < t_next) t_next = t_div_edge[i];

      if (t_next * 1.0e12 > $realtime) #(t_next * 1.0e12 - $realtime);
      advance(t_next - t_now);
      t_now = t_next;
      if (t_now >= ref_step_time_s) begin
        if (vtune > vtune_high_after_step) vtune_high_after_step = vtune;
        if (vtune < vtune_low_after_step) vtune_low_after_step = vtune;
      end else begin
        vtune_high_after_step = vtune;
        vtune_low_after_step = vtune;
      end
      if (m_en && (m_acquire || m_gear)) begin
        widen(t_now >= ref_step_time_s);
      end

      // Oscillator enable
      if (m_en && !en_seen) begin
        en_seen = 1'b1;
        t_vco_start = t_now + vco_start_s;
      end
      if (!m_en && en_seen) begin
        en_seen = 1'b0;
        vco_running = 1'b0;
        t_vco_start = NEVER;
        t_count = NEVER;
      end
      if (t_vco_start <= t_now + SAME_TIME) begin
        t_vco_start = NEVER;
        vco_running = 1'b1;
        vco_hz = tuning(m_band, vtune);
        next_count = $floor(phase_cycles) + divide;
      end
      if (m_preset && !preset_seen) searches++;
      preset_seen = m_preset;

      // Reference
      if (t_step <= t_now + SAME_TIME) begin
        t_step = NEVER;
        ref_hz = ref_hz * (1.0 + ref_step);
      end
      // A window that ends on the next reference edge closes before the edge opens the next one
      if (t_window_close <= t_now + SAME_TIME) begin
        t_window_close = NEVER;
        window_open = 1'b0;
      end
      // Edges removed by a gap in the reference
      while (t_ref_edge <= t_now + SAME_TIME && t_ref_edge >= ref_gap_time_s - SAME_TIME
             && (ref_gap_cycles < 0.0 || ref_gap_removed < int'(ref_gap_cycles))) begin
        ref_gap_removed++;
        t_ref_base += 1.0 / ref_hz;
        t_ref_edge = t_ref_base + (t_ref_base >= ref_phase_step_time_s ? ref_phase_step_s : 0.0);
      end
      if (t_ref_edge <= t_now + SAME_TIME) begin
        // The logic samples fll_act on this edge before the PFD can clear it
        ref_clk = 1'b1;
        #0;
        reference_edge(t_now);
        t_ref_fall = t_now + 0.5 / ref_hz;
        t_sample = t_now + sample_delay_s;
        t_window_open = t_now + window_start_s;
        t_window_close = t_window_open + window_s;
        t_ref_base += 1.0 / ref_hz;
        t_ref_edge = t_ref_base + (t_ref_base >= ref_phase_step_time_s ? ref_phase_step_s : 0.0);
      end
      if (t_ref_fall <= t_now + SAME_TIME) begin
        ref_clk = 1'b0;
        t_ref_fall = NEVER;
      end
      if (t_sample <= t_now + SAME_TIME) begin
        t_sample = NEVER;
        take_sample(t_now);
      end
      if (t_window_open <= t_now + SAME_TIME) begin
        t_window_open = NEVER;
        window_open = 1'b1;
      end

      // Divider realignment
      // realign holds the divider and clears the PFD for one reference cycle, so the reference
      // edge at its fall pairs with nothing. Edges still in the divider's delay are lost. After
      // the release the first div32 edge comes realign_offset_s after the next reference edge,
      // on the VCO edge nearest to it, as the block run of the divider chain places it.
      if (m_realign && !realign_seen) begin
        divider_held = 1'b1;
        for (int i = 0; i < 4; i++) t_div_edge[i] = NEVER;
        up = 1'b0;
        dn = 1'b0;
        in_reset = 1'b0;
        helper_up = 1'b0;
        helper_dn = 1'b0;
        t_helper_on = NEVER;
        t_latch_set = NEVER;
        t_pfd_reset = NEVER;
        set_active = 1'b0;
      end
      if (!m_realign && realign_seen) begin
        divider_held = 1'b0;
        if (vco_running)
          next_count = $floor(phase_cycles + vco_hz * (t_ref_edge + realign_offset_s - t_now
                              - divider_delay_s - div_offset_s) + 0.5);
      end
      realign_seen = m_realign;

      // Divider
      if (t_count <= t_now + SAME_TIME) begin
        if (phase_cycles >= next_count - 1.0e-6) begin
          for (int i = 0; i < 4 && !divider_held; i++)
            if (t_div_edge[i] >= NEVER) begin
              t_div_edge[i] = t_now - (phase_cycles - next_count) / vco_hz
                              + divider_delay_s + div_offset_s;
              break;
            end
          next_count += divide;
        end
      end
      for (int i = 0; i < 4; i++)
        if (t_div_edge[i] <= t_now + SAME_TIME) begin
          t_div_edge[i] = NEVER;
          div32 = 1'b1;
          t_div_fall = t_now + 0.5 / ref_hz;
          divider_edge(t_now);
        end
      if (t_div_fall <= t_now + SAME_TIME) begin
        t_div_fall = NEVER;
        div32 = 1'b0;
      end

      // PFD
      if (t_helper_on <= t_now + SAME_TIME) begin
        t_helper_on = NEVER;
        if (up) helper_up = 1'b1;
        else if (dn) helper_dn = 1'b1;
      end
      if (t_latch_set <= t_now + SAME_TIME) begin
        t_latch_set = NEVER;
        set_active = 1'b1;
        fll_act = 1'b1;
      end
      if (t_pfd_reset <= t_now + SAME_TIME) begin
        t_pfd_reset = NEVER;
        in_reset = 1'b0;
        up = 1'b0;
        dn = 1'b0;
      end
      if (fll_clear === 1'b1 && !set_active) fll_act = 1'b0;

      // Next divider count from the present frequency
      if (vco_running && vco_hz > 0.0) t_count = t_now + (next_count - phase_cycles) / vco_hz;
      else t_count = NEVER;
      if (t_count <= t_now) t_count = t_now + 1.0e-15;

      set_currents();
      check_state();
    end
  end

endmodule
