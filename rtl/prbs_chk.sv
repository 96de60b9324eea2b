// ============================================================
// prbs_chk.sv: self-synchronising PRBS checker, saturating count
// ============================================================

module prbs_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs15,
  input  logic [7:0]  data,
  input  logic        clear,
  input  logic        count,       // counts this cycle's data, four cycles later
  output logic [15:0] errors
);

  logic [14:0] history;
  logic [22:0] bits;
  logic [7:0]  mismatch, zeros_near, zeros_far, flags;
  logic [2:0]  count_delay;
  logic [2:0]  low_half, high_half, low_held, high_held;
  logic [3:0]  flagged_held;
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
  logic [7:0] mismatch_held, zeros_near_held, zeros_far_held, flags_held;

  always_comb begin
    flags = mismatch_held | (zeros_near_held & zeros_far_held);
    low_half  = '0;
    high_half = '0;
    for (int j = 0; j < 4; j++) begin
      low_half  = low_half  + {2'b00, flags_held[j]};
      high_half = high_half + {2'b00, flags_held[j + 4]};
    end
    sum = {1'b0, errors} + {13'b0, flagged_held};
  end

  // Flag terms, flags, half counts, their sum and the total take one stage each,
  // because eight flags do not add in one rx_clk250 cycle at the slow corner.
  // count_delay keeps the window's enable in step with its data.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history         <= '0;
      mismatch_held   <= '0;
      zeros_near_held <= '0;
      zeros_far_held  <= '0;
      flags_held      <= '0;
      low_held        <= '0;
      high_held       <= '0;
      count_delay     <= '0;
      flagged_held    <= '0;
      errors          <= '0;
    end else begin
      history         <= bits[22:8];
      mismatch_held   <= mismatch;
      zeros_near_held <= zeros_near;
      zeros_far_held  <= zeros_far | {8{~prbs15}};
      flags_held      <= flags;
      low_held        <= low_half;
      high_held       <= high_half;
      count_delay     <= {count_delay[1:0], count};
      flagged_held    <= count_delay[2] ? {1'b0, low_held} + {1'b0, high_held} : 4'd0;
      if (clear)
        errors <= '0;
      else
        errors <= sum[16] ? 16'hFFFF : sum[15:0];
    end

endmodule
