"""Known answers for the loop model and its bench."""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError, read_table
from model import bench, decks, second, slew
from model.analog import GateState, fit_point, loop_gain, pass_gate
from model.comparator import Comparator, DecisionTime, Output, deadlines, preamp_lag
from model.params import ParameterError, load
from model.register import ThermometerRegister, delays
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
                                  ("gate", "capacitance"), ("gate", "coupling"), ("gate", "sink"), ("gate", "top_vreg"),
                                  ("gate", "top_capacitance"), ("gate", "top_pull")])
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


def test_register_delay_needs_the_clock_bridge(tmp_path):
    path = tmp_path / "register.spice"
    path.write_text((CASES / "register.spice").read_text().replace("[rst_n clk]", "[rst_n clock]"))
    with pytest.raises(ValueError):
        decks.register_delay(path)


# the pass gate: 20 mA/V below 1.0 V, a 10 uA sink and 400 fF (tests/cases/model/model_params.json)

def falling(gate, state, target, vreg, sensed, steps, step=1e-12):
    for _ in range(steps):
        state, current = gate.step(state, target, vreg, sensed, step)
    return state, current


def test_sink_into_the_gate_gives_a_ramp(data):
    # 10 uA into 400 fF is 25 mV/ns, with the pull-up and the coupling out of the way
    gate = pass_gate(data, pull_up=0.0, coupling=0.0)
    state = gate.rest(np.array([0.1e-3]), 0.9, 0.9, 1)
    assert state.gate[0] == pytest.approx(0.995, abs=1e-3)
    state, current = falling(gate, GateState(state.gate, state.pull, state.gate), np.array([6e-3]), 0.9, 0.9, 1000)
    assert state.gate[0] == pytest.approx(0.995 - 0.025, abs=2e-4)
    assert current[0] == pytest.approx(0.02 * (1.0 - state.gate[0]), rel=0.01)


def test_pull_up_slows_the_ramp_and_decays(data):
    # At light load the pull-up's 4 uA leaves 6 uA to the sink: 15 mV/ns. Below the mid-load point it
    # rests at zero, so it falls to 4/e uA in one decay time of 2 ns.
    gate = pass_gate(data, coupling=0.0)
    light = data["loop"]["light"]["vreg"]
    state = gate.rest(np.array([0.1e-3]), 0.9, light, 1)
    start = state.gate[0]
    state, _ = falling(gate, state, np.array([6e-3]), 0.9, light, 1000)
    assert start - state.gate[0] == pytest.approx(0.015, rel=0.01)
    state = GateState(state.gate, np.array([4e-6]), state.aim)
    state, _ = falling(gate, state, np.array([6e-3]), 0.9, 0.9, 2000)
    assert state.pull[0] == pytest.approx(4e-6 / math.e, rel=0.01)


def test_aim_falling_drags_the_gate(data):
    # a quarter of the aim's 100 mV fall reaches the gate at once, beside the sink's 0.25 mV in 10 ps
    gate = pass_gate(data, pull_up=0.0)
    state = GateState(np.array([0.9]), np.array([0.0]), np.array([0.9]))
    state, current = gate.step(state, np.array([0.02 * 0.2]), 0.9, 0.9, 10e-12)
    assert state.gate[0] == pytest.approx(0.9 - 0.025 - 0.00025, abs=1e-5)
    assert current[0] == pytest.approx(0.02 * (1.0 - state.gate[0]), rel=1e-3)


def test_follower_lifts_the_gate_at_once(data):
    gate = pass_gate(data)
    state = GateState(np.array([0.5]), np.array([0.0]), np.array([0.5]))
    state, current = gate.step(state, np.array([2e-3]), 0.9, 0.9, 1e-12)
    assert state.gate[0] == pytest.approx(0.9, abs=1e-3)
    assert current[0] == pytest.approx(2e-3)


def test_gate_falls_from_its_ceiling(data):
    # With u at the ceiling point the pull-up holds 8 of the sink's 10 uA: 2 uA into 200 fF is 10 mV/ns
    # down to the light-load gate at 0.995 V, and 2 uA into 400 fF is 5 mV/ns below it.
    gate = pass_gate(data, coupling=0.0)
    top = data["gate"]["top_vreg"]
    state = gate.rest(np.array([0.0]), 0.9, top, 1)
    assert state.gate[0] == pytest.approx(1.0, abs=1e-6)
    assert state.pull[0] == pytest.approx(8e-6)
    state, _ = falling(gate, state, np.array([6e-3]), 0.9, top, 300)
    assert state.gate[0] == pytest.approx(0.997, abs=2e-5)
    state, _ = falling(gate, state, np.array([6e-3]), 0.9, top, 700)
    assert state.gate[0] == pytest.approx(0.995 - 0.0025, abs=5e-5)


