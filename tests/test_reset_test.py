# ============================================================
# test_reset_test.py: known answers for the reset test
# ============================================================

from pathlib import Path

import pytest

from boathook.reset_test import reset_unknown_bits

PORTS = """module lane_logic (
  input  logic        clk_cfg, clk_tx, rx_clk250, rst_n,
  input  logic [15:0] din,        output logic        din_take,
  output logic [7:0]  tx_d,       output logic        tx_idle, tx_en,
  input  logic [7:0]  rx_w,
  output logic [15:0] dout,       output logic        dout_valid,
  output logic [5:0]  trim_e, trim_o,  output logic [6:0] delay,
  input  logic [3:0]  reg_addr,   input  logic        reg_we,
  input  logic [15:0] reg_wdata,  output logic [15:0] reg_rdata);
"""

RESET_OUTPUTS = """
  assign din_take = 1'b0;
  assign tx_idle  = 1'b0;
  assign tx_en    = 1'b1;
  assign trim_e   = 6'd32;
  assign trim_o   = 6'd32;
  assign delay    = 7'd0;
  assign reg_rdata = 16'h0000;
"""


def stub_rtl(folder: Path, body: str) -> Path:
    """A one-file rtl folder holding a lane_logic with the given body."""
    folder.mkdir()
    (folder / "lane_logic.sv").write_text(PORTS + body + "endmodule\n")
    (folder / "files.f").write_text("lane_logic.sv\n")
    return folder


def test_lane_logic_outputs_are_known_after_reset(tmp_path):
    assert reset_unknown_bits(tmp_path) == 0


def test_unreset_and_undriven_outputs_are_counted(tmp_path):
    # dout and dout_valid from flops without reset (17 x bits), tx_d undriven (8 z bits)
    rtl = stub_rtl(tmp_path / "rtl", RESET_OUTPUTS + """
  always_ff @(posedge rx_clk250) begin
    dout       <= dout + 16'd1;
    dout_valid <= ~dout_valid;
  end
""")
    assert reset_unknown_bits(tmp_path / "work", rtl) == 17 + 8


def test_one_unreset_bit_is_counted(tmp_path):
    rtl = stub_rtl(tmp_path / "rtl", RESET_OUTPUTS + """
  assign tx_d = 8'hFF;
  logic held;
  always_ff @(posedge clk_tx or negedge rst_n)
    if (!rst_n) dout <= '0; else dout <= {dout[15:1], dout[0]};
  always_ff @(posedge clk_tx) held <= held;
  assign dout_valid = held;
""")
    assert reset_unknown_bits(tmp_path / "work", rtl) == 1


def test_compile_error_raises(tmp_path):
    rtl = stub_rtl(tmp_path / "rtl", RESET_OUTPUTS + "  assign tx_d = ;\n")
    with pytest.raises(RuntimeError, match="iverilog"):
        reset_unknown_bits(tmp_path / "work", rtl)


def test_missing_file_list_raises(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(FileNotFoundError):
        reset_unknown_bits(tmp_path / "work", tmp_path / "rtl")


def test_simulation_failure_raises(tmp_path):
    rtl = stub_rtl(tmp_path / "rtl", RESET_OUTPUTS + """
  assign tx_d = 8'hFF;
  assign dout = '0;
  assign dout_valid = 1'b0;
  initial #20 $fatal(1, "stopped");
""")
    with pytest.raises(RuntimeError):
        reset_unknown_bits(tmp_path / "work", rtl)
