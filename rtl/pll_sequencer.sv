// Start-up sequencer, band search, and lock and loss detection.
module pll_sequencer (
  input  logic            ref_clk,
  input  logic            rst_n,
  input  logic            restart,
  input  logic            force_band,
  input  logic [2:0]      forced_band,
  input  logic [15:0]     div_count,
  input  logic            active,
  input  logic            reference_lost, // the watchdog saw the reference stop
  output logic            en,
  output logic [2:0]      band,
  output logic            preset,
  output logic            acquire,
  output logic            gear,
  output logic            pump_en,
  output logic            fll_en,
  output logic            realign,       // one cycle on every entry into acquire
  output logic            lock,
  output logic            cal_fail,
  output logic            loss,          // one cycle, when a declared lock is lost
  output logic [2:0]      state,
  output logic [1:0]      searches,      // since the last lock
  output logic [7:0][7:0] search_error,  // count minus 512 for each code, saturated
  output logic [7:0]      search_valid
);

  // TIMING
  localparam int WAIT_CYCLES   = 100;    // bias and swing
  localparam int SETTLE_CYCLES = 16;
  localparam int WINDOW        = 512;
  localparam int ACQUIRE_QUIET = 8;
  localparam int LOCK_QUIET    = 64;
  localparam int GEAR_QUIET    = 100;
  localparam int RELOCK_CYCLES = 2048;
  localparam int MAX_SEARCHES  = 2;
  localparam logic [15:0] TARGET = 16'd512;

  // STATES
  localparam logic [2:0] WAIT    = 3'd0;
  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] CHOOSE  = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] TRACK   = 3'd4;

  logic [2:0]  state_next;
  logic [9:0]  timer;
  logic [15:0] start;
  logic [1:0]  bit_index;
  logic [6:0]  quiet;
  logic        active_prev;
  logic [10:0] relock_timer;

  // WINDOW COUNT
  logic [15:0]        counted;
  logic signed [16:0] error;
  logic signed [7:0]  error_saturated;
  logic               too_fast;
  logic               frequency_ok;

  assign counted      = div_count - start;
  assign error        = $signed({1'b0, counted}) - $signed({1'b0, TARGET});
  assign too_fast     = counted > TARGET;
  assign frequency_ok = (error >= -17'sd1) && (error <= 17'sd1);

  always_comb
    if (error > 17'sd127)
      error_saturated = 8'sd127;
    else if (error < -17'sd128)
      error_saturated = -8'sd128;
    else
      error_saturated = error[7:0];

  // SEARCH WINDOWS
  // Where code 1 counts no more than 512, the decisions end on the bracket of codes 0 and 1 with
  // code 0 uncounted, so code 0 gets one more window. Code 0 is never a trial code, so a window
  // at band 0 is always that extra one.
  logic window_end;
  logic count_zero;

  assign window_end = timer == 10'(SETTLE_CYCLES + WINDOW - 1);
  assign count_zero = bit_index == 2'd0 && band == 3'd1 && !too_fast;

  // BRACKET CHOICE
  logic signed [8:0] lower_error;
  logic signed [8:0] upper_error;
  logic [8:0]        lower_distance;
  logic [8:0]        upper_distance;
  logic              take_lower;

  function automatic logic signed [8:0] widen(input logic [7:0] value);
    return {value[7], value};
  endfunction

  always_comb begin
    lower_error    = widen(search_error[band]);
    upper_error    = (band == 3'd7) ? 9'sd0 : widen(search_error[band + 3'd1]);
    lower_distance = (lower_error < 0) ? 9'(-lower_error) : 9'(lower_error);
    upper_distance = (upper_error < 0) ? 9'(-upper_error) : 9'(upper_error);
    take_lower     = (band == 3'd7) || (lower_distance <= upper_distance);
  end

  // RETRIES
  logic relock_expired;
  logic retry;
  logic give_up;
  logic begin_search;
  logic track_window_end;
  logic lost;

  assign relock_expired   = (state == ACQUIRE || state == TRACK) && !lock && !cal_fail
                            && relock_timer == 11'(RELOCK_CYCLES - 1);
  assign retry            = relock_expired && searches < 2'(MAX_SEARCHES);
  assign give_up          = relock_expired && searches >= 2'(MAX_SEARCHES);
  assign begin_search     = restart || retry || (state == WAIT && timer == 10'(WAIT_CYCLES - 1));
  assign track_window_end = state == TRACK && timer == 10'(WINDOW - 1);
  assign lost             = (state == TRACK && ((active && active_prev)
                            || (lock && track_window_end && !frequency_ok)))
                            || (reference_lost && (state == ACQUIRE || state == TRACK));

  // NEXT STATE
  always_comb begin
    state_next = state;
    case (state)
      SEARCH:
        if (window_end && bit_index == 2'd0 && !count_zero)
          state_next = CHOOSE;
      CHOOSE:
        state_next = ACQUIRE;
      ACQUIRE:
        if (!lost && !active && quiet >= 7'(ACQUIRE_QUIET - 1))
          state_next = TRACK;
      TRACK:
        if (lost)
          state_next = ACQUIRE;
      default: ;
    endcase
    if (begin_search)
      state_next = force_band ? ACQUIRE : SEARCH;
  end

  // SEQUENCER
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state        <= WAIT;
      timer        <= '0;
      start        <= '0;
      bit_index    <= 2'd2;
      band         <= 3'd4;
      quiet        <= '0;
      active_prev  <= 1'b0;
      relock_timer <= '0;
      searches     <= '0;
      lock         <= 1'b0;
      cal_fail     <= 1'b0;
      loss         <= 1'b0;
      search_error <= '0;
      search_valid <= '0;
    end else begin
      state       <= state_next;
      loss        <= lost && lock;
      quiet       <= active ? 7'd0 : (quiet == 7'd127 ? quiet : quiet + 7'd1);
      active_prev <= active;

      if (state == ACQUIRE || state == TRACK)
        relock_timer <= (lock || cal_fail || relock_expired) ? 11'd0 : relock_timer + 11'd1;
      else
        relock_timer <= '0;

      if (give_up)
        cal_fail <= 1'b1;

      case (state)
        WAIT:
          timer <= timer + 10'd1;

        SEARCH: begin
          timer <= timer + 10'd1;
          if (timer == 10'(SETTLE_CYCLES - 1))
            start <= div_count;
          if (window_end) begin
            search_error[band] <= error_saturated;
            search_valid[band] <= 1'b1;
            timer <= '0;
            if (!too_fast)
              band[bit_index] <= 1'b0;
            if (bit_index != 2'd0) begin
              band[bit_index - 2'd1] <= 1'b1;
              bit_index <= bit_index - 2'd1;
            end
          end
        end

        CHOOSE:
          if (!take_lower)
            band <= band + 3'd1;

        TRACK: begin
          timer <= timer + 10'd1;
          if (track_window_end) begin
            timer <= '0;
            start <= div_count;
            if (!lock && frequency_ok && quiet >= 7'(LOCK_QUIET)) begin
              lock     <= 1'b1;
              searches <= '0;
            end
          end
        end

        default: ;
      endcase

      // A run of quiet cycles is counted afresh in every state, and the lock window starts in track.
      if (state_next != state)
        quiet <= '0;

      if (state_next == TRACK && state != TRACK) begin
        timer       <= '0;
        start       <= div_count;
        active_prev <= 1'b0;
      end

      if (lost) begin
        lock  <= 1'b0;
        quiet <= '0;
      end

      if (begin_search) begin
        timer     <= '0;
        quiet     <= '0;
        lock      <= 1'b0;
        bit_index <= 2'd2;
        searches  <= (restart || state == WAIT) ? 2'd1 : searches + 2'd1;
        if (restart)
          cal_fail <= 1'b0;
        if (force_band) begin
          band <= forced_band;
        end else begin
          band         <= 3'd4;
          search_valid <= '0;
        end
      end
    end

  // OUTPUTS
  // Registered from the next state, so the analog controls change once and cleanly.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      en      <= 1'b0;
      preset  <= 1'b1;
      acquire <= 1'b1;
      gear    <= 1'b1;
      pump_en <= 1'b0;
      fll_en  <= 1'b0;
      realign <= 1'b0;
    end else begin
      en      <= 1'b1;
      preset  <= state_next == WAIT || state_next == SEARCH || state_next == CHOOSE;
      acquire <= state_next != TRACK;
      pump_en <= state_next == TRACK;
      fll_en  <= state_next == ACQUIRE || state_next == TRACK;
      realign <= state_next == ACQUIRE && state != ACQUIRE;
      if (state_next != TRACK)
        gear <= 1'b1;
      else if (state == TRACK && !active && quiet >= 7'(GEAR_QUIET - 1))
        gear <= 1'b0;
    end

endmodule
