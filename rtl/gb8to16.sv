// ============================================================
// gb8to16.sv: receive gearbox with bit slip
// ============================================================

module gb8to16 (
  input  logic        clk,         // ungated rx_clk250
  input  logic        gclk,        // rx_clk250 through the idle gate
  input  logic        rst_n,
  input  logic        run,         // idle gate enable
  input  logic [7:0]  data,
  input  logic [3:0]  slip,
  output logic [15:0] word,
  output logic        word_valid
);

  logic        phase, running, valid;
  logic [31:0] history;
  logic [18:0] coarse;

  // Half-word phase on the ungated clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase   <= 1'b0;
      running <= 1'b1;
    end else begin
      phase   <= ~phase;
      running <= run;
    end

  // history[0] is the oldest bit kept; the slip is taken in steps of four bits, then one
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      coarse  <= '0;
      word    <= '0;
      valid   <= 1'b0;
    end else begin
      history <= {data, history[31:8]};
      coarse  <= history[{1'b0, slip[3:2], 2'b00} +: 19];
      valid   <= phase;
      if (phase)
        word <= coarse[{3'b000, slip[1:0]} +: 16];
    end

  assign word_valid = valid & running;

endmodule
