"""The d_cosim wrapper takes up and down by the routed register's two deadlines."""

import subprocess
from pathlib import Path

import pytest

from measure.waveform import count_at, read_table, unit_count

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "register"
VDD = 1.2

# Units on after each cycle of tests/cases/register/timing.sp. A decision withdrawn between the two
# deadlines holds (cycles 3 and 8), and so does one raised between them (cycles 4 and 9), while one
# withdrawn after both still moves (cycles 5 and 10).
SPLIT = [1, 2, 2, 2, 3, 3, 2, 2, 2, 1, 1]


def run_wrapper(work, patch=None):
    circuits = work / "circuits"
    circuits.mkdir()
    (circuits / "register.spice").write_text((ROOT / "circuits" / "register.spice").read_text())
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=work, check=True)
    text = (circuits / "register.spice").read_text().replace("$ROOT", str(ROOT))
    (work / "register.spice").write_text(text)
    (work / "timing.sp").write_text((CASES / "timing.sp").read_text())
    result = subprocess.run(["ngspice", "-b", "timing.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log[-2000:]
    table = read_table(work / "timing.txt")
    counts = unit_count(table, VDD)
    # Sampled 0.5 ns after the rising edge that follows each cycle's falling edge
    return [count_at(table["time"], counts, (1.025 + 2 * (cycle + 1) + 0.5) * 1e-9) for cycle in range(1, 12)]


def test_split_copies(tmp_path):
    assert run_wrapper(tmp_path) == SPLIT


@pytest.mark.parametrize("name, expected", [
    ("joined_at_flip_flops", [1, 2, 3, 3, 4, 4, 3, 2, 2, 1, 1]),
    ("joined_at_gate", [1, 2, 2, 3, 4, 4, 3, 3, 2, 1, 1]),
    ("undelayed_gate", [1, 2, 2, 2, 2, 2, 1, 1, 1, 1, 1]),
])
def test_joined_copies_differ(tmp_path, name, expected):
    counts = run_wrapper(tmp_path, CASES / f"{name}.patch")
    assert counts == expected
    assert counts != SPLIT
