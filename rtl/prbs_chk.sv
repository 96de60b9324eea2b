// ============================================================
// prbs_chk.sv: self-synchronising PRBS checker, saturating count
// ============================================================

module prbs_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs15,
  input  logic [7:0]  data,
  input  logic        clear,
  input  logic        count,       // counts this cycle's data, two cycles later
  output logic [15:0] errors
);

  logic [14:0] history;
  logic [22:0] bits;
  logic [7:0]  mismatch, zeros_near, zeros_far, flags;
  logic        count_held;
  logic [3:0]  flagged, flagged_held;
  logic [16:0] sum;

  always_comb begin
    bits = {data, history};

    // Zero runs in two parts: bits j+9 to j+15 alone span PRBS7's lock-up window, and
    // with bits j+1 to j+8 they span PRBS15's.
    for (int j = 0; j < 8; j++) begin
      mismatch[j] = prbs15 ? (bits[15 + j] ^ bits[j] ^ bits[j + 1])
                           : (bits[15 + j] ^ bits[j + 8] ^ bits[j + 9]);
      zeros_near[j] = (bits[j + 15 -: 7] == '0);
      zeros_far[j]  = (bits[j + 8 -: 8] == '0);
    end
  end

  // A run of zeros longer than the sequence holds is the checker's lock-up, so it
  // counts as errors: a dead or parked input never reads error-free.
  // zeros_far_held is taken as all ones under PRBS7, so the flags need no select.
  logic [7:0] mismatch_held, zeros_near_held, zeros_far_held;

  always_comb begin
    flags = mismatch_held | (zeros_near_held & zeros_far_held);
    flagged = '0;
    for (int j = 0; j < 8; j++)
      flagged = flagged + {3'b000, flags[j]};
    sum = {1'b0, errors} + {13'b0, flagged_held};
  end

  // flags, their count, the sum: one stage each
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history         <= '0;
      mismatch_held   <= '0;
      zeros_near_held <= '0;
      zeros_far_held  <= '0;
      count_held      <= 1'b0;
      flagged_held    <= '0;
      errors          <= '0;
    end else begin
      history         <= bits[22:8];
      mismatch_held   <= mismatch;
      zeros_near_held <= zeros_near;
      zeros_far_held  <= zeros_far | {8{~prbs15}};
      count_held      <= count;
      flagged_held    <= count_held ? flagged : 4'd0;
      if (clear)
        errors <= '0;
      else
        errors <= sum[16] ? 16'hFFFF : sum[15:0];
    end

endmodule
