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
  logic [14:0] history, seeded, next_history;

  // b[k] = b[k-15] ^ b[k-14] or b[k-7] ^ b[k-6]
  function automatic logic [14:0] extend(input logic [14:0] kept, input logic long_sequence);
    logic [22:0] all;
    all[14:0] = kept;
    for (int j = 0; j < 8; j++)
      all[15 + j] = long_sequence ? (all[j] ^ all[j + 1]) : (all[j + 8] ^ all[j + 9]);
    return all[22:8];
  endfunction

  // All-zero history after a mode change would lock the register
  assign seeded       = (prbs15 ? (history == '0) : (history[14:8] == '0)) ? '1 : history;
  assign next_history = extend(seeded, prbs15);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '1;
      data    <= '0;
    end else begin
      history <= next_history;
      data    <= next_history[14:7];
    end

endmodule
