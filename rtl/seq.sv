// ============================================================
// seq.sv: trim, centring, alignment and margin monitor
// ============================================================

module seq #(
  parameter int CAL_SETTLE = 64,   // clk_cfg cycles for the line to settle after cal or a pattern change
  parameter int CODE_WAIT  = 8     // clk_cfg cycles after a code write before the checker clear
) (
  input  logic        clk,         // clk_cfg
  input  logic        rst_n,

  // control
  input  logic        start,
  input  logic        idle,
  input  logic        tx_prbs,
  input  logic        prbs15,
  input  logic        override,
  input  logic        retrain_en,
  input  logic [15:0] timeout,
  input  logic [3:0]  margin,

  // receive-side meter, stable while acknowledge equals request
  output logic        request,
  output logic        long_window,
  input  logic        acknowledge,
  input  logic [6:0]  ones_even,
  input  logic [6:0]  ones_odd,
  input  logic        aligned,
  input  logic [15:0] errors,

  // codes and patterns
  output logic        cal,
  output logic [5:0]  trim_e,
  output logic [5:0]  trim_o,
  output logic [6:0]  delay,
  output logic [3:0]  slip,
  output logic        training,
  output logic        align_pattern,

  // status
  output logic        busy,
  output logic        done,
  output logic        trim_fail,
  output logic        centre_fail,
  output logic        align_fail,
  output logic        retrain_req,
  output logic        quiet,
  output logic [15:0] window_errors,
  output logic [6:0]  run_first,
  output logic [7:0]  run_length
);

  // The state is one-hot, so that the steps' conditions never wait for a decode
  typedef enum int unsigned {
    IDLE, TRIM_SEARCH, TRIM_NEAR, TRIM_CHECK, CENTRE_SWEEP, CENTRE_END, CENTRE_CLOSE,
    CENTRE_PICK, CENTRE_HALF, CENTRE_SET, ALIGN_START, ALIGN_SEARCH, WINDOW, STEPS
  } step_t;

  function automatic logic [STEPS-1:0] one_hot(input step_t step);
    return (STEPS)'(1) << step;
  endfunction

  localparam logic [6:0] HALF = 7'd32;

  logic [STEPS-1:0] state;
  logic        start_pending, trained;
  logic        measure_go, measure_long, restart_timer;
  logic [7:0]  measure_wait;
  logic        measuring, requested, measured, acknowledge_sync;
  logic [7:0]  wait_count;
  logic        timed_out;

  // ---------------------------------------------------------------
  // Meter results, copied once stable
  // ---------------------------------------------------------------
  logic        error_free, above_e, above_o, aligned_held;
  logic [6:0]  ones_e, ones_o;
  logic [5:0]  distance_e, distance_o;
  logic [15:0] errors_held;

  // |ones - 32| for ones from 0 to 64
  function automatic logic [5:0] distance(input logic [6:0] ones);
    return (ones[6] | ones[5]) ? {ones[6], ones[4:0]} : ({1'b0, ~ones[4:0]} + 6'd1);
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error_free   <= 1'b0;
      above_e      <= 1'b0;
      above_o      <= 1'b0;
      aligned_held <= 1'b0;
      ones_e       <= '0;
      ones_o       <= '0;
      distance_e   <= '0;
      distance_o   <= '0;
      errors_held  <= '0;
    end else begin
      error_free   <= (errors == '0);
      above_e      <= (ones_even > HALF);
      above_o      <= (ones_odd > HALF);
      aligned_held <= aligned;
      ones_e       <= ones_even;
      ones_o       <= ones_odd;
      distance_e   <= distance(ones_even);
      distance_o   <= distance(ones_odd);
      errors_held  <= errors;
    end

  // ---------------------------------------------------------------
  // Step time-out, TIMEOUT x 256 clk_cfg cycles
  // ---------------------------------------------------------------
  logic [7:0]  prescale, remaining_low, remaining_high;
  logic        tick, borrow, low_zero, high_zero;

  // two halves with a registered borrow, for a short carry path; each half's zero flag
  // is registered with it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prescale       <= '0;
      tick           <= 1'b0;
      borrow         <= 1'b0;
      remaining_low  <= '0;
      remaining_high <= '0;
      low_zero       <= 1'b1;
      high_zero      <= 1'b1;
      timed_out      <= 1'b0;
    end else if (restart_timer || state[IDLE]) begin
      prescale       <= '0;
      tick           <= 1'b0;
      borrow         <= 1'b0;
      remaining_low  <= timeout[7:0];
      remaining_high <= timeout[15:8];
      low_zero       <= (timeout[7:0] == '0);
      high_zero      <= (timeout[15:8] == '0);
      timed_out      <= 1'b0;
    end else begin
      prescale <= prescale + 8'd1;
      tick     <= (prescale == 8'hFF);
      borrow   <= 1'b0;
      if (tick && !low_zero) begin
        remaining_low <= remaining_low - 8'd1;
        low_zero      <= (remaining_low == 8'd1);
      end else if (tick && !high_zero) begin
        remaining_low <= 8'hFF;
        low_zero      <= 1'b0;
        borrow        <= 1'b1;
      end
      if (borrow) begin
        remaining_high <= remaining_high - 8'd1;
        high_zero      <= (remaining_high == 8'd1);
      end
      timed_out <= low_zero && high_zero && !borrow;
    end

  // ---------------------------------------------------------------
  // Measurement through the meter: wait, request, acknowledge
  // ---------------------------------------------------------------
  sync2 acknowledge_synchroniser (.clk(clk), .rst_n(rst_n), .d(acknowledge), .q(acknowledge_sync));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      measuring   <= 1'b0;
      requested   <= 1'b0;
      measured    <= 1'b0;
      wait_count  <= '0;
      request     <= 1'b0;
      long_window <= 1'b0;
    end else begin
      measured <= 1'b0;
      if (measure_go) begin
        measuring   <= 1'b1;
        requested   <= 1'b0;
        wait_count  <= measure_wait;
        long_window <= measure_long;
      end else if (state[IDLE] || timed_out) begin
        measuring <= 1'b0;
      end else if (measuring) begin
        if (wait_count != '0)
          wait_count <= wait_count - 8'd1;
        else if (!requested) begin
          // a request left open by a time-out must finish first
          if (acknowledge_sync == request) begin
            request   <= ~request;
            requested <= 1'b1;
          end
        end else if (acknowledge_sync == request) begin
          // three cycles more, so that the copies and comparisons are this window's
          wait_count <= 8'd3;
          requested  <= 1'b0;
          measuring  <= 1'b0;
        end
      end else if (wait_count != '0) begin
        wait_count <= wait_count - 8'd1;
        measured   <= (wait_count == 8'd1);
      end
    end

  // ---------------------------------------------------------------
  // Trim search state
  // ---------------------------------------------------------------
  logic [2:0] bit_index;
  logic [1:0] near_step;
  logic [5:0] sar_e, sar_o, best_e, best_o;
  logic [5:0] best_distance_e, best_distance_o;
  logic       best_stuck_e, best_stuck_o;

  // more ones than half: the threshold is low, so the code must rise
  function automatic logic [5:0] sar_next(input logic [5:0] code, input logic [2:0] index,
                                          input logic above);
    logic [5:0] next;
    next = code;
    if (!above)
      next[index] = 1'b0;
    if (index != 3'd0)
      next[index - 3'd1] = 1'b1;
    return next;
  endfunction

  function automatic logic [5:0] neighbour(input logic [5:0] code, input logic [1:0] step);
    case (step)
      2'd1:    return (code == 6'd0)  ? code : code - 6'd1;
      2'd2:    return (code == 6'd63) ? code : code + 6'd1;
      default: return code;
    endcase
  endfunction

  function automatic logic stuck(input logic [5:0] code, input logic [6:0] ones);
    return (code == 6'd0 || code == 6'd63) && (ones == 7'd0 || ones == 7'd64);
  endfunction

  // Comparisons and the next neighbour code are registered, which costs a cycle,
  // because their inputs hold for a whole measurement.
  logic       closer_e, closer_o;
  logic [5:0] near_e, near_o;

  less_than #(.WIDTH(6)) closer_even (.clk(clk), .rst_n(rst_n), .a(distance_e), .b(best_distance_e), .less(closer_e));
  less_than #(.WIDTH(6)) closer_odd  (.clk(clk), .rst_n(rst_n), .a(distance_o), .b(best_distance_o), .less(closer_o));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      near_e <= '0;
      near_o <= '0;
    end else begin
      near_e <= neighbour(sar_e, near_step + 2'd1);
      near_o <= neighbour(sar_o, near_step + 2'd1);
    end

  // ---------------------------------------------------------------
  // Centring: error-free runs of delay codes
  // ---------------------------------------------------------------
  logic [6:0] code, run_start, any_start, complete_start, centre;
  logic [7:0] run_count, any_length, complete_length, complete_bar;
  logic [6:0] pick_start;
  logic [7:0] pick_length, run_next;
  logic [6:0] half_length;
  logic [6:0] code_next;
  logic       longer_any, longer_complete, longer_than_complete;

  less_than #(.WIDTH(8)) any_compare      (.clk(clk), .rst_n(rst_n), .a(any_length), .b(run_count), .less(longer_any));
  less_than #(.WIDTH(8)) complete_compare (.clk(clk), .rst_n(rst_n), .a(complete_bar), .b(run_count), .less(longer_than_complete));

  logic run_after_zero, complete_found, pick_empty;

  assign longer_complete = longer_than_complete & run_after_zero;

  // A later complete run replaces the kept one only when it is longer by more than 2 codes,
  // so that the clock stays as early in dline as the eye allows. complete_bar lags
  // complete_length by a cycle and its comparison takes two more, well inside a
  // measurement. run_start moves a measurement before run_after_zero is read, complete_length
  // last moves in CENTRE_SWEEP, five cycles before CENTRE_PICK reads complete_found, and
  // pick_length is set in CENTRE_PICK and judged two states later

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_next       <= '0;
      code_next      <= '0;
      run_after_zero <= 1'b0;
      complete_found <= 1'b0;
      complete_bar   <= '0;
      pick_empty     <= 1'b1;
    end else begin
      run_next       <= run_count + 8'd1;
      code_next      <= code + 7'd1;
      run_after_zero <= (run_start != '0);
      complete_found <= (complete_length != '0);
      complete_bar   <= (complete_length == '0) ? '0 : complete_length + 8'd2;
      pick_empty     <= (pick_length == '0);
    end

  // ---------------------------------------------------------------
  // Margin monitor
  // ---------------------------------------------------------------
  // Each centre window is followed by one at the centre plus MARGIN and one at the centre
  // minus MARGIN, and only the centre windows feed ERRORS. Errors at a side raise retrain_req
  // only when the centre windows before and after it are clean, because the far transmitter
  // can change its pattern a window before this die's register does.
  logic [1:0] window_step;
  logic       monitor;
  logic [6:0] late_code, early_code;
  logic [7:0] late_sum, early_difference;
  logic       centre_clean, side_errors;

  assign monitor = retrain_en & trained & ~override;

  // Mode fence: the pattern is latched as a window starts, and a change of pattern, tx_prbs
  // or idle ends the window. The next window then waits CAL_SETTLE, for the far end's
  // synchronisers, the line and the checker.
  logic [2:0] mode_last;
  logic       mode_moved, mode_off, window_pattern, settle_next;

  assign mode_moved = ({prbs15, tx_prbs, idle} != mode_last);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode_last      <= '0;
      mode_off       <= 1'b0;
      window_pattern <= 1'b0;
    end else begin
      mode_last <= {prbs15, tx_prbs, idle};
      mode_off  <= state[WINDOW] & ((prbs15 != window_pattern) | ~tx_prbs | idle);
      if (!state[WINDOW])
        window_pattern <= prbs15;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      late_sum         <= '0;
      early_difference <= '0;
      late_code        <= '0;
      early_code       <= '0;
    end else begin
      late_sum         <= {1'b0, centre} + {4'b0, margin};
      early_difference <= {1'b0, centre} - {4'b0, margin};
      late_code        <= late_sum[7] ? 7'd127 : late_sum[6:0];
      early_code       <= early_difference[7] ? 7'd0 : early_difference[6:0];
    end

  // ---------------------------------------------------------------
  // Main sequence
  // ---------------------------------------------------------------
  assign busy  = start_pending | ~(state[IDLE] | state[WINDOW]);
  assign quiet = state[IDLE] & ~start_pending;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= one_hot(IDLE);
      start_pending   <= 1'b0;
      trained         <= 1'b0;
      done            <= 1'b0;
      trim_fail       <= 1'b0;
      centre_fail     <= 1'b0;
      align_fail      <= 1'b0;
      retrain_req     <= 1'b0;
      cal             <= 1'b0;
      training        <= 1'b0;
      align_pattern   <= 1'b0;
      trim_e          <= 6'd32;
      trim_o          <= 6'd32;
      delay           <= '0;
      slip            <= '0;
      window_errors   <= '0;
      run_first       <= '0;
      run_length      <= '0;
      measure_go      <= 1'b0;
      measure_long    <= 1'b0;
      measure_wait    <= '0;
      restart_timer   <= 1'b0;
      bit_index       <= '0;
      near_step       <= '0;
      sar_e           <= '0;
      sar_o           <= '0;
      best_e          <= '0;
      best_o          <= '0;
      best_distance_e <= '0;
      best_distance_o <= '0;
      best_stuck_e    <= 1'b0;
      best_stuck_o    <= 1'b0;
      code            <= '0;
      run_start       <= '0;
      run_count       <= '0;
      any_start       <= '0;
      any_length      <= '0;
      complete_start  <= '0;
      complete_length <= '0;
      pick_start      <= '0;
      pick_length     <= '0;
      half_length     <= '0;
      centre          <= '0;
      window_step     <= '0;
      centre_clean    <= 1'b0;
      side_errors     <= 1'b0;
      settle_next     <= 1'b0;
    end else begin
      measure_go    <= 1'b0;
      measure_long  <= 1'b0;
      measure_wait  <= 8'(CODE_WAIT);
      restart_timer <= 1'b0;
      if (start && !training)
        start_pending <= 1'b1;
      if (measured && long_window && !state[WINDOW])
        window_errors <= errors_held;
      if (mode_moved || training)
        settle_next <= 1'b1;

      unique case (1'b1)
        state[IDLE]:
          if (start_pending) begin
            // trim: cal = 1, both slicers searched together from code 32
            start_pending <= 1'b0;
            training      <= 1'b1;
            trained       <= 1'b0;
            done          <= 1'b0;
            trim_fail     <= 1'b0;
            centre_fail   <= 1'b0;
            align_fail    <= 1'b0;
            retrain_req   <= 1'b0;
            cal           <= 1'b1;
            align_pattern <= 1'b0;
            trim_e        <= 6'd32;
            trim_o        <= 6'd32;
            bit_index     <= 3'd5;
            measure_go    <= 1'b1;
            measure_wait  <= 8'(CAL_SETTLE);
            restart_timer <= 1'b1;
            state         <= one_hot(TRIM_SEARCH);
          end else if (!idle && tx_prbs) begin
            measure_go    <= 1'b1;
            measure_long  <= 1'b1;
            measure_wait  <= (settle_next || mode_moved) ? 8'(CAL_SETTLE) : 8'(CODE_WAIT);
            settle_next   <= 1'b0;
            restart_timer <= 1'b1;
            window_step   <= '0;
            state         <= one_hot(WINDOW);
          end

        state[TRIM_SEARCH]:
          if (timed_out) begin
            trim_fail <= 1'b1;
            cal       <= 1'b0;
            training  <= 1'b0;
            done      <= 1'b1;
            state     <= one_hot(IDLE);
          end else if (measured) begin
            trim_e     <= sar_next(trim_e, bit_index, above_e);
            trim_o     <= sar_next(trim_o, bit_index, above_o);
            sar_e      <= sar_next(trim_e, bit_index, above_e);
            sar_o      <= sar_next(trim_o, bit_index, above_o);
            bit_index  <= bit_index - 3'd1;
            near_step  <= 2'd0;
            measure_go <= 1'b1;
            if (bit_index == 3'd0)
              state <= one_hot(TRIM_NEAR);
          end

        state[TRIM_NEAR]:
          // the search result, one code below, one code above; the nearest half kept
          if (timed_out) begin
            trim_fail <= 1'b1;
            cal       <= 1'b0;
            training  <= 1'b0;
            done      <= 1'b1;
            state     <= one_hot(IDLE);
          end else if (measured) begin
            if (near_step == 2'd0 || closer_e) begin
              best_e          <= trim_e;
              best_distance_e <= distance_e;
              best_stuck_e    <= stuck(trim_e, ones_e);
            end
            if (near_step == 2'd0 || closer_o) begin
              best_o          <= trim_o;
              best_distance_o <= distance_o;
              best_stuck_o    <= stuck(trim_o, ones_o);
            end
            if (near_step == 2'd2)
              state <= one_hot(TRIM_CHECK);
            else begin
              near_step  <= near_step + 2'd1;
              trim_e     <= near_e;
              trim_o     <= near_o;
              measure_go <= 1'b1;
            end
          end

        state[TRIM_CHECK]: begin
          trim_e <= best_e;
          trim_o <= best_o;
          if (best_stuck_e || best_stuck_o) begin
            trim_fail <= 1'b1;
            cal       <= 1'b0;
            training  <= 1'b0;
            done      <= 1'b1;
            state     <= one_hot(IDLE);
          end else begin
            // centre: cal = 0, PRBS7 from code 0
            cal             <= 1'b0;
            code            <= '0;
            delay           <= '0;
            run_count       <= '0;
            any_length      <= '0;
            complete_length <= '0;
            measure_go      <= 1'b1;
            measure_long    <= 1'b1;
            measure_wait    <= 8'(CAL_SETTLE);
            restart_timer   <= 1'b1;
            state           <= one_hot(CENTRE_SWEEP);
          end
        end

        state[CENTRE_SWEEP]:
          // on a failure the code in force before centring returns, as the swept one
          // may give no receive clock
          if (timed_out) begin
            centre_fail <= 1'b1;
            delay       <= centre;
            training    <= 1'b0;
            done        <= 1'b1;
            state       <= one_hot(IDLE);
          end else if (measured) begin
            // a run closes at its first failing code; complete when it does not start at 0
            if (error_free) begin
              if (run_count == '0)
                run_start <= code;
              run_count <= run_next;
            end else begin
              run_count <= '0;
              if (longer_any) begin
                any_start  <= run_start;
                any_length <= run_count;
              end
              if (longer_complete) begin
                complete_start  <= run_start;
                complete_length <= run_count;
              end
            end
            near_step <= '0;
            if (code == 7'd127)
              state <= one_hot(CENTRE_END);
            else begin
              code         <= code_next;
              delay        <= code_next;
              measure_go   <= 1'b1;
              measure_long <= 1'b1;
            end
          end

        state[CENTRE_END]:
          // the comparisons catch up with the last code
          if (near_step == 2'd3)
            state <= one_hot(CENTRE_CLOSE);
          else
            near_step <= near_step + 2'd1;

        state[CENTRE_CLOSE]: begin
          // a run reaching code 127 is never complete
          if (longer_any) begin
            any_start  <= run_start;
            any_length <= run_count;
          end
          state <= one_hot(CENTRE_PICK);
        end

        state[CENTRE_PICK]: begin
          // the complete run kept, else the longest
          pick_start  <= complete_found ? complete_start  : any_start;
          pick_length <= complete_found ? complete_length : any_length;
          state       <= one_hot(CENTRE_HALF);
        end

        state[CENTRE_HALF]: begin
          half_length <= 7'((pick_length - 8'd1) >> 1);
          state       <= one_hot(CENTRE_SET);
        end

        state[CENTRE_SET]: begin
          run_first  <= pick_start;
          run_length <= pick_length;
          if (pick_empty) begin
            centre_fail <= 1'b1;
            delay       <= centre;
            training    <= 1'b0;
            done        <= 1'b1;
            state       <= one_hot(IDLE);
          end else begin
            // centre of the run, rounded down
            centre <= pick_start + half_length;
            state  <= one_hot(ALIGN_START);
          end
        end

        state[ALIGN_START]: begin
          // align on the word 0x00FF
          delay         <= centre;
          slip          <= '0;
          align_pattern <= 1'b1;
          measure_go    <= 1'b1;
          measure_wait  <= 8'(CAL_SETTLE);
          restart_timer <= 1'b1;
          state         <= one_hot(ALIGN_SEARCH);
        end

        state[ALIGN_SEARCH]:
          if (timed_out) begin
            align_fail    <= 1'b1;
            align_pattern <= 1'b0;
            training      <= 1'b0;
            done          <= 1'b1;
            state         <= one_hot(IDLE);
          end else if (measured) begin
            if (aligned_held || slip == 4'd15) begin
              align_fail    <= ~aligned_held;
              trained       <= aligned_held;
              align_pattern <= 1'b0;
              training      <= 1'b0;
              done          <= 1'b1;
              state         <= one_hot(IDLE);
            end else begin
              slip       <= slip + 4'd1;
              measure_go <= 1'b1;
            end
          end

        state[WINDOW]:
          // centre, late side, early side
          if (mode_off) begin
            if (trained)
              delay <= centre;
            centre_clean <= 1'b0;
            side_errors  <= 1'b0;
            state        <= one_hot(IDLE);
          end else if (timed_out) begin
            window_errors <= 16'hFFFF;
            if (trained)
              delay <= centre;
            centre_clean <= 1'b0;
            side_errors  <= 1'b0;
            state        <= one_hot(IDLE);
          end else if (measured) begin
            case (window_step)
              2'd0: begin
                window_errors <= errors_held;
                if (monitor && centre_clean && side_errors && error_free)
                  retrain_req <= 1'b1;
                centre_clean <= error_free;
                side_errors  <= 1'b0;
                if (monitor) begin
                  delay         <= late_code;
                  window_step   <= 2'd1;
                  measure_go    <= 1'b1;
                  measure_long  <= 1'b1;
                  restart_timer <= 1'b1;
                end else
                  state <= one_hot(IDLE);
              end
              2'd1: begin
                if (!error_free)
                  side_errors <= 1'b1;
                delay         <= early_code;
                window_step   <= 2'd2;
                measure_go    <= 1'b1;
                measure_long  <= 1'b1;
                restart_timer <= 1'b1;
              end
              default: begin
                if (!error_free)
                  side_errors <= 1'b1;
                delay <= centre;
                state <= one_hot(IDLE);
              end
            endcase
          end

        default:
          state <= one_hot(IDLE);
      endcase

      // nothing measured before a change pairs with a window after it
      if (mode_moved || training) begin
        centre_clean <= 1'b0;
        side_errors  <= 1'b0;
      end
    end

`ifndef SYNTHESIS
  // Simulation checks
  always @(posedge clk)
    if (rst_n) begin
      if ($countones(state) != 1)
        $error("seq: state %b is not one-hot", state);
      if (low_zero != (remaining_low == '0) || high_zero != (remaining_high == '0))
        $error("seq: zero flags %b %b with time-out count %0d %0d",
               low_zero, high_zero, remaining_high, remaining_low);
    end
`endif

endmodule
