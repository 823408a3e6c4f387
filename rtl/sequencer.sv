module sequencer (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reference_lost,
  input  logic [3:0] feedback_step,
  input  logic       feedback_stopped,
  input  logic       locked,
  input  logic       lock_lost,
  input  logic       det_early,
  input  logic       restart,
  input  logic       clk_en,
  input  logic       force_band,
  input  logic       force_trim,
  input  logic [2:0] forced_band,
  input  logic [4:0] forced_trim,
  output logic [2:0] band_code,
  output logic [4:0] trim_code,
  output logic       cp_preset,
  output logic       cp_hold,
  output logic       line_en,
  output logic       gate_en,
  output logic       lock_enable,
  output logic       quick_stop,
  output logic       ready,
  output logic       band_fail,
  output logic       trim_fail,
  output logic [2:0] state
);

  localparam logic [2:0] RESET         = 3'd0;
  localparam logic [2:0] SETTLE        = 3'd1;
  localparam logic [2:0] BAND_SEARCH   = 3'd2;
  localparam logic [2:0] ACQUIRE       = 3'd3;
  localparam logic [2:0] TRIM          = 3'd4;
  localparam logic [2:0] READY         = 3'd5;
  localparam logic [2:0] HOLDOVER      = 3'd6;
  localparam logic [2:0] FAILED        = 3'd7;

  localparam logic [8:0] SETTLE_LAST   = 9'd99;
  localparam logic [8:0] BAND_WAIT     = 9'd6;
  localparam logic [8:0] BAND_LAST     = 9'd37;
  localparam logic [8:0] ACQUIRE_LIMIT = 9'd400;
  localparam logic [15:0] READY_PROVED = 16'hffff;
  localparam logic [8:0] RING_UP       = 9'd16;
  localparam logic [8:0] TRIM_LAST     = 9'd95;
  localparam logic [8:0] HOLDOVER_WAIT = 9'd16;
  localparam logic [8:0] HOLDOVER_LAST = 9'd47;
  localparam logic [6:0] TARGET_COUNT  = 7'd32;
  localparam logic [6:0] CAPTURE_RANGE = 7'd8;
  localparam logic [3:0] STEP_LIMIT    = 4'd3;
  localparam logic [3:0] MAJORITY      = 4'd5;

  logic [2:0] band_index;
  logic [8:0] timer;
  logic [8:0] window_count;
  logic [6:0] band_count [8];
  logic       choosing;
  logic       retried;
  logic       line_on;
  logic       holdover_preset;
  logic       window_bad;
  logic       lost_previous;
  logic [3:0] high_samples;
  logic [15:0] ready_age;
  logic       band_forced;
  logic       trim_forced;
  logic [2:0] band_forced_to;
  logic [4:0] trim_forced_to;
  logic       force_changed;

  logic       step_bad;
  logic       count_fault;
  logic [8:0] window_total;
  logic [6:0] window_error;
  logic       in_capture;

  logic [2:0] best_band;
  logic [6:0] best_error;
  logic [2:0] nearest_band;
  logic [6:0] nearest_error;
  logic [2:0] neighbour;
  logic [6:0] spacing;
  logic       search_pass;

  logic [6:0] trim_time;
  logic [2:0] trim_step;
  logic [2:0] trim_bit;
  logic       keep_bit;
  logic [4:0] trim_result;

  function automatic logic [6:0] distance(input logic [6:0] a, input logic [6:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  assign step_bad     = feedback_step > STEP_LIMIT;
  assign count_fault  = step_bad || feedback_stopped;
  assign window_total = window_count + {5'd0, feedback_step};
  assign window_error = (window_total > 9'd127) ? 7'd127 : distance(window_total[6:0], TARGET_COUNT);
  assign in_capture   = !window_bad && !step_bad && window_error <= CAPTURE_RANGE;

  // A forced code is compared only while its force bit is set, so the codes can
  // be written ahead of the force bits without a return to settle.
  assign force_changed = force_band != band_forced || force_trim != trim_forced
                         || (force_band && forced_band != band_forced_to)
                         || (force_trim && forced_trim != trim_forced_to);

  // band nearest 800 MHz, judged against half the spacing to its neighbour
  always_comb begin
    best_band  = 3'd0;
    best_error = distance(band_count[0], TARGET_COUNT);
    for (int band = 1; band < 8; band++) begin
      if (distance(band_count[band], TARGET_COUNT) < best_error) begin
        best_band  = 3'(band);
        best_error = distance(band_count[band], TARGET_COUNT);
      end
    end
  end

  // The choice is registered before the spacing is judged, because the whole
  // search in one cycle missed the ref_clk period at the slow corner.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      nearest_band  <= '0;
      nearest_error <= '0;
    end else if (choosing) begin
      nearest_band  <= best_band;
      nearest_error <= best_error;
    end
  end

  always_comb begin
    if (band_count[nearest_band] < TARGET_COUNT ? nearest_band != 3'd7 : nearest_band == 3'd0)
      neighbour = nearest_band + 3'd1;
    else
      neighbour = nearest_band - 3'd1;
    spacing     = distance(band_count[neighbour], band_count[nearest_band]);
    search_pass = {nearest_error, 1'b0} <= {1'b0, spacing};
  end

  // trim steps of 16 cycles after the ring-up wait: 8 to wait, 8 to sample
  assign trim_time   = timer[6:0] - RING_UP[6:0];
  assign trim_step   = trim_time[6:4];
  assign trim_bit    = 3'd4 - trim_step;
  assign keep_bit    = high_samples + {3'd0, det_early} >= MAJORITY;
  assign trim_result = keep_bit ? trim_code : trim_code & ~(5'd1 << trim_bit);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= RESET;
      timer           <= '0;
      band_index      <= '0;
      band_code       <= 3'd4;
      trim_code       <= 5'd16;
      window_count    <= '0;
      for (int band = 0; band < 8; band++) band_count[band] <= '0;
      choosing        <= 1'b0;
      retried         <= 1'b0;
      line_on         <= 1'b0;
      holdover_preset <= 1'b0;
      window_bad      <= 1'b0;
      lost_previous   <= 1'b1;
      high_samples    <= '0;
      ready_age       <= '0;
      band_forced     <= 1'b0;
      trim_forced     <= 1'b0;
      band_forced_to  <= 3'd4;
      trim_forced_to  <= 5'd16;
      band_fail       <= 1'b0;
      trim_fail       <= 1'b0;
    end else begin
      lost_previous <= reference_lost;
      timer         <= timer + 9'd1;

      // A change of the forces after settle restarts as a write of restart does,
      // so a search never mixes forced and searched codes.
      if (restart || (state != RESET && state != SETTLE && force_changed)) begin
        state     <= SETTLE;
        timer     <= '0;
        retried   <= 1'b0;
        band_fail <= 1'b0;
        trim_fail <= 1'b0;
      end else begin
        case (state)
          RESET: begin
            state <= SETTLE;
            timer <= '0;
          end

          SETTLE: begin
            if (reference_lost) begin
              timer <= '0;
            end else if (timer == SETTLE_LAST) begin
              timer          <= '0;
              band_forced    <= force_band;
              trim_forced    <= force_trim;
              band_forced_to <= forced_band;
              trim_forced_to <= forced_trim;
              if (force_trim) trim_code <= forced_trim;
              if (force_band) begin
                state     <= ACQUIRE;
                band_code <= forced_band;
              end else begin
                state      <= BAND_SEARCH;
                band_index <= '0;
                band_code  <= '0;
                choosing   <= 1'b0;
              end
            end
          end

          BAND_SEARCH: begin
            if (reference_lost || step_bad) begin
              state <= SETTLE;
              timer <= '0;
            end else if (choosing) begin
              if (timer == 9'd1) begin
                timer     <= '0;
                band_code <= nearest_band;
                if (search_pass) begin
                  state <= ACQUIRE;
                end else begin
                  state     <= FAILED;
                  band_fail <= 1'b1;
                end
              end
            end else if (timer < BAND_WAIT) begin
              window_count <= '0;
            end else begin
              window_count <= window_total;
              if (timer == BAND_LAST) begin
                band_count[band_index] <= window_total[6:0];
                timer                  <= '0;
                if (band_index == 3'd7) begin
                  choosing <= 1'b1;
                end else begin
                  band_index <= band_index + 3'd1;
                  band_code  <= band_index + 3'd1;
                end
              end
            end
          end

          ACQUIRE: begin
            if (reference_lost || count_fault) begin
              state <= SETTLE;
              timer <= '0;
            end else if (locked) begin
              state        <= TRIM;
              timer        <= '0;
              line_on      <= 1'b1;
              high_samples <= '0;
              if (!trim_forced) trim_code <= 5'd16;
            end else if (timer == ACQUIRE_LIMIT - 9'd1) begin
              timer <= '0;
              if (retried) begin
                state     <= FAILED;
                band_fail <= 1'b1;
              end else begin
                state   <= SETTLE;
                retried <= 1'b1;
              end
            end
          end

          TRIM: begin
            // A stopped fb_clk keeps the codes and spends no retry. It is
            // judged before a loss of lock, which the missing edges can raise
            // in the same cycle.
            if (reference_lost || step_bad) begin
              state <= SETTLE;
              timer <= '0;
            end else if (feedback_stopped) begin
              state           <= HOLDOVER;
              timer           <= '0;
              holdover_preset <= 1'b0;
            end else if (lock_lost) begin
              // counts as an acquire time-out
              timer <= '0;
              if (retried) begin
                state     <= FAILED;
                band_fail <= 1'b1;
              end else begin
                state   <= SETTLE;
                retried <= 1'b1;
              end
            end else if (timer >= RING_UP) begin
              if (trim_forced) begin
                state     <= READY;
                timer     <= '0;
                ready_age <= '0;
              end else if (trim_time[3]) begin
                high_samples <= high_samples + {3'd0, det_early};
                if (trim_time[2:0] == 3'd7) begin
                  high_samples <= '0;
                  trim_code    <= trim_result;
                  if (trim_bit != 3'd0) trim_code[trim_bit - 3'd1] <= 1'b1;
                  if (timer == TRIM_LAST) begin
                    state     <= READY;
                    timer     <= '0;
                    ready_age <= '0;
                    trim_fail <= trim_result == 5'd0 || trim_result == 5'd31;
                  end
                end
              end
            end
          end

          READY: begin
            // A loop a few tenths of a percent off frequency stays inside the lock window for
            // several hundred cycles, so a loss of lock counts as an acquire time-out until
            // ready has held for 65535 cycles (1.3 ms), which proves the band.
            if (ready_age != READY_PROVED) ready_age <= ready_age + 16'd1;
            if (ready_age == READY_PROVED - 16'd1) retried <= 1'b0;

            // After a short reference gap the first feedback step can be out of
            // range before the reference watch is seen, so a bad step or a
            // stopped fb_clk holds the codes instead of searching the bands.
            if (reference_lost || count_fault) begin
              state           <= HOLDOVER;
              timer           <= '0;
              holdover_preset <= 1'b0;
            end else if (lock_lost) begin
              timer     <= '0;
              ready_age <= '0;
              if (ready_age == READY_PROVED) begin
                state <= ACQUIRE;
              end else if (retried) begin
                state     <= FAILED;
                band_fail <= 1'b1;
              end else begin
                state   <= SETTLE;
                retried <= 1'b1;
              end
            end
          end

          HOLDOVER: begin
            if (reference_lost && !lost_previous) begin
              timer <= '0;
            end else if (timer < HOLDOVER_WAIT) begin
              window_count <= '0;
              window_bad   <= 1'b0;
            end else begin
              window_count <= window_total;
              if (step_bad) window_bad <= 1'b1;
              if (timer == HOLDOVER_LAST) begin
                window_count <= '0;
                window_bad   <= 1'b0;
                if (in_capture && !reference_lost) begin
                  state           <= ACQUIRE;
                  timer           <= '0;
                  holdover_preset <= 1'b0;
                end else begin
                  timer           <= HOLDOVER_WAIT;
                  holdover_preset <= 1'b1;
                end
              end
            end
          end

          FAILED: timer <= '0;
        endcase
      end

      // line off from settle until the next trim
      if (state == SETTLE || state == FAILED) line_on <= 1'b0;
    end
  end

  // outputs registered from the state, so none can glitch on a state change
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cp_preset   <= 1'b1;
      cp_hold     <= 1'b1;
      line_en     <= 1'b0;
      gate_en     <= 1'b0;
      ready       <= 1'b0;
      lock_enable <= 1'b0;
      quick_stop  <= 1'b0;
    end else begin
      cp_preset   <= state == RESET || state == SETTLE || state == BAND_SEARCH || state == FAILED
                     || (state == HOLDOVER && holdover_preset);
      cp_hold     <= state == RESET || state == SETTLE || state == BAND_SEARCH || state == FAILED
                     || state == HOLDOVER;
      line_en     <= line_on && state != SETTLE && state != FAILED;
      gate_en     <= state == READY && clk_en;
      ready       <= state == READY;
      lock_enable <= state == ACQUIRE || state == TRIM || state == READY;
      quick_stop  <= state == TRIM || state == READY;
    end
  end

endmodule
