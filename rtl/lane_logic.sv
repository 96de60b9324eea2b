// ============================================================
// lane_logic.sv: slice logic top, TX, RX and training
// ============================================================

module lane_logic (
  input  logic        clk_cfg, clk_tx, rx_clk250, rst_n,
  input  logic [15:0] din,        output logic        din_take,
  output logic [7:0]  tx_d,       output logic        tx_idle, tx_en,
  input  logic [7:0]  rx_w,
  output logic [15:0] dout,       output logic        dout_valid,
  output logic [5:0]  trim_e, trim_o,  output logic [6:0] delay,
  input  logic [3:0]  reg_addr,   input  logic        reg_we,
  input  logic [15:0] reg_wdata,  output logic [15:0] reg_rdata
);

  localparam logic [1:0] TX_USER  = 2'd0;
  localparam logic [1:0] TX_PRBS  = 2'd1;
  localparam logic [1:0] TX_ALIGN = 2'd2;

  // ---------------------------------------------------------------
  // Resets, one release per clock
  // ---------------------------------------------------------------
  logic rst_cfg_n, rst_tx_n, rst_rx_n;

  reset_sync cfg_reset (.clk(clk_cfg),   .rst_n(rst_n), .rst_n_sync(rst_cfg_n));
  reset_sync tx_reset  (.clk(clk_tx),    .rst_n(rst_n), .rst_n_sync(rst_tx_n));
  reset_sync rx_reset  (.clk(rx_clk250), .rst_n(rst_n), .rst_n_sync(rst_rx_n));

  // ---------------------------------------------------------------
  // clk_cfg: registers, sequencer, idle control
  // ---------------------------------------------------------------
  logic        start, idle_set, prbs15, tx_prbs, override, retrain_en;
  logic [15:0] timeout;
  logic [3:0]  margin;
  logic        cal, training, align_pattern, quiet, idle_ack;
  logic        busy, done, trim_fail, centre_fail, align_fail, retrain_req;
  logic [5:0]  seq_trim_e, seq_trim_o;
  logic [6:0]  seq_delay, run_first;
  logic [3:0]  seq_slip, slip;
  logic [7:0]  run_length;
  logic [15:0] window_errors;
  logic        request, long_window, acknowledge, aligned;
  logic [6:0]  ones_even, ones_odd;
  logic [15:0] errors;
  logic [1:0]  tx_mode;
  logic        pattern15;

  regs registers (
    .clk        (clk_cfg),
    .rst_n      (rst_cfg_n),
    .addr       (reg_addr),
    .we         (reg_we),
    .wdata      (reg_wdata),
    .rdata      (reg_rdata),
    .start      (start),
    .idle       (idle_set),
    .prbs15     (prbs15),
    .tx_prbs    (tx_prbs),
    .override   (override),
    .retrain_en (retrain_en),
    .timeout    (timeout),
    .margin     (margin),
    .training   (training),
    .seq_trim_e (seq_trim_e),
    .seq_trim_o (seq_trim_o),
    .seq_delay  (seq_delay),
    .seq_slip   (seq_slip),
    .trim_e     (trim_e),
    .trim_o     (trim_o),
    .delay      (delay),
    .slip       (slip),
    .status     ({cal, retrain_req, idle_ack, align_fail, centre_fail, trim_fail, done, busy}),
    .errors     (window_errors),
    .run_first  (run_first),
    .run_length (run_length)
  );

  seq sequencer (
    .clk           (clk_cfg),
    .rst_n         (rst_cfg_n),
    .start         (start),
    .idle          (idle_set),
    .tx_prbs       (tx_prbs),
    .prbs15        (prbs15),
    .override      (override),
    .retrain_en    (retrain_en),
    .timeout       (timeout),
    .margin        (margin),
    .request       (request),
    .long_window   (long_window),
    .acknowledge   (acknowledge),
    .ones_even     (ones_even),
    .ones_odd      (ones_odd),
    .aligned       (aligned),
    .errors        (errors),
    .cal           (cal),
    .trim_e        (seq_trim_e),
    .trim_o        (seq_trim_o),
    .delay         (seq_delay),
    .slip          (seq_slip),
    .training      (training),
    .align_pattern (align_pattern),
    .busy          (busy),
    .done          (done),
    .trim_fail     (trim_fail),
    .centre_fail   (centre_fail),
    .align_fail    (align_fail),
    .retrain_req   (retrain_req),
    .quiet         (quiet),
    .window_errors (window_errors),
    .run_first     (run_first),
    .run_length    (run_length)
  );

  // Pattern: PRBS7 and the align word while training, CTRL otherwise
  assign tx_mode   = training ? (align_pattern ? TX_ALIGN : TX_PRBS)
                              : (tx_prbs ? TX_PRBS : TX_USER);
  assign pattern15 = ~training & prbs15;

  // ---------------------------------------------------------------
  // Idle: gates and their enables on the ungated clocks
  // ---------------------------------------------------------------
  logic tx_gclk, rx_gclk, tx_run, rx_run, tx_phase, rx_stopping;

  idle idle_control (
    .clk_cfg     (clk_cfg),
    .rst_cfg_n   (rst_cfg_n),
    .request     (idle_set & quiet),
    .ack         (idle_ack),
    .clk_tx      (clk_tx),
    .rst_tx_n    (rst_tx_n),
    .tx_boundary (tx_phase),
    .tx_run      (tx_run),
    .tx_gclk     (tx_gclk),
    .rx_clk      (rx_clk250),
    .rst_rx_n    (rst_rx_n),
    .rx_run      (rx_run),
    .rx_gclk     (rx_gclk),
    .rx_stopping (rx_stopping)
  );

  // ---------------------------------------------------------------
  // clk_tx
  // ---------------------------------------------------------------
  logic [1:0] tx_mode_sync;
  logic       tx_prbs15_sync, cal_sync;
  logic [7:0] prbs_byte;

  sync_word #(.WIDTH(3)) tx_control (
    .clk   (clk_tx),
    .rst_n (rst_tx_n),
    .d     ({pattern15, tx_mode}),
    .q     ({tx_prbs15_sync, tx_mode_sync})
  );

  sync2 cal_synchroniser (.clk(clk_tx), .rst_n(rst_tx_n), .d(cal), .q(cal_sync));
  assign tx_en = ~cal_sync;

  prbs_gen generator (
    .clk    (tx_gclk),
    .rst_n  (rst_tx_n),
    .prbs15 (tx_prbs15_sync),
    .data   (prbs_byte)
  );

  gb16to8 tx_gearbox (
    .clk      (clk_tx),
    .gclk     (tx_gclk),
    .rst_n    (rst_tx_n),
    .run      (tx_run),
    .mode     (tx_mode_sync),
    .din      (din),
    .prbs     (prbs_byte),
    .din_take (din_take),
    .phase    (tx_phase),
    .tx_d     (tx_d),
    .tx_idle  (tx_idle)
  );

  // ---------------------------------------------------------------
  // rx_clk250
  // ---------------------------------------------------------------
  logic [3:0] slip_sync;
  logic       rx_prbs15_sync, checker_clear, checker_count;
  logic [7:0] rx_word;

  // rx_w changes on the falling edge, so it is registered first
  always_ff @(posedge rx_gclk or negedge rst_rx_n)
    if (!rst_rx_n)
      rx_word <= '0;
    else
      rx_word <= rx_w;

  sync_word #(.WIDTH(5)) rx_control (
    .clk   (rx_clk250),
    .rst_n (rst_rx_n),
    .d     ({pattern15, slip}),
    .q     ({rx_prbs15_sync, slip_sync})
  );

  gb8to16 rx_gearbox (
    .clk        (rx_clk250),
    .gclk       (rx_gclk),
    .rst_n      (rst_rx_n),
    .run        (rx_run),
    .stopping   (rx_stopping),
    .data       (rx_word),
    .slip       (slip_sync),
    .word       (dout),
    .word_valid (dout_valid)
  );

  prbs_chk error_checker (
    .clk    (rx_gclk),
    .rst_n  (rst_rx_n),
    .prbs15 (rx_prbs15_sync),
    .data   (rx_word),
    .clear  (checker_clear),
    .count  (checker_count),
    .errors (errors)
  );

  rx_meter meter (
    .clk           (rx_gclk),
    .rst_n         (rst_rx_n),
    .request       (request),
    .long_window   (long_window),
    .data          (rx_word),
    .word          (dout),
    .word_valid    (dout_valid),
    .checker_clear (checker_clear),
    .checker_count (checker_count),
    .acknowledge   (acknowledge),
    .ones_even     (ones_even),
    .ones_odd      (ones_odd),
    .aligned       (aligned)
  );

endmodule
