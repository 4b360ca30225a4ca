"""The register testbench passes the design and catches broken copies of it."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "shift_register.sv"
BENCH = [ROOT / "tests" / "rtl" / "register_tb.sv", ROOT / "tests" / "rtl" / "register_model.sv"]


def run_bench(design: Path, work: Path) -> dict:
    program = work / "register_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, BENCH), str(design)],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return {name: int(value) for name, value in figures.items()}


def broken_copy(work: Path, edits: list) -> Path:
    text = DESIGN.read_text()
    for old, new in edits:
        assert old in text, f"design no longer contains {old!r}"
        text = text.replace(old, new)
    copy = work / "shift_register.sv"
    copy.write_text(text)
    return copy


def test_design_passes(tmp_path):
    figures = run_bench(DESIGN, tmp_path)
    assert figures == {"failures": 0, "reset_unknowns": 0}


BROKEN = {
    "up and down swapped": [
        ("(up && !down) ? {on[14:0]", "(down && !up) ? {on[14:0]"),
        ("(down && !up) ? {1'b0", "(up && !down) ? {1'b0"),
    ],
    "enable from the previous cycle": [
        ("if (clk)\n      enable_latched", "if (!clk)\n      enable_latched"),
        ("clk | ~enable_latched", "clk & enable_latched"),
    ],
    "synchronous reset": [
        ("@(negedge gated_clk or negedge rst_n)", "@(negedge gated_clk)"),
    ],
    "both moves up": [
        ("(up && !down) ?", "up ?"),
    ],
    "down wraps around": [
        ("{1'b0, on[15:1]}", "{on[0], on[15:1]}"),
    ],
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_design_fails(tmp_path, name):
    figures = run_bench(broken_copy(tmp_path, BROKEN[name]), tmp_path)
    assert figures["failures"] > 0


def test_unknown_after_reset_is_counted(tmp_path):
    copy = broken_copy(tmp_path, [("on <= '0;", "on <= 'x;")])
    figures = run_bench(copy, tmp_path)
    assert figures["reset_unknowns"] > 0
