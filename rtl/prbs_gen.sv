// ============================================================
// prbs_gen.sv: PRBS7 or PRBS15, eight bits a cycle
// ============================================================

module prbs_gen (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       prbs15,
  output logic [7:0] data
);

  // history[14] is the last bit sent, history[0] the oldest kept
  logic [14:0] history, seeded;
  logic [22:0] bits;

  always_comb begin
    // All-zero history after a mode change would lock the register
    seeded = history;
    if (prbs15 ? (history == '0) : (history[14:8] == '0))
      seeded = '1;

    // b[k] = b[k-15] ^ b[k-14] or b[k-7] ^ b[k-6]
    bits[14:0] = seeded;
    for (int j = 0; j < 8; j++)
      bits[15 + j] = prbs15 ? (bits[j] ^ bits[j + 1]) : (bits[j + 8] ^ bits[j + 9]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '1;
      data    <= '0;
    end else begin
      history <= bits[22:8];
      data    <= bits[22:15];
    end

endmodule
