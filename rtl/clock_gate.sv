// ============================================================
// clock_gate.sv: latch-based clock gate, sky130hd dlclkp
// ============================================================

module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gclk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gclk = clk & enable_latched;
`endif

endmodule
