# ============================================================================================
# reset_test.py: lane_logic output bits unknown after reset
# ============================================================================================

from __future__ import annotations

import argparse
import re
import subprocess
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl"

# lane_logic's ports
INPUTS = [("din", 16), ("rx_w", 8), ("reg_addr", 4), ("reg_we", 1), ("reg_wdata", 16)]
OUTPUTS = [("din_take", 1), ("tx_d", 8), ("tx_idle", 1), ("tx_en", 1), ("dout", 16),
           ("dout_valid", 1), ("trim_e", 6), ("trim_o", 6), ("delay", 7), ("reg_rdata", 16)]

RESET_CYCLES = 8
RUN_CYCLES = 64


def sources(rtl: Path) -> list[Path]:
    """Source files of rtl/files.f, in order."""
    listing = rtl / "files.f"
    if not listing.is_file():
        raise FileNotFoundError(f"no file list {listing}")
    names = [line.strip() for line in listing.read_text().splitlines()]
    files = [rtl / name for name in names if name and not name.startswith(("#", "//"))]
    if not files:
        raise ValueError(f"{listing} lists no sources")
    for path in files:
        if not path.is_file():
            raise FileNotFoundError(f"{listing} names a missing file {path}")
    return files


def testbench() -> str:
    """Reset testbench source for lane_logic."""
    declarations = "\n".join(
        f"  logic [{width - 1}:0] {name};" for name, width in INPUTS + OUTPUTS)
    checks = "\n".join(
        f"      for (int i = 0; i < {width}; i++)\n"
        f"        if ({name}[i] !== 1'b0 && {name}[i] !== 1'b1) unknown_{name}[i] = 1'b1;"
        for name, width in OUTPUTS)
    masks = "\n".join(f"  logic [{width - 1}:0] unknown_{name} = '0;" for name, width in OUTPUTS)
    reports = "\n".join(
        f"    $display(\"unknown %s %0d\", \"{name}\", $countones(unknown_{name}));\n"
        f"    total += $countones(unknown_{name});"
        for name, width in OUTPUTS)
    return f"""`timescale 1ns/1ps
module tb_reset;
  logic clk_cfg = 1'b0, clk_tx = 1'b0, rx_clk250 = 1'b0, rst_n = 1'b0;
{declarations}
{masks}
  int total = 0;
  logic sampling = 1'b0;

  lane_logic dut (.*);

  // three unrelated phases of 250 MHz
  always #2.0 clk_cfg = ~clk_cfg;
  initial begin #0.7; forever #2.0 clk_tx = ~clk_tx; end
  initial begin #1.3; forever #2.0 rx_clk250 = ~rx_clk250; end

  initial begin
    din = 16'hA5C3; rx_w = 8'h00; reg_addr = 4'd0; reg_we = 1'b0; reg_wdata = 16'h0000;
  end
  always @(negedge rx_clk250) rx_w <= {{rx_w[6:0], ~rx_w[7] ^ rx_w[5]}};
  always @(posedge clk_tx) if (din_take === 1'b1) din <= {{din[14:0], din[15]}};

  always @(negedge clk_cfg)
    if (sampling) begin
{checks}
      reg_addr <= reg_addr + 4'd1;
    end

  initial begin
    repeat ({RESET_CYCLES}) @(posedge clk_cfg);
    rst_n = 1'b1;
    repeat ({RUN_CYCLES}) @(posedge clk_cfg);
    sampling = 1'b1;
    repeat (32) @(posedge clk_cfg);
    sampling = 1'b0;
{reports}
    $display("unknown_bits %0d", total);
    $finish;
  end
endmodule
"""


def reset_unknown_bits(workdir: Path, rtl: Path = RTL) -> int:
    """Output bits of lane_logic that are x or z after reset (each bit counted once)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    bench = workdir / "tb_reset.sv"
    bench.write_text(testbench())
    program = workdir / "tb_reset.vvp"
    program.unlink(missing_ok=True)

    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_reset", "-o", str(program), str(bench),
         *map(str, sources(Path(rtl)))],
        capture_output=True, text=True)
    if compile_run.returncode != 0 or not program.is_file():
        raise RuntimeError(f"iverilog failed:\n{compile_run.stderr}")

    sim_run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                             cwd=workdir, timeout=600)
    (workdir / "tb_reset.log").write_text(sim_run.stdout + sim_run.stderr)
    if sim_run.returncode != 0:
        raise RuntimeError(f"vvp failed ({sim_run.returncode}):\n{sim_run.stderr}")
    found = re.findall(r"^unknown_bits (\d+)$", sim_run.stdout, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"no unknown_bits line in the simulation output:\n{sim_run.stdout}")
    return int(found[0])


def main() -> None:
    parser = argparse.ArgumentParser(description="Unknown lane_logic outputs after reset.")
    parser.add_argument("workdir", nargs="?", default="build/reset_test", type=Path)
    args = parser.parse_args()
    print(f"reset_unknown_bits = {reset_unknown_bits(args.workdir)}")


if __name__ == "__main__":
    main()