def test_pull_up_releases_from_its_ceiling(data):
    # Halfway from the light-load point to the ceiling point the pull-up rests halfway from 4 to 8 uA.
    # Once u is back at the light-load point it decays towards 4 uA in the decay time of 2 ns.
    gate = pass_gate(data)
    light, top = data["loop"]["light"]["vreg"], data["gate"]["top_vreg"]
    assert gate.resting_pull(np.array([(light + top) / 2]))[0] == pytest.approx(6e-6)
    assert gate.resting_pull(np.array([top + 0.05]))[0] == pytest.approx(8e-6)
    state = gate.rest(np.array([0.0]), 0.9, top, 1)
    state, _ = falling(gate, state, np.array([0.0]), 0.9, light, 2000)
    assert state.pull[0] == pytest.approx(4e-6 + 4e-6 / math.e, rel=1e-3)


def test_ceiling_leaves_the_lower_transients(data):
    # The lower fit holds only if its transients never see the figures above the light-load point.
    own_transients(data, capacitance=400e-15, pull_up=4e-6, decay=2e-9, coupling=0.25)
    loop = Regulator(data).analog
    for name in slew.TRANSIENTS:
        trace = data["slew"][name]
        currents = [slew.response(loop, pass_gate(data, top_capacitance=capacitance, top_pull=pull), np.asarray(trace["time"]),
                                  np.asarray(trace["vreg"]))[:, 0] for capacitance, pull in ((50e-15, 0.0), (2e-12, 9e-6))]
        assert np.array_equal(*currents)


@pytest.mark.parametrize("change", [lambda gate: gate.update(top_vreg=0.99), lambda gate: gate.update(top_capacitance=-2e-13),
                                    lambda gate: gate.update(top_pull=-1e-6)])
def test_ceiling_figures_garbled(data, change):
    change(data["gate"])
    with pytest.raises(ParameterError):
        pass_gate(data)


def test_pass_table_must_fall(tmp_path, data):
    data["gate"]["current"][1][5] = 1.0
    with pytest.raises(ParameterError):
        pass_gate(data)


def own_transients(data, **figures):
    """The slew deck's five transients, made by the model itself with the figures given."""
    gate = pass_gate(data, **figures)
    loop = Regulator(data).analog
    time = np.arange(0, 30e-9, 50e-12)
    data["slew"] = {}
    starts = (("light", data["loop"]["light"]["vreg"], ("", "_ramp")), ("mid", data["gate"]["mid_vreg"], ("", "_ramp")),
              ("ceiling", data["gate"]["top_vreg"], ("",)))
    for name, start, shapes in starts:
        for shape in shapes:
            edge = 0.2e-9 if shape == "" else (start - 0.875) / 1e7
            vreg = np.interp(time, [0, 1e-9, 1e-9 + edge, 30e-9], [start, start, 0.875, 0.875])
            current = slew.response(loop, gate, time, vreg)[:, 0]
            data["slew"][name + shape] = {"time": time.tolist(), "vreg": vreg.tolist(), "current": current.tolist()}
    return data


def test_fit_follows_the_capacitance(data):
    # The fit's own transients come back within 1 %, and twice the gate capacitance fits to about twice
    # as much. The figures themselves trade against one another on the hand-written loop. Its
    # light-load point moves to 0.5 mA, so that the gate spends time above the light-load gate.
    data["loop"]["light"].update(vreg=0.99, load=0.5e-3)
    figures = {"pull_up": 4e-6, "decay": 2e-9, "coupling": 0.25}
    small = slew.fit(own_transients(data, capacitance=400e-15, **figures), 1e-9)
    large = slew.fit(own_transients(data, capacitance=800e-15, **figures), 1e-9)
    assert large["capacitance"] / small["capacitance"] == pytest.approx(2, rel=0.25)
    assert small["capacitance"] == pytest.approx(400e-15, rel=0.2)
    for found in (small, large):
        assert all(found[f"misfit_{name}_pct"] < 1 for name in slew.TRANSIENTS + slew.CEILING)


