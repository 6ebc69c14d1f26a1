// =============================================================================
// calib_seq.sv    Start-up sequencer, band search, trim and lock
// =============================================================================

module calib_seq
  import bobriq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  // ---- registers -----------------------------------------------------------------
  input  logic [4:0]  ratio,
  input  logic        ratio_written,
  input  logic        band_hold,
  input  logic [3:0]  band_written,
  input  logic        trim_hold,
  input  logic [3:0]  trim_written,

  // ---- tap counter ---------------------------------------------------------------
  output logic        window,
  input  logic        busy,
  input  logic [9:0]  count,

  // ---- lock detector -------------------------------------------------------------
  output logic        monitor,
  input  logic        locked,
  input  logic        repeated,

  // ---- analog controls -----------------------------------------------------------
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic [3:0]  ratio_p,
  output logic        preset_en,
  output logic [5:0]  preset_code,
  output logic        cp_en,

  // ---- status --------------------------------------------------------------------
  output logic        lock,
  output logic        calibrating,
  output logic        failed
);

  // ---- timing --------------------------------------------------------------------
  localparam int INIT_CYCLES    = 16;
  localparam int SETTLE_CYCLES  = 8;
  localparam int SEARCH_WINDOW  = 32;
  localparam int MOVED_WINDOW   = 40;
  localparam int READ_LIMIT     = 31;    // counter still busy this long after a window
  localparam int ACQUIRE_LIMIT  = 255;   // step 4 and the 64-cycle run together
  localparam int CLEAR_RESTARTS = 4096;
  localparam int MAX_RESTARTS   = 3;

  typedef enum logic [3:0] {
    INIT, SEARCH, NEIGHBOUR, LOW_POINT, HIGH_POINT, MOVED, SCALE, CHECK,
    PREDICT, PRESET, ACQUIRE, LOCKED, FAILED
  } state_t;

  typedef enum logic [1:0] {SETTLE, OPEN, READ} phase_t;

  state_t      state;
  phase_t      phase;
  logic [6:0]  timer;
  logic [4:0]  read_timer;
  logic        seen_busy;
  logic        low_pending;

  logic [3:0]  cal_band;
  logic [1:0]  search_bit;
  logic [3:0]  trial_band;
  logic [10:0] trial_distance;
  logic [10:0] count_low, difference;
  logic [11:0] count_sum;          // low + high, or twice the middle of a moved band
  logic        counted;            // count_sum and difference belong to this band
  logic        hold_high;          // line from the high point, whose preset stays on
  logic        trim_valid;
  logic [3:0]  cal_trim;
  logic [1:0]  restarts;
  logic [12:0] dwell;              // cycles in ACQUIRE or in LOCKED

  // ---- targets at ratio N ----------------------------------------------------------
  // A window of M reference cycles reads M * N / 8 counts of fvco/8.
  logic [10:0] target_search, target_point;

  assign target_search = 11'(ratio) * 11'(SEARCH_WINDOW / TAP_DIVIDE);
  assign target_point  = 11'(ratio) * 11'(POINT_WINDOW / TAP_DIVIDE);

  // ---- count read-back -------------------------------------------------------------
  // A window that never showed the counter busy read a silent clk_tap, so it
  // counts zero. A counter still busy long after its window has lost clk_tap
  // while counting, and the calibration fails.
  logic        read_ready, counter_stuck, count_read;
  logic [10:0] read_value;

  assign read_ready    = !busy;
  assign read_value    = seen_busy ? 11'(count) : 11'd0;
  assign counter_stuck = read_timer == 5'(READ_LIMIT);
  assign count_read    = phase == READ && read_ready && !counter_stuck && !ratio_written;

  // ---- search distance -------------------------------------------------------------
  // Each search count keeps its distance from the target, so the neighbour is
  // judged with one subtraction.
  logic [10:0] search_distance;

  assign search_distance = read_value >= target_search ? read_value - target_search : target_search - read_value;

  // ---- moved band ------------------------------------------------------------------
  // The band moves once. If its carried line still misses the target, the
  // target lies between two bands and calibration fails. The old band's part
  // of the scaling runs while the new band settles and counts. Both counts of
  // the old band are ten-bit reads, so their sum fits in eleven bits.
  logic        scale_prepare, scale_start, scale_done;
  logic [10:0] scaled_difference;
  logic [10:0] moved_middle;       // 128-cycle count at mid from the 40-cycle count

  slope_scale scale (
    .clk(clk), .rst_n(rst_n), .prepare(scale_prepare), .start(scale_start),
    .difference(difference), .middle_sum(count_sum[10:0]),
    .middle_count(read_value[10:9] != 0 ? 9'h1ff : read_value[8:0]),
    .done(scale_done), .scaled(scaled_difference), .moved_middle(moved_middle)
  );

  assign scale_start = state == MOVED && count_read;

  // ---- two-point line against the target -------------------------------------------
  // The line is judged from its stored sum and difference, a cycle after the
  // high point's read or the end of the scaling, which keeps the counter and
  // the scaling off the comparisons. With e = 2T - low - high the target is
  // reachable inside the window when 7 |e| + margin <= 8 d, and lies in its
  // middle half when 7 |e| <= 4 d. The margin keeps count error from
  // accepting a band that misses by a hair.
  logic [10:0] read_difference;
  logic [11:0] line_error;         // |e|
  logic [15:0] weighted_error;
  logic        line_ok, line_middle, line_too_fast;

  always_comb begin
    read_difference = read_value >= count_low ? read_value - count_low : 11'd0;
    line_too_fast   = count_sum > {target_point, 1'b0};
    line_error      = line_too_fast ? count_sum - {target_point, 1'b0} : {target_point, 1'b0} - count_sum;
    weighted_error  = 16'(LINE_ERROR_WEIGHT) * 16'(line_error);
    line_ok         = weighted_error + 16'(LINE_MARGIN) <= 16'(WINDOW_SPAN_WEIGHT) * 16'(difference);
    line_middle     = weighted_error <= 16'(MIDDLE_SPAN_WEIGHT) * 16'(difference);
  end

  // ---- predicted preset ------------------------------------------------------------
  // The division starts as the line is judged, and runs for nothing when the
  // band then moves.
  logic [5:0] predicted_code;
  logic       predicted_ready;

  preset_calc preset_rule (
    .clk(clk), .rst_n(rst_n), .start(state == CHECK),
    .error_size(line_error), .error_negative(line_too_fast), .difference(difference),
    .code(predicted_code), .ready(predicted_ready)
  );

  // ---- trim ------------------------------------------------------------------------
  logic [3:0] trim_from_difference;
  logic       trim_ready;

  // The rule restarts on a new difference or a RATIO write. A difference
  // that comes out unchanged keeps the trim ready.
  logic       difference_changed;

  trim_calc trim_rule (
    .clk(clk), .rst_n(rst_n), .start(difference_changed || ratio_written),
    .difference(difference), .ratio(ratio),
    .trim(trim_from_difference), .ready(trim_ready)
  );

  // ---- sequence --------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= INIT;
      phase              <= SETTLE;
      timer              <= 7'(INIT_CYCLES - 1);
      read_timer         <= '0;
      seen_busy          <= 1'b0;
      low_pending        <= 1'b0;
      window             <= 1'b0;
      cal_band           <= 4'd8;
      search_bit         <= 2'd3;
      count_low          <= '0;
      count_sum          <= '0;
      difference         <= '0;
      counted            <= 1'b0;
      hold_high          <= 1'b0;
      trim_valid         <= 1'b0;
      cal_trim           <= 4'd0;
      restarts           <= '0;
      dwell              <= '0;
      scale_prepare      <= 1'b0;
      difference_changed <= 1'b0;
    end else begin
      scale_prepare      <= 1'b0;
      difference_changed <= 1'b0;
      if (trim_valid && trim_ready) cal_trim <= trim_from_difference;

      // ---- window and read-back timers ----
      if (window && busy) seen_busy <= 1'b1;
      if (busy && !window) begin
        if (read_timer != 5'(READ_LIMIT)) read_timer <= read_timer + 1'b1;
      end else
        read_timer <= '0;

      // ---- low point read during the high point's settling ----
      if (low_pending && read_ready) begin
        count_low   <= read_value;
        low_pending <= 1'b0;
      end

      if (ratio_written) begin
        // ---- RATIO write ----
        // While locked the band is kept when the new target's lock voltage
        // lies in the middle half of the window, and the trim follows N at
        // once with no preset. Every other write restarts step 1 and is not
        // counted as a restart.
        if (state == LOCKED && counted && line_middle) begin
          state         <= ACQUIRE;
          dwell         <= '0;
        end else begin
          state       <= INIT;
          phase       <= SETTLE;
          timer       <= 7'(INIT_CYCLES - 1);
          window      <= 1'b0;
          low_pending <= 1'b0;
          trim_valid  <= 1'b0;
          counted     <= 1'b0;
          if (state == FAILED) restarts <= '0;
        end
      end else
        case (state)

          // ---- step 1 ----
          INIT:
            if (timer != 0)
              timer <= timer - 1'b1;
            else if (band_hold) begin
              state <= LOW_POINT;
              phase <= SETTLE;
              timer <= 7'(SETTLE_CYCLES - 1);
              if (trim_hold) begin
                state     <= PREDICT;
                hold_high <= 1'b0;
              end
            end else begin
              state      <= SEARCH;
              phase      <= SETTLE;
              timer      <= 7'(SETTLE_CYCLES - 1);
              cal_band   <= 4'd8;
              search_bit <= 2'd3;
            end

          // ---- steps 2 and 3, counted phases ----
          SEARCH, NEIGHBOUR, LOW_POINT, HIGH_POINT, MOVED:
            if (counter_stuck) begin
              state       <= FAILED;
              low_pending <= 1'b0;
            end else
            case (phase)
              SETTLE:
                if (timer != 0)
                  timer <= timer - 1'b1;
                else if (!low_pending && !busy) begin
                  phase     <= OPEN;
                  window    <= 1'b1;
                  seen_busy <= 1'b0;
                  case (state)
                    SEARCH, NEIGHBOUR: timer <= 7'(SEARCH_WINDOW - 1);
                    MOVED:             timer <= 7'(MOVED_WINDOW - 1);
                    default:           timer <= 7'(POINT_WINDOW - 1);
                  endcase
                end

              OPEN:
                if (timer != 0)
                  timer <= timer - 1'b1;
                else begin
                  window <= 1'b0;
                  if (state == LOW_POINT) begin
                    // the high point settles while the low count is read
                    state       <= HIGH_POINT;
                    phase       <= SETTLE;
                    timer       <= 7'(SETTLE_CYCLES - 1);
                    low_pending <= 1'b1;
                  end else
                    phase <= READ;
                end

              default:
                if (read_ready) begin
                  phase <= SETTLE;
                  timer <= 7'(SETTLE_CYCLES - 1);
                  case (state)

                    SEARCH: begin
                      if (search_bit != 0) begin
                        search_bit <= search_bit - 1'b1;
                        cal_band   <= (read_value >= target_search ? cal_band : cal_band & ~(4'd1 << search_bit))
                                    | (4'd1 << (search_bit - 1'b1));
                      end else if (read_value >= target_search && cal_band == 4'd15) begin
                        state <= LOW_POINT;
                      end else begin
                        // count the neighbour across the target
                        state    <= NEIGHBOUR;
                        cal_band <= read_value >= target_search ? cal_band + 1'b1 : cal_band - 1'b1;
                      end
                    end

                    NEIGHBOUR: begin
                      state <= LOW_POINT;
                      if (search_distance >= trial_distance)
                        cal_band <= trial_band;
                    end

                    HIGH_POINT: begin
                      count_sum          <= 12'(count_low) + 12'(read_value);
                      difference         <= read_difference;
                      difference_changed <= read_difference != difference;
                      counted            <= 1'b1;
                      hold_high          <= 1'b1;
                      if (!trim_hold && read_difference < 11'(MIN_DIFFERENCE))
                        state <= FAILED;
                      else
                        state <= CHECK;
                    end

                    default:
                      state <= SCALE;
                  endcase
                end
            endcase

          // ---- moved band, slope carried over ----
          SCALE:
            if (scale_done) begin
              difference         <= scaled_difference;
              difference_changed <= scaled_difference != difference;
              count_sum          <= {moved_middle, 1'b0};
              hold_high          <= 1'b0;
              if (!trim_hold && scaled_difference < 11'(MIN_DIFFERENCE))
                state <= FAILED;
              else
                state <= CHECK;
            end

          // ---- line against the window ----
          // A moved band whose carried line still misses fails.
          CHECK:
            if (band_hold || line_ok) begin
              state      <= PREDICT;
              trim_valid <= 1'b1;
            end else if (!hold_high || (line_too_fast ? cal_band == 4'd15 : cal_band == 4'd0))
              state <= FAILED;
            else begin
              // one step, then a single count at mid in the new band
              state         <= MOVED;
              phase         <= SETTLE;
              timer         <= 7'(SETTLE_CYCLES - 1);
              cal_band      <= line_too_fast ? cal_band + 1'b1 : cal_band - 1'b1;
              scale_prepare <= 1'b1;
            end

          // ---- step 4, preset at the predicted lock voltage ----
          // The last count's preset holds until the code and the trim are
          // ready. With band and trim both held there are no counts, and the
          // preset stays at mid.
          PREDICT:
            if ((!counted || predicted_ready) && (trim_hold || trim_ready)) begin
              state <= PRESET;
              timer <= 7'(PRESET_CYCLES - 1);
            end

          PRESET:
            if (timer != 0)
              timer <= timer - 1'b1;
            else begin
              state <= ACQUIRE;
              dwell <= '0;
            end

          // ---- steps 4 and 5 ----
          ACQUIRE:
            if (locked && dwell != 0) begin
              state <= LOCKED;
              dwell <= '0;
            end else if (dwell == 13'(ACQUIRE_LIMIT))
              lose_lock();
            else
              dwell <= dwell + 1'b1;

          LOCKED:
            if (repeated)
              lose_lock();
            else if (dwell != 13'(CLEAR_RESTARTS)) begin
              dwell <= dwell + 1'b1;
              if (dwell == 13'(CLEAR_RESTARTS - 1)) restarts <= '0;
            end

          default: ;
        endcase
    end

  // ---- search step kept for the neighbour ----------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trial_band     <= 4'd0;
      trial_distance <= '0;
    end else if (state == SEARCH && count_read) begin
      trial_band     <= cal_band;
      trial_distance <= search_distance;
    end

  // ---- loss of lock ----------------------------------------------------------------
  task automatic lose_lock();
    if (restarts == 2'(MAX_RESTARTS))
      state <= FAILED;
    else begin
      restarts <= restarts + 1'b1;
      state      <= INIT;
      phase      <= SETTLE;
      timer      <= 7'(INIT_CYCLES - 1);
      trim_valid <= 1'b0;
      counted    <= 1'b0;
    end
  endtask

  // ---- outputs ---------------------------------------------------------------------
  logic acquiring;

  assign acquiring   = state == ACQUIRE || state == LOCKED;
  assign calibrating = !acquiring && state != FAILED;
  assign failed      = state == FAILED;
  assign lock        = state == LOCKED;
  assign monitor     = (state == ACQUIRE && dwell != 0) || state == LOCKED;
  assign cp_en       = acquiring;
  // A failed sequence parks with the pump off and the preset open, so the
  // outputs show no further restart.
  assign preset_en   = !acquiring && state != FAILED;
  assign ratio_p     = (acquiring || state == PRESET) ? 4'(ratio - 5'(RATIO_MIN)) : 4'd0;
  assign band        = band_hold ? band_written : cal_band;
  assign trim        = trim_hold ? trim_written : cal_trim;

  // The preset DAC draws no current at code 0, so every state without a
  // preset drives it.
  always_comb
    case (state)
      LOW_POINT:               preset_code = 6'(PRESET_LOW);
      HIGH_POINT:              preset_code = 6'(PRESET_HIGH);
      CHECK, PREDICT:          preset_code = hold_high ? 6'(PRESET_HIGH) : 6'(PRESET_MID);
      PRESET:                  preset_code = counted ? predicted_code : 6'(PRESET_MID);
      ACQUIRE, LOCKED, FAILED: preset_code = 6'd0;
      default:                 preset_code = 6'(PRESET_MID);
    endcase

endmodule
