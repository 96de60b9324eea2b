// ============================================================
// regs.sv: control and status registers on clk_cfg
// ============================================================

module regs (
  input  logic        clk,         // clk_cfg
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic        we,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,

  // CTRL
  output logic        start,
  output logic        idle,
  output logic        prbs15,
  output logic        tx_prbs,
  output logic        override,
  output logic        retrain_en,
  output logic [15:0] timeout,
  output logic [3:0]  margin,

  // codes in force
  input  logic        training,
  input  logic [5:0]  seq_trim_e,
  input  logic [5:0]  seq_trim_o,
  input  logic [6:0]  seq_delay,
  input  logic [3:0]  seq_slip,
  output logic [5:0]  trim_e,
  output logic [5:0]  trim_o,
  output logic [6:0]  delay,
  output logic [3:0]  slip,

  // STATUS and results
  input  logic [7:0]  status,
  input  logic [15:0] errors,
  input  logic [6:0]  run_first,
  input  logic [7:0]  run_length
);

  localparam logic [3:0] CTRL    = 4'd0;
  localparam logic [3:0] STATUS  = 4'd1;
  localparam logic [3:0] TRIM    = 4'd2;
  localparam logic [3:0] DELAY   = 4'd3;
  localparam logic [3:0] SLIP    = 4'd4;
  localparam logic [3:0] ERRORS  = 4'd5;
  localparam logic [3:0] TIMEOUT = 4'd6;
  localparam logic [3:0] RUN     = 4'd7;
  localparam logic [3:0] MARGIN  = 4'd8;

  logic [5:0] user_trim_e, user_trim_o;
  logic [6:0] user_delay;
  logic [3:0] user_slip;
  logic       use_user;

  // Writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start       <= 1'b0;
      idle        <= 1'b0;
      prbs15      <= 1'b0;
      tx_prbs     <= 1'b0;
      override    <= 1'b0;
      retrain_en  <= 1'b0;
      user_trim_e <= 6'd32;
      user_trim_o <= 6'd32;
      user_delay  <= '0;
      user_slip   <= '0;
      timeout     <= 16'h0200;
      margin      <= 4'd3;
    end else begin
      start <= 1'b0;
      if (we)
        case (addr)
          CTRL: begin
            start      <= wdata[0];
            idle       <= wdata[1];
            prbs15     <= wdata[2];
            tx_prbs    <= wdata[3];
            override   <= wdata[4];
            retrain_en <= wdata[5];
          end
          TRIM: begin
            user_trim_e <= wdata[5:0];
            user_trim_o <= wdata[13:8];
          end
          DELAY:   user_delay <= wdata[6:0];
          SLIP:    user_slip  <= wdata[3:0];
          TIMEOUT: timeout    <= wdata;
          MARGIN:  margin     <= wdata[3:0];
          default: ;
        endcase
    end

  // Codes in force, registered so that the analog controls never glitch; the
  // sequencer's codes hold while it trains, the written ones under override otherwise.
  assign use_user = override & ~training;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim_e <= 6'd32;
      trim_o <= 6'd32;
      delay  <= '0;
      slip   <= '0;
    end else begin
      trim_e <= use_user ? user_trim_e : seq_trim_e;
      trim_o <= use_user ? user_trim_o : seq_trim_o;
      delay  <= use_user ? user_delay  : seq_delay;
      slip   <= use_user ? user_slip   : seq_slip;
    end

  // Reads, registered: a quarter period on each side leaves too little for the decode
  // between the ports, so rdata gives the register addressed at the last clk_cfg edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (addr)
        CTRL:    rdata <= {10'b0, retrain_en, override, tx_prbs, prbs15, idle, 1'b0};
        STATUS:  rdata <= {8'b0, status};
        TRIM:    rdata <= {2'b0, trim_o, 2'b0, trim_e};
        DELAY:   rdata <= {9'b0, delay};
        SLIP:    rdata <= {12'b0, slip};
        ERRORS:  rdata <= errors;
        TIMEOUT: rdata <= timeout;
        RUN:     rdata <= {run_length, 1'b0, run_first};
        MARGIN:  rdata <= {12'b0, margin};
        default: rdata <= '0;
      endcase

endmodule
