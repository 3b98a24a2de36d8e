// Start-up sequencer: trim and band searches, lock detection, time-out and retry.
module sequencer
  import howvane_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // SETTINGS
  input  logic [7:0]            bias_cycles,
  input  logic [7:0]            settle_cycles,
  input  logic [7:0]            trim_window,
  input  logic [7:0]            trim_target,
  input  logic [7:0]            ilfd_offset,
  input  logic [7:0]            band_window,
  input  logic [11:0]           band_target,
  input  logic [3:0]            lock_tolerance,
  input  logic [3:0]            lol_tolerance,
  input  logic [3:0]            move_min,
  input  logic [3:0]            preset_wait,      // 16 logic cycles each
  input  logic [11:0]           timeout,
  input  logic                  lol_clear,

  // WINDOW
  output logic                  window_start,
  output logic [7:0]            window_length,
  input  logic                  window_valid,
  input  logic [COUNT_BITS-1:0] window_count,
  input  logic                  window_slip,
  input  logic                  ref_lost,         // synchronised, one cycle

  // ANALOG CONTROLS AND STATUS
  output logic [2:0]            band,
  output logic [3:0]            trim,
  output logic                  bias_en,
  output logic                  vco_en,
  output logic                  cp_en,
  output logic                  preset,
  output logic                  lock,
  output logic                  lol,
  output logic                  cal_done,
  output logic                  cal_fail
);

  typedef enum logic [2:0] {BIAS, SETTLE, MEASURE, WAKE, ACQUIRE, LOCKED, FAILED} state_t;
  typedef enum logic [2:0] {TRIM_SAR, TRIM_NEIGHBOUR, BAND_SAR, BAND_NEIGHBOUR, BAND_STEP} step_t;

  state_t state;
  step_t  step;

  logic [7:0]            cycles;
  logic [1:0]            bit_index;
  logic [COUNT_BITS-1:0] first_count;
  logic [3:0]            first_code;
  logic [3:0]            trim_search;       // code from the trim search
  logic [2:0]            candidate;         // trim offsets 0, +1, -1, +2, -2
  logic                  band_stepped;
  logic [11:0]           timer;
  logic                  good_seen;
  logic                  previous_slip;
  logic                  preset_settling;   // preset raised again after a release

  // The pump's current sources take up to 16 ns at ss to come up after cp_en rises, and preset
  // holds the PFD in reset, so cp_en rises this many cycles (53 ns) before preset falls.
  localparam int PUMP_LEAD = 4;

  // TARGETS
  logic [COUNT_BITS-1:0] trim_goal, band_goal;

  assign trim_goal = {5'b0, trim_target} + {{5{ilfd_offset[7]}}, ilfd_offset};
  assign band_goal = {1'b0, band_target};

  // The count is compared by its middle, n + 0.5, so a count equal to the target reads high.
  function automatic logic [COUNT_BITS+1:0] distance(input logic [COUNT_BITS-1:0] count,
                                                    input logic [COUNT_BITS-1:0] goal);
    logic signed [COUNT_BITS+2:0] twice;
    twice = $signed({2'b00, count, 1'b1}) - $signed({2'b00, goal, 1'b0});
    return (twice < 0) ? (COUNT_BITS+2)'(-twice) : (COUNT_BITS+2)'(twice);
  endfunction

  function automatic logic [COUNT_BITS-1:0] difference(input logic [COUNT_BITS-1:0] a,
                                                      input logic [COUNT_BITS-1:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  // TRIM CANDIDATES
  function automatic logic signed [5:0] candidate_code(input logic [3:0] base, input logic [2:0] k);
    logic signed [5:0] offset;
    case (k)
      3'd1:    offset = 6'sd1;
      3'd2:    offset = -6'sd1;
      3'd3:    offset = 6'sd2;
      3'd4:    offset = -6'sd2;
      default: offset = 6'sd0;
    endcase
    return $signed({2'b00, base}) + offset;
  endfunction

  logic       next_found;
  logic [2:0] next_candidate;
  logic [3:0] next_trim;

  always_comb begin
    logic signed [5:0] code;
    next_found     = 1'b0;
    next_candidate = candidate;
    next_trim      = trim;
    for (int k = 4; k >= 1; k--) begin
      code = candidate_code(trim_search, 3'(k));
      if (3'(k) > candidate && code >= 0 && code <= 15) begin
        next_found     = 1'b1;
        next_candidate = 3'(k);
        next_trim      = 4'(code);
      end
    end
  end

  // DECISIONS ON THE LAST WINDOW
  logic                  trim_high, band_low, moved, good_window, off_window, keep_neighbour;
  logic [COUNT_BITS-1:0] goal;
  logic [1:0]            sar_bit;

  assign trim_high      = window_count >= trim_goal;
  assign band_low       = window_count < band_goal;
  assign moved          = difference(window_count, first_count) >= {9'b0, move_min};
  assign good_window    = difference(window_count, band_goal) <= {9'b0, lock_tolerance} && !window_slip;
  assign off_window     = difference(window_count, band_goal) >= {9'b0, lol_tolerance};
  // The trim compares the middles of its counts, where t and t - 1 tie. The one that reads the
  // target is then kept, since with a code step above one edge it is the nearer one in most
  // cases. The band compares whole counts, which the gated counter gives without bias, and keeps
  // the last trial on a tie.
  assign goal           = (step == TRIM_NEIGHBOUR) ? trim_goal : band_goal;
  assign keep_neighbour = (step == TRIM_NEIGHBOUR)
                          ? (distance(window_count, goal) < distance(first_count, goal)
                             || (distance(window_count, goal) == distance(first_count, goal) && window_count == goal))
                          : difference(window_count, goal) < difference(first_count, goal);
  assign sar_bit        = bit_index;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= BIAS;
      step          <= TRIM_SAR;
      cycles        <= '0;
      bit_index     <= 2'd3;
      first_count   <= '0;
      first_code    <= '0;
      trim_search   <= 4'b1000;
      candidate     <= '0;
      band_stepped  <= 1'b0;
      timer         <= '0;
      good_seen     <= 1'b0;
      previous_slip <= 1'b0;
      preset_settling <= 1'b0;
      window_start  <= 1'b0;
      window_length <= '0;
      band          <= 3'b100;
      trim          <= 4'b1000;
      bias_en       <= 1'b0;
      vco_en        <= 1'b0;
      cp_en         <= 1'b0;
      preset        <= 1'b1;
      lock          <= 1'b0;
      lol           <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      window_start <= 1'b0;
      if (ref_lost)
        lol <= 1'b1;
      else if (lol_clear)
        lol <= 1'b0;
      if (state == ACQUIRE && timer != 12'hFFF) timer <= timer + 1'b1;

      case (state)
        // BIAS START-UP
        BIAS: begin
          bias_en <= 1'b1;
          if ({1'b0, cycles} + 9'd1 >= {1'b0, bias_cycles}) begin
            cycles    <= '0;
            step      <= TRIM_SAR;
            bit_index <= 2'd3;
            trim      <= 4'b1000;
            state     <= SETTLE;
          end else
            cycles <= cycles + 1'b1;
        end

        // vctrl needs about 1 us to return to the preset voltage after a release, so the
        // first window after preset is raised again waits for it.
        SETTLE:
          if ({1'b0, cycles} + 9'd1 >= {1'b0, preset_settling ? {preset_wait, 4'h0} : settle_cycles}) begin
            preset_settling <= 1'b0;
            window_start  <= 1'b1;
            window_length <= (step == TRIM_SAR || step == TRIM_NEIGHBOUR) ? trim_window : band_window;
            state         <= MEASURE;
          end else
            cycles <= cycles + 1'b1;

        MEASURE:
          if (window_valid) begin
            cycles <= '0;
            state  <= SETTLE;
            case (step)
              // TRIM SEARCH, frequency falls as the code rises
              TRIM_SAR:
                if (bit_index != 2'd0) begin
                  if (!trim_high) trim[sar_bit] <= 1'b0;
                  trim[sar_bit - 1'b1] <= 1'b1;
                  bit_index <= bit_index - 1'b1;
                end else begin
                  first_count <= window_count;
                  first_code  <= trim;
                  if (trim_high && trim != 4'd15) begin
                    trim <= trim + 1'b1;
                    step <= TRIM_NEIGHBOUR;
                  end else if (!trim_high && trim != 4'd0) begin
                    trim <= trim - 1'b1;
                    step <= TRIM_NEIGHBOUR;
                  end else begin
                    trim_search <= trim;
                    candidate   <= '0;
                    vco_en      <= 1'b1;
                    band        <= 3'b100;
                    bit_index   <= 2'd2;
                    step        <= BAND_SAR;
                  end
                end

              TRIM_NEIGHBOUR: begin
                trim_search <= keep_neighbour ? trim : first_code;
                trim        <= keep_neighbour ? trim : first_code;
                candidate   <= '0;
                vco_en      <= 1'b1;
                band        <= 3'b100;
                bit_index   <= 2'd2;
                step        <= BAND_SAR;
              end

              // BAND SEARCH, frequency rises with the code
              BAND_SAR:
                if (bit_index != 2'd0) begin
                  if (!band_low) band[sar_bit] <= 1'b0;
                  band[sar_bit - 1'b1] <= 1'b1;
                  bit_index <= bit_index - 1'b1;
                end else begin
                  first_count <= window_count;
                  first_code  <= {1'b0, band};
                  band        <= (band_low && band != 3'd7) ? band + 1'b1 : band - 1'b1;
                  step        <= BAND_NEIGHBOUR;
                end

              // Only the final band and its neighbour are judged for movement, because the
              // earlier trials may lie outside the divider's locking range.
              BAND_NEIGHBOUR:
                if (!moved) begin
                  if (next_found) begin
                    candidate    <= next_candidate;
                    trim         <= next_trim;
                    band_stepped <= 1'b0;
                    band         <= 3'b100;
                    bit_index    <= 2'd2;
                    step         <= BAND_SAR;
                  end else
                    state <= FAILED;
                end else begin
                  if (!keep_neighbour) band <= first_code[2:0];
                  cp_en <= 1'b1;
                  state <= WAKE;
                end

              BAND_STEP: begin
                cp_en <= 1'b1;
                state <= WAKE;
              end

              default: state <= FAILED;
            endcase
          end

        // RELEASE
        WAKE:
          if ({1'b0, cycles} + 9'd1 >= 9'(PUMP_LEAD)) begin
            preset        <= 1'b0;
            timer         <= '0;
            good_seen     <= 1'b0;
            window_start  <= 1'b1;
            window_length <= band_window;
            state         <= ACQUIRE;
          end else
            cycles <= cycles + 1'b1;

        // LOCK DETECTION
        ACQUIRE:
          if (window_valid) begin
            if (good_window) begin
              window_start <= 1'b1;
              good_seen    <= 1'b1;
              if (good_seen) begin
                lock          <= 1'b1;
                cal_done      <= 1'b1;
                previous_slip <= 1'b0;
                state         <= LOCKED;
              end
            end else begin
              good_seen <= 1'b0;

              // A time-out acts only on a window that is not good, so a loop that settles late
              // is confirmed before its band is stepped.
              if (timer < timeout)
                window_start <= 1'b1;
              else if (!band_stepped && window_count >= band_goal && band != 3'd0) begin
                band         <= band - 1'b1;
                band_stepped <= 1'b1;
                preset       <= 1'b1;
                preset_settling <= 1'b1;
                cp_en        <= 1'b0;
                cycles       <= '0;
                step         <= BAND_STEP;
                state        <= SETTLE;
              end else if (!band_stepped && window_count < band_goal && band != 3'd7) begin
                band         <= band + 1'b1;
                band_stepped <= 1'b1;
                preset       <= 1'b1;
                preset_settling <= 1'b1;
                cp_en        <= 1'b0;
                cycles       <= '0;
                step         <= BAND_STEP;
                state        <= SETTLE;
              end else if (next_found) begin
                candidate    <= next_candidate;
                trim         <= next_trim;
                band_stepped <= 1'b0;
                band         <= 3'b100;
                bit_index    <= 2'd2;
                preset       <= 1'b1;
                preset_settling <= 1'b1;
                cp_en        <= 1'b0;
                cycles       <= '0;
                step         <= BAND_SAR;
                state        <= SETTLE;
              end else
                state <= FAILED;
            end
          end

        LOCKED:
          if (window_valid) begin
            window_start  <= 1'b1;
            previous_slip <= window_slip;
            if (off_window || (window_slip && previous_slip) || ref_lost) begin
              lock      <= 1'b0;
              lol       <= 1'b1;
              timer     <= '0;
              good_seen <= 1'b0;
              state     <= ACQUIRE;
            end
          end else if (ref_lost) begin
            lock      <= 1'b0;
            lol       <= 1'b1;
            timer     <= '0;
            good_seen <= 1'b0;
            state     <= ACQUIRE;
          end

        // CALIBRATION FAILED, loop left open at the preset
        FAILED: begin
          preset   <= 1'b1;
          cp_en    <= 1'b0;
          lock     <= 1'b0;
          cal_fail <= 1'b1;
          cal_done <= 1'b1;
        end

        default: state <= FAILED;
      endcase
    end

endmodule