@pytest.mark.parametrize("capacitance, pull", [(200e-15, 6e-6), (400e-15, 6e-6), (200e-15, 2e-6)])
def test_fit_follows_the_ceiling(data, capacitance, pull):
    # Held at the figures below the light-load point, the ceiling transient gives back the capacitance
    # and pull-up above it. A light-load point at 0.5 mA puts the light-load gate 25 mV below the
    # ceiling, so that the ceiling transient spends a nanosecond or more there.
    data["loop"]["light"].update(vreg=0.99, load=0.5e-3)
    lower = {key: data["gate"][key] for key in ("capacitance", "pull_up", "decay", "coupling")}
    found = slew.fit_top(own_transients(data, top_capacitance=capacitance, top_pull=pull), 1e-9, lower)
    assert found["top_capacitance"] == pytest.approx(capacitance, rel=0.1)
    assert found["top_pull"] == pytest.approx(pull, abs=0.5e-6)
    assert found["misfit_ceiling_pct"] < 0.2


@pytest.mark.parametrize("name", ["light", "ceiling"])
def test_slew_transient_must_rise(data, name):
    own_transients(data, capacitance=400e-15, pull_up=0.0, decay=1e-9, coupling=0.0, top_capacitance=200e-15, top_pull=0.0)
    data["slew"][name]["current"] = data["slew"][name]["current"][::-1]
    with pytest.raises(ParameterError):
        slew.fit(data, 1e-9)


def test_fit_needs_the_ceiling_transient(data):
    own_transients(data, capacitance=400e-15, pull_up=4e-6, decay=2e-9, coupling=0.25)
    del data["slew"]["ceiling"]
    with pytest.raises(ParameterError):
        slew.fit(data, 1e-9)


def test_slew_deck_starts_above_vthh():
    transients = decks.slew_transients(0.913, 0.896, 0.875, 0.925)
    assert set(transients) == set(slew.TRANSIENTS + slew.CEILING)
    assert transients["ceiling"] == (pytest.approx(0.935), decks.SLEW_EDGE)
    assert transients["light_ramp"][1] == pytest.approx(3.8e-9)
    deck = decks.slew_deck("header.spice", "cells.spice", transients, 0.875)
    assert "0.935000 1e-09 0.935000 1.2e-09 0.875000" in deck
    assert "wrdata slew_ceiling.txt" in deck


# the second comparison

def test_state_from_a_transistor_run():
    state = second.state_at(read_table(CASES / "second.txt"), 1.5e-9, 1.2)
    assert state.vreg == pytest.approx(0.893)
    assert state.units == 3
    assert state.analog == pytest.approx(2.75e-3)
    assert second.state_at(read_table(CASES / "second.txt"), 3e-9, 1.2).units == 2


def test_state_from_a_garbled_run():
    with pytest.raises(MeasureError):
        second.state_at(read_table(CASES / "second_garbled.txt"), 1.5e-9, 1.2)


def test_state_without_the_analog_current():
    trace = read_table(CASES / "second.txt")
    del trace["i(v.xdut.vanalog)"]
    with pytest.raises(MeasureError):
        second.state_at(trace, 1.5e-9, 1.2)


def test_state_outside_the_run():
    with pytest.raises(MeasureError):
        second.state_at(read_table(CASES / "second.txt"), 5e-9, 1.2)


def test_model_starts_from_the_state(data):
    # the model holds the transistors' units and supplies their analog current at the start
    state = second.State(vreg=0.95, units=3, analog=2.5e-3)
    regulator = Regulator(data, noise=False)
    result = regulator.run(step_load(5.5e-3, 5.5e-3, 0.0), 1e-9, record=True, state=state)
    assert result["count"][0, 0] == 3
    assert result["vreg"][0, 0] == pytest.approx(0.95, abs=1e-3)
    assert result["analog"][0, 0] == pytest.approx(2.5e-3, rel=1e-3)


def test_first_return_from_below():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    vreg = [0.93, 0.90, 0.86, 0.86, 0.88, 0.90]
    assert second.first_return(time, vreg, 0.875, 0.5) == pytest.approx(3.75)
    with pytest.raises(MeasureError):
        second.first_return(time, [0.93, 0.90, 0.89, 0.88, 0.88, 0.90], 0.875, 0.5)


