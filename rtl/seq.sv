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
  input  logic        override,
  input  logic        retrain_en,
  input  logic [15:0] timeout,
  input  logic [3:0]  margin,

  // receive-side meter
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

  typedef enum logic [3:0] {
    IDLE, TRIM_SEARCH, TRIM_NEAR, CENTRE_SWEEP, CENTRE_PICK, ALIGN_SEARCH, WINDOW
  } state_t;

  localparam logic [6:0] HALF = 7'd32;

  state_t      state;
  logic        start_pending, trained;
  logic        measure_go, measure_long, measuring, requested, measured;
  logic [7:0]  measure_wait, wait_count;
  logic        acknowledge_sync;

  // ---------------------------------------------------------------
  // Step time-out, TIMEOUT x 256 clk_cfg cycles
  // ---------------------------------------------------------------
  logic [23:0] step_timer;
  logic        step_start, timed_out;

  assign timed_out = (state != IDLE) && (step_timer[23:8] >= timeout);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      step_timer <= '0;
    else if (step_start || state == IDLE || (state == WINDOW && measure_go))
      step_timer <= '0;
    else if (step_timer != '1)
      step_timer <= step_timer + 24'd1;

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
      end else if (state == IDLE || timed_out) begin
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
          measuring <= 1'b0;
          measured  <= 1'b1;
        end
      end
    end

  // ---------------------------------------------------------------
  // Trim arithmetic
  // ---------------------------------------------------------------
  logic [2:0] bit_index;
  logic [1:0] near_step;
  logic [5:0] sar_e, sar_o, best_e, best_o;
  logic [6:0] best_ones_e, best_ones_o;
  logic [5:0] distance_e, distance_o, best_distance_e, best_distance_o;

  function automatic logic [5:0] distance(input logic [6:0] ones);
    return (ones >= HALF) ? 6'(ones - HALF) : 6'(HALF - ones);
  endfunction

  // more ones than half: the threshold is low, so the code must rise
  function automatic logic [5:0] sar_next(input logic [5:0] code, input logic [2:0] index,
                                          input logic [6:0] ones);
    logic [5:0] next;
    next = code;
    if (ones <= HALF)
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

  logic [5:0] final_e, final_o;
  logic [6:0] final_ones_e, final_ones_o;
  logic       trim_stuck;

  assign distance_e   = distance(ones_even);
  assign distance_o   = distance(ones_odd);
  assign final_e      = (distance_e < best_distance_e) ? trim_e    : best_e;
  assign final_o      = (distance_o < best_distance_o) ? trim_o    : best_o;
  assign final_ones_e = (distance_e < best_distance_e) ? ones_even : best_ones_e;
  assign final_ones_o = (distance_o < best_distance_o) ? ones_odd  : best_ones_o;
  assign trim_stuck   = stuck(final_e, final_ones_e) | stuck(final_o, final_ones_o);

  // ---------------------------------------------------------------
  // Centring: error-free runs of delay codes
  // ---------------------------------------------------------------
  logic [6:0] code, run_start, start_now, close_start, any_start, complete_start, centre;
  logic [7:0] run_count, length_now, close_length, any_length, complete_length;
  logic [7:0] pick_length;
  logic [6:0] pick_start;
  logic       error_free, closing, complete;

  assign error_free   = (errors == '0);
  assign start_now    = (run_count == '0) ? code : run_start;
  assign length_now   = run_count + 8'd1;
  assign closing      = error_free ? (code == 7'd127) : (run_count != '0);
  assign close_start  = error_free ? start_now : run_start;
  assign close_length = error_free ? length_now : run_count;
  // complete: touches neither code 0 nor code 127
  assign complete     = (close_start != 7'd0) && !(error_free && code == 7'd127);

  assign pick_start   = (complete_length != '0) ? complete_start  : any_start;
  assign pick_length  = (complete_length != '0) ? complete_length : any_length;

  // ---------------------------------------------------------------
  // Margin monitor
  // ---------------------------------------------------------------
  // While PRBS runs after training, each centre window is followed by one window at the
  // centre plus MARGIN codes and one at the centre minus MARGIN codes (3 codes, about
  // 40 ps). Errors at either side mean the eye edge has come within that distance of the
  // kept code through drift, which raises retrain_req; the centre windows alone feed ERRORS.
  logic [1:0] window_step;
  logic       monitor;
  logic [7:0] late_sum;
  logic [6:0] late_code, early_code;

  assign monitor    = retrain_en & trained & ~override;
  assign late_sum   = {1'b0, centre} + {4'b0, margin};
  assign late_code  = late_sum[7] ? 7'd127 : late_sum[6:0];
  assign early_code = (centre < {3'b0, margin}) ? 7'd0 : centre - {3'b0, margin};

  // ---------------------------------------------------------------
  // Main sequence
  // ---------------------------------------------------------------
  assign busy  = start_pending | (state != IDLE && state != WINDOW);
  assign quiet = (state == IDLE) & ~start_pending;

  always_comb begin
    measure_go   = 1'b0;
    measure_long = 1'b0;
    measure_wait = 8'(CODE_WAIT);
    step_start   = 1'b0;
    case (state)
      IDLE:
        if (start_pending) begin
          measure_go   = 1'b1;
          measure_wait = 8'(CAL_SETTLE);
          step_start   = 1'b1;
        end else if (!idle && tx_prbs) begin
          measure_go   = 1'b1;
          measure_long = 1'b1;
        end
      TRIM_SEARCH, TRIM_NEAR:
        if (measured && !timed_out) begin
          measure_go = 1'b1;
          if (state == TRIM_NEAR && near_step == 2'd2) begin
            measure_go   = !trim_stuck;
            measure_long = 1'b1;
            measure_wait = 8'(CAL_SETTLE);
            step_start   = 1'b1;
          end
        end
      CENTRE_SWEEP:
        if (measured && !timed_out && code != 7'd127) begin
          measure_go   = 1'b1;
          measure_long = 1'b1;
        end
      CENTRE_PICK:
        if (pick_length != '0) begin
          measure_go   = 1'b1;
          measure_wait = 8'(CAL_SETTLE);
          step_start   = 1'b1;
        end
      ALIGN_SEARCH:
        if (measured && !timed_out && !aligned && slip != 4'd15)
          measure_go = 1'b1;
      WINDOW:
        if (measured && !timed_out && window_step != 2'd2 && (window_step != 2'd0 || monitor)) begin
          measure_go   = 1'b1;
          measure_long = 1'b1;
        end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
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
      bit_index       <= '0;
      near_step       <= '0;
      sar_e           <= '0;
      sar_o           <= '0;
      best_e          <= '0;
      best_o          <= '0;
      best_ones_e     <= '0;
      best_ones_o     <= '0;
      best_distance_e <= '0;
      best_distance_o <= '0;
      code            <= '0;
      run_start       <= '0;
      run_count       <= '0;
      any_start       <= '0;
      any_length      <= '0;
      complete_start  <= '0;
      complete_length <= '0;
      centre          <= '0;
      window_step     <= '0;
    end else begin
      if (start)
        start_pending <= 1'b1;
      if (measured && long_window && (state != WINDOW || window_step == 2'd0))
        window_errors <= errors;

      case (state)
        IDLE:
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
            state         <= TRIM_SEARCH;
          end else if (measure_go) begin
            window_step <= '0;
            state       <= WINDOW;
          end

        TRIM_SEARCH:
          if (timed_out) begin
            trim_fail <= 1'b1;
            cal       <= 1'b0;
            state     <= IDLE;
            training  <= 1'b0;
            done      <= 1'b1;
          end else if (measured) begin
            trim_e <= sar_next(trim_e, bit_index, ones_even);
            trim_o <= sar_next(trim_o, bit_index, ones_odd);
            if (bit_index == 3'd0) begin
              sar_e     <= sar_next(trim_e, bit_index, ones_even);
              sar_o     <= sar_next(trim_o, bit_index, ones_odd);
              near_step <= 2'd0;
              state     <= TRIM_NEAR;
            end else
              bit_index <= bit_index - 3'd1;
          end

        TRIM_NEAR:
          // the search result, one code below, one code above; nearest half kept
          if (timed_out) begin
            trim_fail <= 1'b1;
            cal       <= 1'b0;
            state     <= IDLE;
            training  <= 1'b0;
            done      <= 1'b1;
          end else if (measured) begin
            if (near_step == 2'd0 || distance_e < best_distance_e) begin
              best_e          <= trim_e;
              best_ones_e     <= ones_even;
              best_distance_e <= distance_e;
            end
            if (near_step == 2'd0 || distance_o < best_distance_o) begin
              best_o          <= trim_o;
              best_ones_o     <= ones_odd;
              best_distance_o <= distance_o;
            end
            if (near_step == 2'd2) begin
              trim_e <= final_e;
              trim_o <= final_o;
              if (!trim_stuck) begin
                // centre: cal = 0, PRBS7 from code 0
                cal       <= 1'b0;
                code      <= '0;
                delay     <= '0;
                run_count <= '0;
                any_length      <= '0;
                complete_length <= '0;
                state     <= CENTRE_SWEEP;
              end else begin
                trim_fail <= 1'b1;
                cal       <= 1'b0;
                state     <= IDLE;
                training  <= 1'b0;
                done      <= 1'b1;
              end
            end else begin
              near_step <= near_step + 2'd1;
              trim_e    <= neighbour(sar_e, near_step + 2'd1);
              trim_o    <= neighbour(sar_o, near_step + 2'd1);
            end
          end

        CENTRE_SWEEP:
          if (timed_out) begin
            centre_fail <= 1'b1;
            state       <= IDLE;
            training    <= 1'b0;
            done        <= 1'b1;
          end else if (measured) begin
            if (error_free) begin
              run_start <= start_now;
              run_count <= length_now;
            end else
              run_count <= '0;
            if (closing && close_length > any_length) begin
              any_start  <= close_start;
              any_length <= close_length;
            end
            if (closing && complete && close_length > complete_length) begin
              complete_start  <= close_start;
              complete_length <= close_length;
            end
            if (code == 7'd127)
              state <= CENTRE_PICK;
            else begin
              code  <= code + 7'd1;
              delay <= code + 7'd1;
            end
          end

        CENTRE_PICK: begin
          // first longest complete run, else the longest; its centre, rounded down
          run_first  <= pick_start;
          run_length <= pick_length;
          if (pick_length == '0) begin
            centre_fail <= 1'b1;
            state       <= IDLE;
            training    <= 1'b0;
            done        <= 1'b1;
          end else begin
            centre        <= pick_start + 7'((pick_length - 8'd1) >> 1);
            delay         <= pick_start + 7'((pick_length - 8'd1) >> 1);
            slip          <= '0;
            align_pattern <= 1'b1;
            state         <= ALIGN_SEARCH;
          end
        end

        ALIGN_SEARCH:
          if (timed_out) begin
            align_fail <= 1'b1;
            state      <= IDLE;
            training   <= 1'b0;
            done       <= 1'b1;
          end else if (measured) begin
            if (aligned || slip == 4'd15) begin
              align_fail    <= ~aligned;
              trained       <= aligned;
              align_pattern <= 1'b0;
              training      <= 1'b0;
              done          <= 1'b1;
              state         <= IDLE;
            end else
              slip <= slip + 4'd1;
          end

        WINDOW:
          // centre, late side, early side
          if (timed_out) begin
            window_errors <= 16'hFFFF;
            if (trained)
              delay <= centre;
            state <= IDLE;
          end else if (measured) begin
            case (window_step)
              2'd0:
                if (monitor) begin
                  delay       <= late_code;
                  window_step <= 2'd1;
                end else
                  state <= IDLE;
              2'd1: begin
                if (!error_free)
                  retrain_req <= 1'b1;
                delay       <= early_code;
                window_step <= 2'd2;
              end
              default: begin
                if (!error_free)
                  retrain_req <= 1'b1;
                delay <= centre;
                state <= IDLE;
              end
            endcase
          end

        default:
          state <= IDLE;
      endcase
    end

endmodule
