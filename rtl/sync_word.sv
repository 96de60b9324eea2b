// ============================================================
// sync_word.sv: quasi-static bus into another clock domain
// ============================================================

module sync_word #(
  parameter int                 WIDTH       = 4,
  parameter logic [WIDTH-1:0]   RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta, settled, previous;

  // The bus is taken only once two synchronised samples agree, so a change caught
  // between bits never reaches q as a mix of old and new values.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta     <= RESET_VALUE;
      settled  <= RESET_VALUE;
      previous <= RESET_VALUE;
      q        <= RESET_VALUE;
    end else begin
      meta     <= d;
      settled  <= meta;
      previous <= settled;
      if (settled == previous)
        q <= settled;
    end

endmodule