@pytest.mark.parametrize("droop, back", [(10.0, 3.0), (3.0, 10.0)])
def test_second_error_is_the_worst(droop, back):
    transistors = {"overshoot_mv": 100.0, "droop_mv": 50.0, "return_ns": 20.0, "recovery_ns": 40.0}
    model = {"overshoot_mv": 101.0, "droop_mv": 50.0 * (1 + droop / 100), "return_ns": 20.0 * (1 - back / 100),
             "recovery_ns": 80.0}
    found = second.errors(model, transistors)
    assert found["second_error_pct"] == pytest.approx(max(droop, back))
    assert found["second_overshoot_error_pct"] == pytest.approx(1.0)
    assert found["second_recovery_error_pct"] == pytest.approx(100.0)


def test_second_error_refuses_a_zero_figure():
    with pytest.raises(ValueError):
        second.errors({"overshoot_mv": 1.0, "droop_mv": 1.0, "return_ns": 1.0, "recovery_ns": 1.0},
                      {"overshoot_mv": 0.0, "droop_mv": 1.0, "return_ns": 1.0, "recovery_ns": 1.0})


def test_analog_loop_metered_once():
    lines = ["xloop vin vss vreg vreg vref analog_loop", "xarray vin vss vreg on0 power_array"]
    metered = decks.meter_analog_loop(lines)
    assert metered[0] == "xloop vin vss analog_out vreg vref analog_loop"
    assert metered[1] == "vanalog analog_out vreg 0"
    with pytest.raises(ValueError):
        decks.meter_analog_loop(lines[1:])
    with pytest.raises(ValueError):
        decks.meter_analog_loop(lines + lines[:1])


def test_second_deck_meters_the_loop():
    deck = decks.second_deck("header.spice", "cells.spice").lower()
    assert "vanalog analog_out vreg 0" in deck
    assert deck.count(".subckt alnsmc ") == 1
    assert "i(v.xdut.vanalog)" in deck


def test_second_comparison_needs_the_deck_loads(data):
    with pytest.raises(MeasureError):
        second.compare(data, read_table(CASES / "second.txt"), {"vdd": 1.2, "t_down": 1e-9, "t_up": 3e-9, "vref": 0.9, "dz": 0.025})


@pytest.mark.parametrize("lag, edge", [(None, 11.025e-9), (3e-9, 13.025e-9)])
def test_comparator_sees_vreg_behind_its_preamplifier(data, lag, edge):
    # vreg falls at 1 mV/ns from 0.885 V and crosses vthl at 10 ns. Without a lag the first up comes at
    # the edge at 11.025 ns; behind a 3 ns lag vreg is seen 3 mV high and up comes one clock later.
    if lag:
        data["comparator"]["preamp_lag_ns"] = lag * 1e9
    regulator = Regulator(data, noise=False, frozen_analog=True)
    # the hand-written load line gives 5.75 mA at 0.885 V, so the loop starts at rest and 1 mA short
    state = second.State(vreg=0.885, units=0, analog=5.75e-3)
    result = regulator.run(step_load(6.75e-3, 6.75e-3, 0.0), 20e-9, record=True, state=state)
    moved = result["time"][np.argmax(result["count"][:, 0] > 0)]
    delay_on, _ = delays(data)
    assert moved - delay_on - 1e-9 == pytest.approx(edge - 25e-12, abs=30e-12)


def test_model_run_keeps_to_the_clock(data):
    state = second.State(vreg=0.885, units=0, analog=5.75e-3)
    with pytest.raises(ValueError):
        second.model_run(data, state, 99e-9, 6.75e-3, 6.75e-3, 110e-9)
    trace = second.model_run(data, state, 98e-9, 6.75e-3, 6.75e-3, 110e-9)
    assert trace["time"][0] == pytest.approx(98.025e-9)


def test_preamplifier_lag_is_its_group_delay():
    # one pole at 100 MHz: phase -atan(0.01) at 1 MHz, a delay of 1.5915 ns; two poles at 100 and
    # 400 MHz add their time constants, 1.9894 ns; a factor of 2 in the frequency halves it
    single = -math.atan(1e6 / 1e8)
    assert preamp_lag(single, 1e6) == pytest.approx(1.5915e-9, rel=1e-3)
    double = single - math.atan(1e6 / 4e8)
    assert preamp_lag(double, 1e6) == pytest.approx(1.9894e-9, rel=1e-3)
    assert preamp_lag(-math.atan(2e6 / 1e8), 2e6) == pytest.approx(1.5915e-9, rel=1e-3)


