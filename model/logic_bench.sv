`timescale 1ps/1fs

// Self-checking bench of pll_ctrl, closed around the real-number loop model.
module logic_bench;

  logic       rst_n;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;
  logic [7:0] rdata;

  pll_model model (.rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata));

  // REGISTER MAP
  localparam logic [3:0] CONTROL      = 4'h0;
  localparam logic [3:0] STATUS       = 4'h1;
  localparam logic [3:0] BAND         = 4'h2;
  localparam logic [3:0] SEARCH_VALID = 4'h3;
  localparam logic [3:0] SEARCH_ERROR = 4'h4;
  localparam logic [3:0] MONITOR_LOW  = 4'hc;
  localparam logic [3:0] MONITOR_HIGH = 4'hd;

  localparam real US = 1.0e6;          // timescale units in a microsecond
  localparam int  WINDOW = 512;
  localparam real SETTLED_PS = 5.0;
  localparam real LOCK_LIMIT_US = 30.0;
  localparam real RELOCK_LIMIT_US = 25.0;
  localparam real RESEARCH_LIMIT_US = 60.0;
  localparam real CAL_FAIL_LIMIT_US = 90.0;
  localparam int  SEARCH = 1;          // sequencer state
  localparam int  RATIO_CYCLES = 16;   // reference cycles in the averaged frequency ratio
  localparam real RATIO_TOLERANCE = 1.0e-3;
  localparam int  LOSS_LATENCY = 4;    // cycles from a helper pulse past the dead zone to lock low
  localparam int  WATCHDOG_EDGES = 6;  // div32 edges to lock low, one more inside the aperture
  localparam real GAP_WAIT_US = 5.0;   // a reference that never returns
  localparam int  HOLD_MAX = 4;        // edges a monitor read holds its address
  localparam int  MONITOR_UPDATES = 6;
  localparam int  APERTURE_POINTS = 10;
  localparam real APERTURE_STEP_S = 10.0e-12;
  localparam int  APERTURE_HOLD = 32;  // reference cycles at each offset

  string case_kind;
  real   step = 0.0;
  bit    expect_cal_fail = 1'b0;
  int    expected_band = -1;
  bit    extrapolation_differs = 1'b0;
  bit    quiet_helper = 1'b0;
  int    gap_cycles = 0;
  int    checks = 0;
  int    misses = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      misses++;
      $display("miss at %0.3f us: %s", $realtime / US, message);
    end
  endtask

  // BUS
  // The bench drives and samples on the falling edge, half a cycle from the logic's edge.
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge model.ref_clk);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge model.ref_clk);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge model.ref_clk);
    addr = address;
    @(negedge model.ref_clk);
    value = rdata;
  endtask

  // TUNING AS THE MODEL HAS IT
  function automatic real band_hz(input int code, input real control);
    int i;
    real share;
    if (control <= model.table_vtune[0])
      return model.table_hz[code][0] * model.freq_scale + model.freq_offset_hz;
    if (control >= model.table_vtune[model.table_points - 1])
      return model.table_hz[code][model.table_points - 1] * model.freq_scale + model.freq_offset_hz;
    i = 1;
    while (model.table_vtune[i] < control) i++;
    share = (control - model.table_vtune[i - 1]) / (model.table_vtune[i] - model.table_vtune[i - 1]);
    return (model.table_hz[code][i - 1] + share * (model.table_hz[code][i] - model.table_hz[code][i - 1]))
           * model.freq_scale + model.freq_offset_hz;
  endfunction

  function automatic real count_error(input real vco_hz);
    return WINDOW * vco_hz / (model.divide * model.ref_hz) - WINDOW;
  endfunction

  function automatic real saturate(input real value);
    return value > 127.0 ? 127.0 : (value < -128.0 ? -128.0 : value);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Divider edge's drift from where 32 cycles a reference period would put it
  function automatic real drift_from(input real mark, input int cycles);
    return magnitude(model.phase_cycles - mark - model.divide * cycles) / (model.divide * model.ref_hz);
  endfunction

  // Cycles since the drift crossed the whole dead zone, -1 before it has
  function automatic int cycles_past_dead_zone(input int count, input real drift_s);
    if (count >= 0)
      return count + 1;
    return drift_s > model.dz_track_up_s + model.dz_track_dn_s ? 0 : -1;
  endfunction

  // CONTINUOUS CHECKS
  int  locks = 0;
  int  losses = 0;
  int  tracks = 0;
  bit  cal_fail_seen = 1'b0;
  bit  unknown_seen = 1'b0;
  bit  running = 1'b0;
  real trial_hz [0:7];

  always @(posedge model.lock) locks++;
  always @(negedge model.lock) if (running) losses++;
  always @(negedge model.acquire) if (running) tracks++;

  // Watchdog trips, which only a missing reference may cause
  int trips = 0;

  always @(posedge model.ctrl.reference_missing) if (running) trips++;

  // Searches as the sequencer enters them, so one restarted by reset counts as well
  int searches = 0;

  always @(model.ctrl.sequencer.state)
    if (model.ctrl.sequencer.state === 3'(SEARCH)) searches++;

  // TRACK WITH NO LOCK
  // Where lock cannot come, every track stretch must end by the loss rule: LOSS_LATENCY cycles
  // after the divider edge has moved by the helper's whole dead zone since the stretch began.
  // A silenced helper never reports, so its stretches end only at the relock timer.
  int  track_cycles = 0;
  int  longest_track = 0;
  real track_mark;
  int  track_past_dead_zone;
  bit  track_missed = 1'b0;
  real track_drift_s;
  real last_phase = 0.0;

  always @(posedge model.ref_clk)
    if (running) begin
      if (model.acquire === 1'b0 && model.lock !== 1'b1) begin
        if (track_cycles == 0) begin
          track_mark = last_phase;
          track_past_dead_zone = -1;
        end
        track_cycles++;
        track_drift_s = drift_from(track_mark, track_cycles);
        track_past_dead_zone = cycles_past_dead_zone(track_past_dead_zone, track_drift_s);
        if (expect_cal_fail && !quiet_helper && track_past_dead_zone > LOSS_LATENCY && !track_missed) begin
          track_missed = 1'b1;
          check(1'b0, $sformatf("track has lasted %0d cycles with no lock, %0d past the dead zone",
                                track_cycles, track_past_dead_zone));
        end
      end else begin
        track_cycles = 0;
      end
      if (track_cycles > longest_track) longest_track = track_cycles;
      last_phase = model.phase_cycles;
    end

  // FREQUENCY RATIO WHILE LOCKED
  // The oscillator's cycles over the last RATIO_CYCLES reference cycles must be within 0.1% of 32
  // while lock is high. Where the ratio leaves that band, lock is given the loss rules' own
  // latency: the helper fires once the divider edge has moved by its whole dead zone (from one
  // side of it to the other), and lock then falls within LOSS_LATENCY cycles. The drift is
  // counted from the start of the averaging window in which the ratio first left.
  real phase_history [RATIO_CYCLES];
  int  phase_count = 0;
  bit  ratio_out = 1'b0;
  real drift_mark;
  int  drift_cycles;
  int  past_dead_zone;
  bit  ratio_missed = 1'b0;
  real ratio_error;
  real drift_s;
  real worst_ratio_error = 0.0;

  always @(negedge rst_n) phase_count = 0;

  always @(posedge model.ref_clk)
    if (running) begin
      if (phase_count >= RATIO_CYCLES) begin
        ratio_error = (model.phase_cycles - phase_history[phase_count % RATIO_CYCLES])
                      / (RATIO_CYCLES * model.divide) - 1.0;
        if (model.lock === 1'b1 && magnitude(ratio_error) > worst_ratio_error)
          worst_ratio_error = magnitude(ratio_error);
        if (model.lock === 1'b1 && magnitude(ratio_error) > RATIO_TOLERANCE) begin
          if (!ratio_out) begin
            ratio_out = 1'b1;
            drift_mark = phase_history[phase_count % RATIO_CYCLES];
            drift_cycles = RATIO_CYCLES;
            past_dead_zone = -1;
          end else begin
            drift_cycles++;
          end
          drift_s = drift_from(drift_mark, drift_cycles);
          past_dead_zone = cycles_past_dead_zone(past_dead_zone, drift_s);
          if (past_dead_zone > LOSS_LATENCY && !ratio_missed) begin
            ratio_missed = 1'b1;
            check(1'b0, $sformatf("lock held with the oscillator at %0.4f times the reference",
                                  model.divide * (1.0 + ratio_error)));
          end
        end else begin
          ratio_out = 1'b0;
        end
      end
      phase_history[phase_count % RATIO_CYCLES] = model.phase_cycles;
      phase_count++;
    end

  always @(negedge model.ref_clk)
    if (running) begin
      if (model.cal_fail === 1'b1)
        cal_fail_seen = 1'b1;
      if (!unknown_seen && ^{model.en, model.band, model.preset, model.acquire, model.gear,
                             model.pump_en, model.fll_en, model.realign_out, model.lock,
                             model.cal_fail, model.fll_clear, rdata} === 1'bx) begin
        unknown_seen = 1'b1;
        check(1'b0, "an output of pll_ctrl is unknown after reset");
      end
      if (model.preset === 1'b1 && model.vco_hz > 0.0)
        trial_hz[model.band] = model.vco_hz;
    end

  // REALIGNMENT
  // realign must be high for exactly the cycle after each entry into acquire, which is fll_en
  // rising or acquire rising while fll_en is high, and low in every other cycle.
  bit helper_acquiring = 1'b0;
  bit entering;
  int acquire_entries = 0;
  int realign_pulses = 0;

  always @(negedge model.ref_clk)
    if (running) begin
      entering = model.acquire === 1'b1 && model.fll_en === 1'b1 && !helper_acquiring;
      if (entering) acquire_entries++;
      if (model.realign_out === 1'b1) realign_pulses++;
      if (entering || model.realign_out !== 1'b0)
        check(model.realign_out === entering,
              entering ? "realign is low in the cycle after an entry into acquire"
                       : "realign is high outside an entry into acquire");
      helper_acquiring = model.acquire === 1'b1 && model.fll_en === 1'b1;
    end

  // SEARCH SCOREBOARD
  // The decisions must visit the codes that their own counts lead to, code 0 must be counted
  // exactly when they end on the bracket of codes 0 and 1, every count must read back within one
  // of its frequency over exactly 512 cycles, and the band must be the nearer of its bracket.
  task automatic check_search();
    logic [7:0] valid;
    logic [7:0] value;
    logic [7:0] visited;
    int  result;
    int  nearer;
    int  chosen;
    int  best;
    real read_error [0:7];
    real ideal [0:7];
    real guessed;

    chosen = model.band;
    read_register(SEARCH_VALID, valid);
    for (int code = 0; code < 8; code++) begin
      read_error[code] = 0.0;
      if (valid[code]) begin
        read_register(4'(SEARCH_ERROR + code), value);
        read_error[code] = $signed(value);
      end
    end

    result = 0;
    visited = '0;
    for (int bit_index = 2; bit_index >= 0; bit_index--) begin
      visited[result | (1 << bit_index)] = 1'b1;
      if (read_error[result | (1 << bit_index)] > 0.0) result = result | (1 << bit_index);
    end
    if (result == 0) visited[0] = 1'b1;
    check(valid == visited, $sformatf("the search counted codes %08b, its decisions lead to %08b",
                                      valid, visited));

    for (int code = 0; code < 8; code++)
      if (valid[code])
        check(magnitude(read_error[code] - saturate(count_error(trial_hz[code]))) < 1.0,
              $sformatf("code %0d reads %0.0f, its frequency gives %0.2f", code, read_error[code],
                        count_error(trial_hz[code])));

    nearer = result;
    if (result < 7 && magnitude(read_error[result + 1]) < magnitude(read_error[result]))
      nearer = result + 1;
    check(chosen == nearer, $sformatf("band %0d chosen, the counts of %0d and %0d give %0d", chosen,
                                      result, result + 1, nearer));
    if (expected_band >= 0)
      check(chosen == expected_band, $sformatf("band %0d chosen, not %0d", chosen, expected_band));

    // The extrapolation from codes 1 and 2 that the direct count of code 0 replaced
    guessed = saturate(2.0 * read_error[1] - read_error[2]);
    if (extrapolation_differs)
      check(result == 0 && (magnitude(guessed) <= magnitude(read_error[1])) != (chosen == 0),
            $sformatf("2 x %0.0f - %0.0f = %0.0f for code 0 would choose as its count %0.0f does",
                      read_error[1], read_error[2], guessed, read_error[0]));

    best = 0;
    for (int code = 0; code < 8; code++) begin
      ideal[code] = count_error(band_hz(code, model.vdd_v / 2.0));
      if (magnitude(ideal[code]) < magnitude(ideal[best])) best = code;
    end
    check(chosen == best || magnitude(ideal[chosen]) <= magnitude(ideal[best]) + 2.0,
          $sformatf("band %0d chosen (%0.1f counts off), band %0d is closer (%0.1f)", chosen,
                    ideal[chosen], best, ideal[best]));
    $display("search at %0.3f us chose band %0d, closest %0d", $realtime / US, chosen, best);
  endtask

  // RUNNING
  bit preset_before = 1'b1;

  task automatic cycle();
    @(negedge model.ref_clk);
    if (preset_before && model.preset === 1'b0)
      check_search();
    preset_before = model.preset === 1'b1;
  endtask

  task automatic run_for(input real microseconds);
    realtime deadline;
    deadline = $realtime + microseconds * US;
    while ($realtime < deadline) cycle();
  endtask

  task automatic run_until_lock(input real limit_us, output bit locked);
    realtime deadline;
    deadline = $realtime + limit_us * US;
    locked = 1'b0;
    while ($realtime < deadline && !locked) begin
      cycle();
      locked = model.lock === 1'b1;
    end
  endtask

  task automatic run_until_loss(input real limit_us, output bit lost);
    realtime deadline;
    deadline = $realtime + limit_us * US;
    lost = 1'b0;
    while ($realtime < deadline && !lost) begin
      cycle();
      lost = model.lock !== 1'b1;
    end
  endtask

  // Worst phase error over a stretch of cycles
  task automatic run_settled(input int count, output real worst_ps);
    worst_ps = 0.0;
    repeat (count) begin
      cycle();
      if (magnitude(model.phase_error_s) * 1.0e12 > worst_ps)
        worst_ps = magnitude(model.phase_error_s) * 1.0e12;
    end
  endtask

  // Reset between edges, released 1 ns after a reference edge
  task automatic release_reset();
    rst_n = 1'b0;
    #(200ns);
    @(posedge model.ref_clk);
    #(1ns) rst_n = 1'b1;
    running = 1'b1;
  endtask

  task automatic reset_and_lock(input string what);
    bit  locked;
    real worst_ps;
    release_reset();
    run_until_lock(LOCK_LIMIT_US, locked);
    check(locked, $sformatf("%s: no lock within %0.0f us of reset", what, LOCK_LIMIT_US));
    if (locked) begin
      run_settled(200, worst_ps);
      check(worst_ps < SETTLED_PS, $sformatf("%s: phase error %0.2f ps after lock", what, worst_ps));
    end
  endtask

  task automatic read_loss(output bit loss);
    logic [7:0] value;
    read_register(STATUS, value);
    loss = value[1];
  endtask

  // CASES
  task automatic reset_to_lock();
    reset_and_lock("reset");
    check(searches == 1, $sformatf("%0d searches to lock", searches));
    check(losses == 0, $sformatf("lock lost %0d times with nothing disturbing it", losses));
  endtask

  task automatic reference_step();
    bit  lost;
    bit  locked;
    bit  loss;
    real worst_ps;
    reset_and_lock("reset");
    run_for(1.0);
    model.ref_hz = model.ref_hz * (1.0 + step);
    run_until_loss(2.0, lost);
    check(lost, "a reference step did not clear lock");
    run_until_lock(RELOCK_LIMIT_US, locked);
    check(locked, "no relock after the step");
    check(searches == 1, $sformatf("%0d searches, the step stays inside the band", searches));
    if (locked) begin
      run_settled(200, worst_ps);
      check(worst_ps < SETTLED_PS, $sformatf("phase error %0.2f ps after relock", worst_ps));
    end
    read_loss(loss);
    check(loss, "the loss bit is clear after a loss");
  endtask

  task automatic step_out_of_band();
    bit  lost;
    bit  locked;
    int  band_before;
    reset_and_lock("reset");
    band_before = model.band;
    run_for(1.0);
    model.ref_hz = model.ref_hz * (1.0 + step);
    run_until_loss(2.0, lost);
    check(lost, "a reference step out of the band did not clear lock");
    run_until_lock(RESEARCH_LIMIT_US, locked);
    check(locked, "no relock after a step out of the band");
    check(searches == 2, $sformatf("%0d searches, one more was needed", searches));
    check(model.band != band_before, "the band is unchanged after a step out of it");
    check(!cal_fail_seen, "cal_fail is set after a recoverable step");
  endtask

  task automatic loss_of_lock();
    bit  lost;
    bit  locked;
    bit  loss;
    realtime lost_at;
    reset_and_lock("reset");
    read_loss(loss);
    check(!loss, "the loss bit is set before any loss");
    model.ref_phase_step_s = 1.5e-9;
    model.ref_phase_step_time_s = $realtime * 1.0e-12 + 100.0e-9;
    run_until_loss(2.0, lost);
    check(lost, "a 1.5 ns phase step did not clear lock");
    lost_at = $realtime;
    run_until_lock(RELOCK_LIMIT_US, locked);
    check(locked, "no relock after the phase step");
    $display("lock returned %0.2f us after the loss", ($realtime - lost_at) / US);
    check(searches == 1, $sformatf("%0d searches after a phase step", searches));
    read_loss(loss);
    check(loss, "the loss bit is clear after a loss");
    write_register(STATUS, 8'h02);
    read_loss(loss);
    check(!loss, "writing one does not clear the loss bit");
  endtask

  task automatic reset_in_lock();
    reset_and_lock("first reset");
    #(3.3ns);
    rst_n = 1'b0;
    #(1ns);
    check(model.lock === 1'b0 && model.en === 1'b0 && model.preset === 1'b1
          && model.pump_en === 1'b0 && model.fll_en === 1'b0 && model.cal_fail === 1'b0,
          "the outputs do not return to their reset values at once");
    losses = 0;
    reset_and_lock("second reset");
    check(searches == 2, $sformatf("%0d searches after two resets", searches));
  endtask

  task automatic calibration_failure();
    logic [7:0] value;
    bit locked;
    int searches_before;
    realtime deadline;
    release_reset();
    deadline = $realtime + CAL_FAIL_LIMIT_US * US;
    while ($realtime < deadline && !cal_fail_seen) cycle();
    check(cal_fail_seen, $sformatf("cal_fail is not set within %0.0f us", CAL_FAIL_LIMIT_US));
    check(locks == 0, "lock declared where the band cannot reach 3.2 GHz");
    $display("longest track stretch %0d cycles, acquire left %0d times", longest_track, tracks);
    searches_before = searches;
    check(searches == 2, $sformatf("%0d searches before cal_fail, not 2", searches));
    run_until_lock(30.0, locked);
    check(!locked, "lock declared where the band cannot reach 3.2 GHz");
    check(searches == searches_before, "a search follows cal_fail");
    check(model.cal_fail === 1'b1, "cal_fail does not stay set");
    read_register(STATUS, value);
    check(value[2], "the status register does not show cal_fail");
  endtask

  // Each read takes the low byte on the first edge of its address, holds that address for one to
  // HOLD_MAX edges, then reads the high byte. The result updates on the second edge, so a hold of
  // three edges or more keeps the address past the update. Both bytes and every low byte returned
  // while the address is held must come from the result at that first edge.
  task automatic monitor_read();
    logic [7:0] low;
    logic [7:0] high;
    logic [15:0] old_result;
    logic [15:0] new_result;
    int  hold;
    int  updates = 0;
    int  spanning = 0;
    bit  steady;
    bit  locked;
    release_reset();
    while (updates < MONITOR_UPDATES) begin
      @(negedge model.ref_clk);
      if (model.ctrl.frequency.timer == model.ctrl.frequency.length - 13'd2) begin
        old_result = model.ctrl.monitor;
        hold = HOLD_MAX - updates % HOLD_MAX;
        addr = MONITOR_LOW;
        @(negedge model.ref_clk);
        low = rdata;
        steady = 1'b1;
        repeat (hold - 1) begin
          @(negedge model.ref_clk);
          steady &= rdata == low;
        end
        addr = MONITOR_HIGH;
        @(negedge model.ref_clk);
        high = rdata;
        addr = STATUS;
        new_result = model.ctrl.monitor;
        updates++;
        check({high, low} == old_result && steady,
              $sformatf("monitor read %04h (low byte %0s) over %0d edges across an update from %04h to %04h",
                        {high, low}, steady ? "steady" : "moving", hold, old_result, new_result));
        if (hold > 2 && old_result[15:8] != new_result[15:8]) spanning++;
      end
    end
    check(spanning > 0, "no held monitor read spanned an update that changed the high byte");
    run_until_lock(LOCK_LIMIT_US, locked);
    check(locked, "no lock after the monitor reads");
    run_for(12.0);
    read_register(MONITOR_LOW, low);
    read_register(MONITOR_HIGH, high);
    check({high, low} == 16'd512, $sformatf("monitor reads %0d in lock, not 512", {high, low}));
  endtask

  // Restart with the band forced skips the search, and the window field sets the monitor
  task automatic register_control();
    logic [7:0] value;
    logic [7:0] low;
    logic [7:0] high;
    logic [2:0] band_locked;
    bit locked;
    reset_and_lock("reset");
    band_locked = model.band;
    read_register(BAND, value);
    check(value == {5'd0, band_locked}, $sformatf("BAND reads %02h with band %0d", value, band_locked));

    write_register(CONTROL, {1'b0, band_locked, 2'd1, 1'b1, 1'b1});
    run_for(0.1);
    check(model.lock === 1'b0, "restart does not clear lock");
    run_until_lock(RELOCK_LIMIT_US, locked);
    check(locked, "no lock on the forced band");
    check(searches == 1, "a search ran with the band forced");
    check(model.band == band_locked, $sformatf("band %0d, %0d was forced", model.band, band_locked));
    read_register(CONTROL, value);
    check(value == {1'b0, band_locked, 2'd1, 1'b1, 1'b0}, $sformatf("CONTROL reads %02h", value));
    run_for(25.0);
    read_register(MONITOR_LOW, low);
    read_register(MONITOR_HIGH, high);
    check({high, low} == 16'd1024, $sformatf("monitor reads %0d over 1024 cycles", {high, low}));

    write_register(CONTROL, 8'h01);
    run_until_lock(LOCK_LIMIT_US, locked);
    check(locked, "no lock after a restart with a search");
    check(searches == 2, $sformatf("%0d searches after a restart", searches));
  endtask

  // A reset in the middle of the first search restarts it, and the restarted search counts
  task automatic reset_in_search();
    bit locked;
    release_reset();
    run_for(6.0);
    check(model.preset === 1'b1 && searches == 1, "the first search is not running 6 us after reset");
    #(3.3ns);
    rst_n = 1'b0;
    #(200ns);
    @(posedge model.ref_clk);
    #(1ns) rst_n = 1'b1;
    run_until_lock(LOCK_LIMIT_US, locked);
    check(locked, $sformatf("no lock within %0.0f us of the second reset", LOCK_LIMIT_US));
    check(searches == 2, $sformatf("%0d searches after a reset inside the first", searches));
  endtask

  // REFERENCE GAPS
  // The reference's edges stop in lock for gap_cycles cycles, or for good where it is below zero.
  // Lock must fall on the watchdog's time without any reference edge, the loss bit must be set once
  // the reference is back, and the loop must relock through acquire and track with no search.
  int div_edges = 0;

  always @(posedge model.div32) div_edges++;

  task automatic reference_gap();
    real     first_missing_s;
    int      edges_before;
    realtime deadline;
    realtime lock_fell;
    int      locks_before;
    int      tracks_before;
    bit      locked;
    bit      loss;
    real     worst_ps;
    reset_and_lock("reset");
    run_for(1.0);
    first_missing_s = model.t_ref_edge;
    model.ref_gap_cycles = gap_cycles;
    model.ref_gap_time_s = first_missing_s;
    #(first_missing_s * 1.0e12 - $realtime);
    edges_before = div_edges;
    deadline = $realtime + 20.0 * 1.0e12 / model.ref_hz;
    while (model.lock === 1'b1 && $realtime < deadline) @(posedge model.div32 or negedge model.lock);
    lock_fell = $realtime;
    check(model.lock !== 1'b1 && div_edges - edges_before <= WATCHDOG_EDGES,
          $sformatf("lock still high %0d div32 edges after the reference stopped, the watchdog allows %0d",
                    div_edges - edges_before, WATCHDOG_EDGES));
    $display("lock fell %0.2f ns and %0d div32 edges after the first missing reference edge",
             (lock_fell - first_missing_s * 1.0e12) / 1.0e3, div_edges - edges_before);

    locks_before = locks;
    tracks_before = tracks;
    if (gap_cycles < 0) begin
      #(GAP_WAIT_US * US);
      check(model.lock !== 1'b1 && locks == locks_before,
            $sformatf("lock high with no reference for %0.0f us", GAP_WAIT_US));
    end else begin
      run_until_lock(RELOCK_LIMIT_US, locked);
      check(locked, "no relock after the reference returned");
      $display("lock returned %0.2f us after it fell", ($realtime - lock_fell) / US);
      check(tracks > tracks_before, "lock returned without passing through acquire and track");
      check(searches == 1, $sformatf("%0d searches after a gap in the reference", searches));
      read_loss(loss);
      check(loss, "the loss bit is clear after the reference stopped in lock");
      if (locked) begin
        run_settled(200, worst_ps);
        check(worst_ps < SETTLED_PS, $sformatf("phase error %0.2f ps after relock", worst_ps));
      end
    end
  endtask

  // SAMPLING APERTURE
  // The divider offset moves div32 through the reference's rising edge in lock, where the watchdog
  // and the divider counter sample data that changes on the other clock. Lock must hold.
  task automatic aperture_sweep();
    real aligned_s;
    int  losses_before;
    reset_and_lock("reset");
    run_for(1.0);
    aligned_s = model.div_offset_s - model.pfd_spacing_s;
    losses_before = losses;
    for (int point = -APERTURE_POINTS; point <= APERTURE_POINTS; point++) begin
      model.div_offset_s = aligned_s + point * APERTURE_STEP_S;
      repeat (APERTURE_HOLD) cycle();
    end
    check(losses == losses_before && model.lock === 1'b1,
          "lock fell while div32 moved through the reference edge");
`ifdef APERTURE
    check(model.ctrl.watchdog.gray_cell.resolved > 0 && model.ctrl.counter.gray_cell.resolved > 0,
          "no sample fell inside the aperture");
    $display("samples inside the aperture: %0d of the watchdog, %0d of the divider counter",
             model.ctrl.watchdog.gray_cell.resolved, model.ctrl.counter.gray_cell.resolved);
