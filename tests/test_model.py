"""Known answers for the loop model and its bench."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, decks
from model.analog import fit_point, loop_gain
from model.comparator import Comparator
from model.params import ParameterError, load
from model.register import ThermometerRegister
from model.regulator import Regulator, step_load

CASES = Path(__file__).parent / "cases" / "model"
PARAMS = CASES / "model_params.json"


@pytest.fixture
def data():
    return load(PARAMS)


def test_one_unit_into_the_capacitor(data):
    # Analog loop frozen at its resting current and the window opened wide, so exactly one 1 mA unit
    # charges 1 nF: 1 mV/ns.
    regulator = Regulator(data, half_width=1.0, noise=False, frozen_analog=True)
    result = regulator.run(step_load(1e-3, 1e-3, 0.0), 20e-9, record=True, count=1)
    time, vreg = result["time"], result["vreg"][:, 0]
    slope = np.polyfit(time[time > 2e-9], vreg[time > 2e-9], 1)[0]
    assert slope == pytest.approx(1e-3 / 1e-9, rel=0.01)


def test_no_unit_holds_the_capacitor(data):
    regulator = Regulator(data, half_width=1.0, noise=False, frozen_analog=True)
    result = regulator.run(step_load(1e-3, 1e-3, 0.0), 20e-9, record=True)
    assert np.ptp(result["vreg"][:, 0]) < 1e-5


@pytest.mark.parametrize("vreg, up, down", [
    (0.874, True, False),   # below vthl
    (0.876, False, False),  # inside
    (0.924, False, False),  # inside
    (0.926, False, True),   # above vthh
])
def test_comparator_edges(vreg, up, down):
    random = np.random.default_rng(1)
    low = Comparator(0.875, 0.0, 0.0, 0.0, below=True)
    high = Comparator(0.925, 0.0, 0.0, 0.0, below=False)
    assert bool(low.decide(np.array([vreg]), random)[0]) is up
    assert bool(high.decide(np.array([vreg]), random)[0]) is down


def test_comparator_offset_moves_the_trip():
    random = np.random.default_rng(1)
    low = Comparator(0.875, 2e-3, 0.0, 0.0, below=True)
    assert low.decide(np.array([0.876]), random)[0]
    assert not low.decide(np.array([0.878]), random)[0]


@pytest.mark.parametrize("up, down, change", [(True, False, 1), (False, True, -1), (False, False, 0), (True, True, 0)])
def test_register_moves_one_unit(up, down, change):
    register = ThermometerRegister(1)
    register.count[:] = 5
    register.shift(np.array([up]), np.array([down]))
    assert register.count[0] == 5 + change


def test_register_stops_at_both_ends():
    register = ThermometerRegister(2)
    register.count[:] = [16, 0]
    register.shift(np.array([True, False]), np.array([False, True]))
    assert list(register.count) == [16, 0]


def test_loop_adds_below_and_removes_above(data):
    # With the analog loop frozen, a heavy load pulls vreg below vthl and the array climbs one unit a
    # clock; with the load gone, an initial 16 units push vreg above vthh and it falls one unit a clock.
    regulator = Regulator(data, noise=False, frozen_analog=True)
    rising = regulator.run(step_load(30e-3, 30e-3, 0.0), 21e-9, record=True)
    assert rising["count"][-1, 0] == 10
    regulator = Regulator(data, noise=False, frozen_analog=True)
    falling = regulator.run(step_load(0.1e-3, 0.1e-3, 0.0), 21e-9, record=True, count=16)
    assert falling["count"][-1, 0] < 16
    assert np.all(np.diff(falling["count"][:, 0].astype(int)) <= 0)


def test_fit_recovers_a_known_loop():
    # S = 50 mS, of which g = 10 mS acts at once and 40 mS through a pole at 100 MHz: 12.04 dB at DC.
    slope, conductance, pole = 0.05, 0.01, 100e6
    frequency = 6148588.3367
    gain = loop_gain(frequency, slope - conductance, pole, conductance, 1e-9, 0.05)
    assert abs(gain) == pytest.approx(1, rel=1e-4)
    fitted = fit_point(slope, 0.0, 20 * math.log10(4), 180 + math.degrees(np.angle(gain)), 1e-9, 0.05)
    assert fitted["conductance"] == pytest.approx(conductance, rel=1e-6)
    assert fitted["pole_hz"] == pytest.approx(pole, rel=1e-3)
    assert fitted["fu_hz"] == pytest.approx(frequency, rel=1e-3)


def test_fit_refuses_a_gain_the_slope_cannot_give():
    with pytest.raises(ParameterError):
        fit_point(0.05, 0.01, 20.0, 90.0, 1e-9, 0.05)


def test_missing_file(tmp_path):
    with pytest.raises(ParameterError):
        load(tmp_path / "model_params.json")


def test_garbled_file(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(PARAMS.read_text()[:200])
    with pytest.raises(ParameterError):
        load(path)


def assert_rejected(tmp_path, change):
    """The parameter file with one change applied must not load."""
    data = json.loads(PARAMS.read_text())
    change(data)
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load(path)


@pytest.mark.parametrize("keys", [("comparator", "noise_uv"), ("loop", "full", "fu_hz"), ("delay", "register_ps"), ("vdd",),
                                  ("slew", "rise_ns")])
def test_missing_key(tmp_path, keys):
    def remove(data):
        parent = data
        for key in keys[:-1]:
            parent = parent[key]
        del parent[keys[-1]]
    assert_rejected(tmp_path, remove)


@pytest.mark.parametrize("value", ["0.16", None, True, float("nan"), [1.0]])
def test_not_a_number(tmp_path, value):
    assert_rejected(tmp_path, lambda data: data["comparator"].update(noise_uv=value))


def test_table_not_a_number(tmp_path):
    assert_rejected(tmp_path, lambda data: data["array"]["units"][1][3].__setitem__(4, "1e-3"))


def test_short_unit_table(tmp_path):
    assert_rejected(tmp_path, lambda data: data["array"]["units"][0].pop())


@pytest.mark.parametrize("model, transistors, error", [
    (0.0, 0.0, 0.0),      # both stay inside the dead-zone
    (5.0, 0.0, 100.0),    # the model alone leaves it, which must fail the 15 % row
    (0.0, 20.0, 100.0),   # the transistors alone leave it
    (23.0, 20.0, 15.0),   # model slow
    (17.0, 20.0, 15.0),   # model fast
    (20.0, 23.0, 100 * 3 / 23),
])
def test_recovery_error(model, transistors, error):
    assert bench.recovery_error(model, transistors) == pytest.approx(error)


def test_recovery_error_refuses_negative():
    with pytest.raises(ValueError):
        bench.recovery_error(-1.0, 10.0)


@pytest.mark.parametrize("order", [[3e-3, 30e-3], [30e-3, 3e-3]])
def test_worst_droop_in_both_orders(data, order):
    # Two lanes, light and heavy, in either order: the worst droop is the heavy one's wherever it sits.
    regulator = Regulator(data, lanes=2, noise=False)
    result = regulator.run(step_load([0.1e-3, 0.1e-3], order, 50e-9), 150e-9, mark=50e-9)
    droop = (data["vref"] - result["lowest"]) * 1e3
    heavy = order.index(30e-3)
    assert bench.worst(droop) == droop[heavy]
    assert droop[heavy] > droop[1 - heavy] + 5


def test_worst_picks_the_largest_in_both_orders():
    assert bench.worst(np.array([1.0, 3.0])) == 3.0
    assert bench.worst(np.array([3.0, 1.0])) == 3.0
    with pytest.raises(ValueError):
        bench.worst(np.array([]))
    with pytest.raises(ValueError):
        bench.worst(np.array([1.0, float("nan")]))


def test_register_delay_follows_the_wrapper():
    assert decks.register_delay(CASES / "register.spice") == pytest.approx(20e-12 + 1.061e-9 + 10e-12)


def test_register_delay_missing(tmp_path):
    path = tmp_path / "register.spice"
    path.write_text((CASES / "register.spice").read_text().replace("delay=1.061n", ""))
    with pytest.raises(ValueError):
        decks.register_delay(path)


def test_step_deck_defines_no_leaf_cell_twice():
    deck = decks.step_deck("header.spice", "cells.spice").lower()
    for leaf in ("comparator", "power_array", "analog_loop"):
        assert f".subckt {leaf} " not in deck
    assert deck.count(".subckt alnsmc ") == 1
    assert ".param vdd=" not in deck
    assert ".option reltol=1e-3" in deck
    assert "iload sink 0 pwl(0 0.1m {t_step} 0.1m {t_step+1n} 10m)" in deck


def test_echoed_number_missing():
    with pytest.raises(bench.BenchError):
        bench.echoed("noise_gain = \n", "noise", "noise_gain")
    assert bench.echoed("noise_gain = 6.08\n", "noise", "noise_gain") == {"noise_gain": 6.08}


def test_failed_simulation_fails_the_bench(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, "broken", "broken deck\nr1 a 0 1k\nxmissing a b nosuch\n.end\n")


def test_wrdata_table_with_a_gap(tmp_path):
    path = tmp_path / "loadline.txt"
    path.write_text(" v-sweep i(vforce)\n 0.6 1e-3\n 0.7 nan\n")
    with pytest.raises(bench.BenchError):
        bench.columns(path, 1)


def test_output_buffer_follows_the_top_level(tmp_path):
    path = tmp_path / "alnsmc.spice"
    path.write_text("xbuflow up low vin vss sg13g2_buf_4\nxbufhigh down high vin vss sg13g2_buf_4\n")
    assert decks.output_buffer(path) == "sg13g2_buf_4"
    path.write_text("xinvlow up low vin vss sg13g2_inv_1\n")
    with pytest.raises(ValueError):
        decks.output_buffer(path)


def test_rise_rate_from_the_slew_deck(data):
    # 6.4 mA reaching 90 % in 4 ns: 1.44 mA per ns, so 1.44 uA in 1 ps and never past the target
    loop = Regulator(data, lanes=1).analog
    assert loop.rise_rate == pytest.approx(1.44e6, rel=1e-6)
    previous = np.array([1e-3])
    assert loop.limit(previous, np.array([2e-3]), 1e-12)[0] == pytest.approx(1e-3 + 1.44e-6)
    assert loop.limit(previous, np.array([1.0005e-3]), 1e-12)[0] == pytest.approx(1.0005e-3)
    assert loop.limit(previous, np.array([0.2e-3]), 1e-12)[0] == pytest.approx(0.2e-3)


@pytest.mark.parametrize("rise", [0.0, -4.0])
def test_slew_must_rise(data, rise):
    data["slew"]["rise_ns"] = rise
    with pytest.raises(ParameterError):
        Regulator(data, lanes=1)