@pytest.mark.parametrize("phase, frequency", [(0.01, 1e6), (0.0, 1e6), (-1.0, 1e6), (-0.01, 0.0), (float("nan"), 1e6), ("x", 1e6)])
def test_preamplifier_lag_refuses_a_lead_or_a_phase_near_the_pole(phase, frequency):
    with pytest.raises((ParameterError, ValueError)):
        preamp_lag(phase, frequency)


def test_noise_deck_reads_the_phase_far_below_the_pole():
    deck = decks.noise_deck("header.spice", "cells.spice")
    assert "meas ac phase_at find phase at=1e6" in deck
    assert 'echo "preamp_phase_1mhz = $&const.phase_1mhz"' in deck
    # a measure that found nothing leaves the preset, a lead, which preamp_lag refuses
    assert "let const.phase_1mhz = 1\n" in deck


# decision time and the register's deadlines

def curve():
    # rise 0.30, 0.25 and 0.20 ns at 0.5, 1 and 2 mV, so tau = 0.05 ns / ln 2; the fall is 0.1 ns quicker
    return DecisionTime([0.5e-3, 1e-3, 2e-3], [0.30e-9, 0.25e-9, 0.20e-9], [0.20e-9, 0.15e-9, 0.10e-9])


@pytest.mark.parametrize("overdrive, rise, fall", [(1e-3, 0.25e-9, 0.15e-9), (1.5e-3, 0.2208e-9, 0.1208e-9),
                                                   (0.25e-3, 0.35e-9, 0.25e-9), (0.125e-3, 0.40e-9, 0.30e-9),
                                                   (10e-3, 0.20e-9, 0.10e-9)])
def test_decision_time_against_overdrive(overdrive, rise, fall):
    timing = curve()
    assert timing.delay(overdrive, True) == pytest.approx(rise, abs=1e-13)
    assert timing.delay(overdrive, False) == pytest.approx(fall, abs=1e-13)


def test_decision_time_refuses_a_curve_that_falls():
    with pytest.raises(ParameterError):
        DecisionTime([0.5e-3, 1e-3, 2e-3], [0.20e-9, 0.25e-9, 0.30e-9], [0.20e-9, 0.15e-9, 0.10e-9])
    with pytest.raises(ParameterError):
        DecisionTime([0.5e-3, 1e-3], [0.30e-9, 0.25e-9], [0.20e-9, 0.15e-9])


DEADLINES = [(0.564e-9, 0.564e-9), (0.527e-9, 0.527e-9)]


@pytest.mark.parametrize("held, decision", [(False, True), (True, False)])
@pytest.mark.parametrize("delay, gate, data", [(0.3e-9, "new", "new"), (0.55e-9, "new", "old"), (0.6e-9, "old", "old")])
def test_late_swap_is_missed(held, decision, delay, gate, data):
    output = Output([held])
    seen = output.take(np.array([decision]), np.array([delay]), DEADLINES, 1e-9)
    assert bool(seen[0][0]) is (decision if gate == "new" else held)
    assert bool(seen[1][0]) is (decision if data == "new" else held)
    assert bool(output.held[0]) is decision


def test_unchanged_decision_is_taken_however_slow():
    output = Output([True, False])
    seen = output.take(np.array([True, False]), np.array([0.9e-9, 0.9e-9]), DEADLINES, 1e-9)
    assert list(seen[0]) == [True, False] and list(seen[1]) == [True, False]


def test_decision_open_at_the_falling_edge_leaves_the_output():
    output = Output([False])
    seen = output.take(np.array([True]), np.array([1.2e-9]), DEADLINES, 1e-9)
    assert not seen[0][0] and not seen[1][0]
    assert not output.held[0]


@pytest.mark.parametrize("slow, first", [(False, 10.125e-9), (True, 12.125e-9)])
def test_late_first_decision_costs_a_clock(data, slow, first):
    # vreg falls from 0.98 V once the load steps to 30 mA. Decisions between the flip-flops' and the
    # gate's deadline miss the flip-flops, so the first up of the climb is taken one clock later.
    if slow:
        for side in ("low", "high"):
            data["decision"][side] = {"rise_ns": [0.56, 0.55, 0.54], "fall_ns": [0.56, 0.55, 0.54]}
    regulator = Regulator(data, noise=False, frozen_analog=True)
    result = regulator.run(step_load(1e-3, 30e-3, 4e-9), 21e-9, record=True)
    moves = np.nonzero(np.diff(result["count"][:, 0]))[0]
    assert result["time"][moves[0] + 1] == pytest.approx(first, abs=1e-12)
    assert np.all(np.diff(moves) == 2 * regulator.substeps)


