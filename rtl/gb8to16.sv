// ============================================================
// gb8to16.sv: receive gearbox with bit slip
// ============================================================

module gb8to16 (
  input  logic        clk,         // ungated rx_clk250
  input  logic        gclk,        // rx_clk250 through the idle gate
  input  logic        rst_n,
  input  logic        run,         // idle gate enable
  input  logic        stopping,    // transmitter's stop request, synchronised
  input  logic [7:0]  data,
  input  logic [3:0]  slip,
  output logic [15:0] word,
  output logic        word_valid   // in the word's second cycle
);

  localparam logic [15:0] MARK = 16'h5A3C;     // gb16to8's idle mark

  logic        phase, running, valid;
  logic        fill, present, mark_seen, user_word;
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

  // Idle fill. While the stop request is up, a mark closes the user words and opens the
  // fill; a word that is neither all ones nor the mark ends the fill. That word is user
  // data if the request is still up (the mark was user data too) and the wake mark once
  // it is down. A user word equal to the mark among the last few before a stop is lost,
  // with any all-ones words right after it.
  assign present   = valid & running;
  assign mark_seen = present & stopping & (word == MARK);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      fill <= 1'b0;
    else if (mark_seen)
      fill <= 1'b1;
    else if (present && word != '1)
      fill <= 1'b0;

  assign user_word = present & ~mark_seen & (~fill | (stopping & (word != '1)));

  // The word holds for two cycles, so its mark is registered into the second one, on
  // the ungated clock so that it never outlasts a stop: the word's two comparisons
  // leave too little of the first cycle for the port.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      word_valid <= 1'b0;
    else
      word_valid <= user_word;

endmodule
