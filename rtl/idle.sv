// ============================================================
// idle.sv: idle sequencing and datapath clock gates
// ============================================================

module idle #(
  parameter int DRAIN = 16,        // clk_cfg cycles between the TX stop and the RX stop
  parameter int WAKE  = 4          // clk_cfg cycles between the RX start and the TX start
) (
  input  logic clk_cfg,
  input  logic rst_cfg_n,
  input  logic request,
  output logic ack,

  input  logic clk_tx,
  input  logic rst_tx_n,
  input  logic tx_boundary,        // last half of a word leaves on this clk_tx edge
  output logic tx_run,
  output logic tx_gclk,

  input  logic rx_clk,
  input  logic rst_rx_n,
  output logic rx_run,
  output logic rx_gclk,
  output logic rx_stopping         // tx_stop on rx_clk, for the receiver's idle marks
);

  typedef enum logic [2:0] {RUNNING, STOPPING, DRAINING, STOPPED, WAKING} state_t;

  state_t     state;
  logic [5:0] count;
  logic       count_zero;      // count == 0, registered off the decisions
  logic       tx_stop, rx_stop;
  logic       tx_stop_sync, rx_stop_sync;
  logic       tx_stopped, rx_stopped;

  // The TX stops at a word boundary and the RX after the line has drained, and the RX
  // wakes first, so no user word is lost either way. tx_stop holds for a drain once raised
  // and stays down for a drain after the TX runs again, so that the receiver sees each
  // idle mark with the request in the state it belongs to.
  always_ff @(posedge clk_cfg or negedge rst_cfg_n)
    if (!rst_cfg_n) begin
      state      <= RUNNING;
      count      <= '0;
      count_zero <= 1'b1;
      tx_stop    <= 1'b0;
      rx_stop    <= 1'b0;
    end else begin
      case (state)
        RUNNING:
          if (tx_stopped) begin
            count      <= 6'(DRAIN);
            count_zero <= (DRAIN == 0);
          end else if (!count_zero) begin
            count      <= count - 6'd1;
            count_zero <= (count == 6'd1);
          end else if (request) begin
            tx_stop <= 1'b1;
            state   <= STOPPING;
          end
        STOPPING:
          if (tx_stopped) begin
            count      <= 6'(DRAIN);
            count_zero <= (DRAIN == 0);
            state      <= DRAINING;
          end
        DRAINING:
          if (!count_zero) begin
            count      <= count - 6'd1;
            count_zero <= (count == 6'd1);
          end else if (!request) begin
            tx_stop <= 1'b0;
            state   <= RUNNING;
          end else begin
            rx_stop <= 1'b1;
            state   <= STOPPED;
          end
        STOPPED:
          if (!request && rx_stopped) begin
            rx_stop    <= 1'b0;
            count      <= 6'(WAKE);
            count_zero <= (WAKE == 0);
            state      <= WAKING;
          end
        WAKING:
          if (rx_stopped) begin
            count      <= 6'(WAKE);
            count_zero <= (WAKE == 0);
          end else if (count_zero) begin
            tx_stop <= 1'b0;
            state   <= RUNNING;
          end else begin
            count      <= count - 6'd1;
            count_zero <= (count == 6'd1);
          end
        default:
          state <= RUNNING;
      endcase
    end

  assign ack = (state == STOPPED) & tx_stopped & rx_stopped;

`ifndef SYNTHESIS
  // Simulation checks
  always @(posedge clk_cfg)
    if (rst_cfg_n && count_zero != (count == '0))
      $error("idle: count_zero %b with count %0d", count_zero, count);
`endif

  // TX side, ungated clk_tx
  sync2 tx_stop_synchroniser (.clk(clk_tx), .rst_n(rst_tx_n), .d(tx_stop), .q(tx_stop_sync));

  always_ff @(posedge clk_tx or negedge rst_tx_n)
    if (!rst_tx_n)
      tx_run <= 1'b1;
    else if (tx_boundary)
      tx_run <= ~tx_stop_sync;

  clock_gate tx_gate (.clk(clk_tx), .enable(tx_run), .gclk(tx_gclk));

  // RX side, ungated rx_clk250
  sync2 rx_stop_synchroniser (.clk(rx_clk), .rst_n(rst_rx_n), .d(rx_stop), .q(rx_stop_sync));
  sync2 rx_mark_synchroniser (.clk(rx_clk), .rst_n(rst_rx_n), .d(tx_stop), .q(rx_stopping));

  always_ff @(posedge rx_clk or negedge rst_rx_n)
    if (!rst_rx_n)
      rx_run <= 1'b1;
    else
      rx_run <= ~rx_stop_sync;

  clock_gate rx_gate (.clk(rx_clk), .enable(rx_run), .gclk(rx_gclk));

  // Gate states back to clk_cfg
  sync2 tx_ack_synchroniser (.clk(clk_cfg), .rst_n(rst_cfg_n), .d(~tx_run), .q(tx_stopped));
  sync2 rx_ack_synchroniser (.clk(clk_cfg), .rst_n(rst_cfg_n), .d(~rx_run), .q(rx_stopped));

endmodule
