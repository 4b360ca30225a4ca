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


def broken_copy(work: Path, patch: Path) -> Path:
    """A copy of the register with a deliberate bug from a patch file applied."""
    (work / "rtl").mkdir()
    copy = work / "rtl" / "shift_register.sv"
    copy.write_text(DESIGN.read_text())
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=work, check=True)
    return copy


def test_design_passes(tmp_path):
    figures = run_bench(DESIGN, tmp_path)
    assert figures == {"failures": 0, "reset_unknowns": 0}


CASES = ROOT / "tests" / "cases" / "register"
BROKEN = [ROOT / "tests" / "faults" / "register_swap.patch",
          *(CASES / f"{name}.patch" for name in ("previous_enable", "synchronous_reset", "both_moves_up", "down_wraps"))]


@pytest.mark.parametrize("patch", BROKEN, ids=lambda path: path.stem)
def test_broken_design_fails(tmp_path, patch):
    figures = run_bench(broken_copy(tmp_path, patch), tmp_path)
    assert figures["failures"] > 0


def test_unknown_after_reset_is_counted(tmp_path):
    copy = broken_copy(tmp_path, CASES / "unknown_reset.patch")
    figures = run_bench(copy, tmp_path)
    assert figures["reset_unknowns"] > 0
