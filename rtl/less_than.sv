// ============================================================
// less_than.sv: two-stage magnitude comparison, a < b
// ============================================================

module less_than #(
  parameter int WIDTH = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  output logic             less      // two cycles after a and b
);

  localparam int LOW = WIDTH / 2;

  logic high_less, high_equal, low_less;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      high_less  <= 1'b0;
      high_equal <= 1'b0;
      low_less   <= 1'b0;
      less       <= 1'b0;
    end else begin
      high_less  <= (a[WIDTH-1:LOW] <  b[WIDTH-1:LOW]);
      high_equal <= (a[WIDTH-1:LOW] == b[WIDTH-1:LOW]);
      low_less   <= (a[LOW-1:0]     <  b[LOW-1:0]);
      less       <= high_less | (high_equal & low_less);
    end

endmodule
