"""Known answers and bad inputs for the step-down post script."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import step_down
from measure.waveform import MeasureError, read_params, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "step_down"
NS = 1e-9


def run(folder):
    result = subprocess.run([sys.executable, "-m", "measure.step_down", str(folder)], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def known():
    return read_table(CASES / "known" / "step_down.txt"), read_params(CASES / "known" / "step_down.params")


def test_known_answer():
    # vreg peaks at 0.97 V at 116 ns and falls back through vthh at 416 ns; the step is at 100 ns.
    status, figures, _ = run(CASES / "known")
    assert status == 0
    assert figures["overshoot_mv"] == pytest.approx(70, abs=0.5)
    assert figures["recovery_ns"] == pytest.approx(316, abs=0.6)
    assert figures["first_entry_ns"] == pytest.approx(316, abs=0.6)
    assert figures["frozen_ns"] == pytest.approx(12.5, abs=0.6)
    assert figures["moves"] == 4
    assert figures["units_before"] == 4
    assert figures["final_units"] == 0


def test_times_count_from_the_step_down_not_the_step_up():
    table, params = known()
    later = step_down.compute(table, dict(params, t_step=96 * NS))
    assert later["recovery_ns"] == pytest.approx(320, abs=0.6)
    assert later["frozen_ns"] == pytest.approx(16.5, abs=0.6)


def test_small_overshoot_inside_the_window_recovers_at_once():
    table, params = known()
    vreg = [0.9 + (value - 0.89) * 0.25 for value in table["v(vreg)"]]
    figures = step_down.compute(dict(table, **{"v(vreg)": vreg}), params)
    assert figures["overshoot_mv"] == pytest.approx(20, abs=0.2)
    assert figures["recovery_ns"] == 0
    assert figures["entries"] == 0


def test_never_back_in_the_window_fails():
    status, figures, error = run(CASES / "stuck")
    assert status != 0 and not figures
    assert "ends at 0.9400" in error


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_garbled_or_missing_table_fails(case):
    status, figures, error = run(CASES / case)
    assert status != 0 and not figures
    assert error.startswith("error: step_down:")


def test_garbled_or_incomplete_parameters_fail(tmp_path):
    shutil.copy(CASES / "known" / "step_down.txt", tmp_path)
    (tmp_path / "step_down.params").write_text("vdd 1.2\nvref 0.9\ndz 0.025\nt_step fast\n")
    assert run(tmp_path)[0] != 0
    (tmp_path / "step_down.params").write_text("vdd 1.2\nvref 0.9\ndz 0.025\n")
    status, _, error = run(tmp_path)
    assert status != 0 and "t_step" in error


def test_unsettled_before_the_step_fails():
    table, params = known()
    moving = dict(table)
    moving["v(xdut.on3)"] = [0.0 if 90 * NS <= moment else value for moment, value in zip(table["time"], table["v(xdut.on3)"])]
    with pytest.raises(MeasureError, match="still moved"):
        step_down.compute(moving, params)
    low = dict(table, **{"v(vreg)": [value - 0.03 for value in table["v(vreg)"]]})
    with pytest.raises(MeasureError, match="outside the dead-zone"):
        step_down.compute(low, params)
