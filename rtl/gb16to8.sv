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

  // Idle mark: the word after the last one sent before a stop, and the first word
  // after a wake. The receiver drops the fill between the two marks.
  localparam logic [15:0] MARK = 16'h5A3C;

  logic [1:0] mode_word;
  logic [7:0] high, next_byte;
  logic [4:0] stopped;
  logic       ran, mark;

  // Half-word phase, mode and the last word's run, word aligned on the ungated clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= 1'b0;
      mode_word <= USER;
      ran       <= 1'b1;
    end else begin
      phase <= ~phase;
      if (phase) begin
        mode_word <= mode;
        ran       <= run;
      end
    end

  // run changes only at a word boundary: a word whose run differs from the last is a mark
  assign mark     = run ^ ran;
  assign din_take = ~phase & run & ~mark & (mode_word == USER);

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

  // Output byte and idle on the ungated clock: the mark, then ones once the gate has
  // stopped the datapath, and ser8's idle four cycles after the mark, so it still leaves.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tx_d    <= 8'hFF;
      stopped <= '0;
      tx_idle <= 1'b0;
    end else begin
      if (mark)
        tx_d <= phase ? MARK[15:8] : MARK[7:0];
      else
        tx_d <= run ? next_byte : 8'hFF;
      stopped <= {stopped[3:0], ~run};
      tx_idle <= ~run & (&stopped);
    end

endmodule
