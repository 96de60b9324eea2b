// ============================================================
// rx_meter.sv: receive-side measurement windows on request
// ============================================================

module rx_meter #(
  parameter int SETTLE = 16,       // cycles held before counting
  parameter int SHORT  = 16,       // window for ones and alignment
  parameter int LONG   = 256       // window for errors
) (
  input  logic        clk,         // gated rx_clk250
  input  logic        rst_n,
  input  logic        request,     // toggles from clk_cfg
  input  logic        long_window,
  input  logic [7:0]  data,
  input  logic [15:0] word,
  input  logic        word_valid,
  output logic        checker_clear,
  output logic        checker_count,
  output logic        acknowledge, // equals request once the results hold
  output logic [6:0]  ones_even,
  output logic [6:0]  ones_odd,
  output logic        aligned
);

  localparam logic [15:0] ALIGN_WORD = 16'h00FF;

  typedef enum logic [1:0] {WAITING, SETTLING, COUNTING, FINISHING} state_t;

  state_t     state;
  logic       request_sync;
  logic       long_held;
  logic [8:0] count;
  logic       count_zero;      // count == 0, registered off the decisions
  logic [4:0] head;
  logic [2:0] even_ones, odd_ones;

  sync2 request_synchroniser (.clk(clk), .rst_n(rst_n), .d(request), .q(request_sync));

  assign even_ones = {2'b00, data[0]} + {2'b00, data[2]} + {2'b00, data[4]} + {2'b00, data[6]};
  assign odd_ones  = {2'b00, data[1]} + {2'b00, data[3]} + {2'b00, data[5]} + {2'b00, data[7]};

  assign checker_clear = (state == SETTLING);
  assign checker_count = (state == COUNTING);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= WAITING;
      count       <= '0;
      count_zero  <= 1'b1;
      head        <= '0;
      long_held   <= 1'b0;
      acknowledge <= 1'b0;
      ones_even   <= '0;
      ones_odd    <= '0;
      aligned     <= 1'b0;
    end else begin
      case (state)
        WAITING:
          if (request_sync != acknowledge) begin
            long_held  <= long_window;
            count      <= 9'(SETTLE - 1);
            count_zero <= (SETTLE == 1);
            state      <= SETTLING;
          end
        SETTLING: begin
          ones_even <= '0;
          ones_odd  <= '0;
          aligned   <= 1'b1;
          head      <= '0;
          if (count_zero) begin
            count      <= long_held ? 9'(LONG - 1) : 9'(SHORT - 1);
            count_zero <= long_held ? (LONG == 1) : (SHORT == 1);
            state      <= COUNTING;
          end else begin
            count      <= count - 9'd1;
            count_zero <= (count == 9'd1);
          end
        end
        COUNTING: begin
          // ones over the first 16 cycles, alignment over the first four words
          if (!head[4]) begin
            head      <= head + 5'd1;
            ones_even <= ones_even + {4'b0, even_ones};
            ones_odd  <= ones_odd  + {4'b0, odd_ones};
          end
          if (!head[4] && !head[3] && word_valid && word != ALIGN_WORD)
            aligned <= 1'b0;
          if (count_zero) begin
            count      <= 9'd5;
            count_zero <= 1'b0;
            state      <= FINISHING;
          end else begin
            count      <= count - 9'd1;
            count_zero <= (count == 9'd1);
          end
        end
        FINISHING:
          // the checker's count is four cycles behind
          if (count_zero) begin
            acknowledge <= request_sync;
            state       <= WAITING;
          end else begin
            count      <= count - 9'd1;
            count_zero <= (count == 9'd1);
          end
        default:
          state <= WAITING;
      endcase
    end

`ifndef SYNTHESIS
  // Simulation checks
  always @(posedge clk)
    if (rst_n && count_zero != (count == '0))
      $error("rx_meter: count_zero %b with count %0d", count_zero, count);
`endif

endmodule
