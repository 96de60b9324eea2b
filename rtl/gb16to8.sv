// ============================================================
// gb16to8.sv: transmit gearbox and pattern mux
// ============================================================

module gb16to8 (
  input  logic        clk,         // ungated clk_tx
  input  logic        gclk,        // clk_tx through the idle gate
  input  logic        rst_n,
  input  logic        run,         // idle gate enable, changes only where phase = 1
  input  logic [1:0]  mode,
  input  logic [15:0] din,
  input  logic [7:0]  prbs,
  output logic        din_take,
  output logic        phase,
  output logic [7:0]  tx_d,
  output logic        tx_idle
);

  localparam logic [1:0] USER  = 2'd0;
  localparam logic [1:0] PRBS  = 2'd1;
  localparam logic [1:0] ALIGN = 2'd2;

  logic [1:0] mode_word;
  logic [7:0] high, next_byte;
  logic [2:0] stopped;

  // Half-word phase and mode, word aligned on the ungated clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= 1'b0;
      mode_word <= USER;
    end else begin
      phase <= ~phase;
      if (phase)
        mode_word <= mode;
    end

  assign din_take = ~phase & run & (mode_word == USER);

  // High half of the word taken
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n)
      high <= '0;
    else if (!phase)
      high <= din[15:8];

  always_comb
    case (mode_word)
      USER:    next_byte = phase ? high  : din[7:0];
      PRBS:    next_byte = prbs;
      ALIGN:   next_byte = phase ? 8'h00 : 8'hFF;
      default: next_byte = 8'hFF;
    endcase

  // Output byte and idle on the ungated clock: ones once the gate has stopped the
  // datapath, and ser8's idle four cycles later, so the last byte still leaves.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tx_d    <= 8'hFF;
      stopped <= '0;
      tx_idle <= 1'b0;
    end else begin
      tx_d    <= run ? next_byte : 8'hFF;
      stopped <= {stopped[1:0], ~run};
      tx_idle <= ~run & (&stopped);
    end

endmodule