def test_deadlines_from_the_wrapper(data):
    assert decks.register_inputs(CASES / "register.spice") == pytest.approx(
        {"gate_rise_ps": 436.0, "gate_fall_ps": 436.0, "data_rise_ps": 473.0, "data_fall_ps": 473.0})
    assert np.ravel(deadlines(data)) == pytest.approx([0.564e-9, 0.564e-9, 0.527e-9, 0.527e-9])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("anext [up down] [d_up d_down]", "anext [up down] [d_up d_spare]"),
    lambda text: text.replace("agate [up down]", "agate [down up]"),
    lambda text: text.replace("agate [up down] [d_up_gate d_down_gate] register_gate",
                              "agate [up] [d_up_gate] register_gate\nadown [down] [d_down_gate] register_slow\n"
                              ".model register_slow adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=500p fall_delay=500p)"),
])
def test_deadlines_need_both_copies(tmp_path, change):
    path = tmp_path / "register.spice"
    path.write_text(change((CASES / "register.spice").read_text()))
    with pytest.raises(ValueError):
        decks.register_inputs(path)


def test_deadlines_need_the_wrapper_order(tmp_path):
    wrapper = tmp_path / "register_cosim.sv"
    wrapper.write_text("module register_cosim (input logic [5:0] in);\nendmodule\n")
    with pytest.raises(ValueError):
        decks.register_inputs(CASES / "register.spice", wrapper)


def synthetic_decisions(delays):
    # clock edges at 1, 3, ... 11 ns; from edge 3 on the output swaps `delay` after each edge
    time = np.arange(0, 12.5e-9, 5e-12)
    clock = np.where(((time - 1e-9) % 2e-9 < 1e-9) & (time >= 1e-9), 1.2, 0.0)
    output = np.zeros_like(time)
    level = 0.0
    for edge, delay in zip((5e-9, 7e-9, 9e-9, 11e-9), delays):
        level = 1.2 - level
        output[time >= edge + delay] = level
    return time, clock, output


def test_decision_deck_keeps_clear_of_the_trip():
    # Every input sits at least 1 mV from its comparator's trip point, outside the band where the
    # drawn comparator decides high and low on alternate clocks.
    trips = {"low": 0.8754, "high": 0.9249}
    deck = decks.decision_deck("header.spice", "cells.spice", trips)
    pulses = re.findall(r"^vv(low|high)\d+ \S+ 0 pulse\((\S+) (\S+) ", deck, re.M)
    assert len(pulses) == 2 * len(decks.DECISION_OVERDRIVES)
    for side, before, after in pulses:
        for level in (float(before), float(after)):
            assert abs(level - trips[side]) >= 1e-3 - 1e-9


def test_decision_times_known_answer():
    time, clock, output = synthetic_decisions((0.3e-9, 0.2e-9, 0.35e-9, 0.25e-9))
    found = bench.decision_times(time, clock, output, 1.2)
    assert [direction for direction, _ in found] == ["rise", "fall", "rise", "fall"]
    assert [delay for _, delay in found] == pytest.approx([0.3e-9, 0.2e-9, 0.35e-9, 0.25e-9], abs=6e-12)


def test_decision_that_never_swaps_fails():
    time, clock, output = synthetic_decisions((0.3e-9, 0.2e-9, 1.5e-9, 0.25e-9))
    with pytest.raises(bench.BenchError):
        bench.decision_times(time, clock, output, 1.2)
    with pytest.raises(bench.BenchError):
        bench.decision_times(time[time < 9.5e-9], clock[time < 9.5e-9], output[time < 9.5e-9], 1.2)


def test_decision_table_garbled(tmp_path):
    path = tmp_path / "decision.txt"
    path.write_text("time v(clklow0) v(plow0)\n0 0 0\n1e-9 nan 0\n")
    with pytest.raises(bench.BenchError):
        bench.decision_curves(path, 1.2)


def test_model_step_that_never_settles(data):
    # a 1 mV window is narrower than one unit's step along the load line, so the array never stops
    settled, _ = bench.model_step(data)
    assert settled["settled"] == 1
    data["dz"] = 0.5e-3
    cycling, _ = bench.model_step(data)
    assert cycling["settled"] == 0
    assert cycling["recovery_ns"] == pytest.approx((bench.STEP_STOP - bench.STEP_AT) * 1e9, abs=0.1)
    assert bench.recovery_error(cycling["recovery_ns"], settled["recovery_ns"]) > 15