`else
    check(1'b0, "the aperture case needs the bench's synchroniser model");
`endif
  endtask

  // MAIN
  initial begin
    if (!$value$plusargs("case=%s", case_kind)) $fatal(1, "logic_bench: no +case=KIND given");
    void'($value$plusargs("step=%f", step));
    expect_cal_fail = $test$plusargs("cal_fail");
    void'($value$plusargs("band=%d", expected_band));
    extrapolation_differs = $test$plusargs("extrapolation_differs");
    quiet_helper = $test$plusargs("quiet_helper");
    void'($value$plusargs("gap_cycles=%d", gap_cycles));
    #(1ns);
    rst_n = 1'b0;

    if (case_kind == "reset_lock") reset_to_lock();
    else if (case_kind == "step") reference_step();
    else if (case_kind == "step_out") step_out_of_band();
    else if (case_kind == "loss") loss_of_lock();
    else if (case_kind == "reset_in_lock") reset_in_lock();
    else if (case_kind == "cal_fail") calibration_failure();
    else if (case_kind == "monitor") monitor_read();
    else if (case_kind == "registers") register_control();
    else if (case_kind == "reset_in_search") reset_in_search();
    else if (case_kind == "gap") reference_gap();
    else if (case_kind == "aperture") aperture_sweep();
    else $fatal(1, "logic_bench: unknown case %s", case_kind);

    if (!expect_cal_fail)
      check(!cal_fail_seen, "cal_fail is set in a case that can lock");
    if (case_kind != "gap")
      check(trips == 0, $sformatf("the reference watchdog tripped %0d times with the reference running", trips));
    else
      check(trips == 1, $sformatf("the reference watchdog tripped %0d times for one gap", trips));
    check(acquire_entries > 0, "acquire was never entered");
    check(model.assertion_failures == 0,
          $sformatf("%0d assertions of the model failed", model.assertion_failures));
    $display("realign pulsed %0d times on %0d entries into acquire", realign_pulses, acquire_entries);
    $display("worst ratio error while locked %0.4f%%", 100.0 * worst_ratio_error);
    $display("checks = %0d", checks);
    $display("misses = %0d", misses);
    $display("cal_fail_flagged = %0d", expect_cal_fail && cal_fail_seen ? 1 : 0);
    $finish;
  end

endmodule
