// ============================================================
// idle_counts_tb.sv: idle's stop and wake at short counts
// ============================================================

`timescale 1ns/1ps

module idle_counts_tb;

  parameter int DRAIN = 0;
  parameter int WAKE  = 0;

  logic clk_cfg = 1'b0, clk_tx = 1'b0, rx_clk = 1'b0;
  logic rst_n = 1'b0, request = 1'b0, tx_boundary = 1'b0;
  logic ack, tx_run, tx_gclk, rx_run, rx_gclk, rx_stopping;
  int   acks = 0, wakes = 0;

  idle #(.DRAIN(DRAIN), .WAKE(WAKE)) dut (
    .clk_cfg, .rst_cfg_n(rst_n), .request, .ack,
    .clk_tx, .rst_tx_n(rst_n), .tx_boundary, .tx_run, .tx_gclk,
    .rx_clk, .rst_rx_n(rst_n), .rx_run, .rx_gclk, .rx_stopping
  );

  always #2     clk_cfg = ~clk_cfg;
  always #2.013 clk_tx  = ~clk_tx;
  always #1.987 rx_clk  = ~rx_clk;

  always @(posedge clk_tx)
    tx_boundary <= ~tx_boundary;

  // Three stops and wakes, the first request dropped during the drain
  initial begin
    #10 rst_n = 1'b1;
    repeat (3) begin
      #40 request = 1'b1;
      wait (ack);
      acks++;
      #40 request = 1'b0;
      wait (dut.state == dut.RUNNING && tx_run && rx_run);
      wakes++;
    end
    #40 request = 1'b1;
    @(posedge clk_cfg) request = 1'b0;
    #400 $display("idle_counts DRAIN %0d WAKE %0d: %0d stops, %0d wakes", DRAIN, WAKE, acks, wakes);
    $finish;
  end

  initial begin
    #20000 $display("idle_counts: timed out");
    $finish;
  end

endmodule
