"""Model bench: block simulations at one corner, the fitted model, and its step against the transistors'."""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import step as transistor_step
from measure.waveform import MeasureError, read_params, read_table

from . import decks, second, slew
from .errors import recovery_error, worst
from .params import ParameterError, load
from .comparator import preamp_lag
from .regulator import Regulator, step_load, table

# the step of benches/step.sp
STEP_AT, STEP_STOP, RELEASE = 50e-9, 450e-9, 10e-9
LIGHT, HEAVY = 0.1e-3, 10e-3
RANDOM_STEPS, RANDOM_SEED = 1000, 2026
# corners of the second comparison (row model_second)
SECOND_CORNERS = ("tt", "ss_hot", "ff_hot")


class BenchError(Exception):
    pass


def simulate(folder, name, text):
    """Write a deck, run it with ngspice -b, and return its log. An ngspice error fails the bench."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    output = (folder / f"{name}.log").read_text()
    if status != 0 or re.search(r"^error:", output, re.M | re.I):
        raise BenchError(f"{name}: ngspice failed (exit {status}), see {folder / (name + '.log')}")
    return output


def echoed(output, name, *keys):
    """Figures echoed as 'key = number'; a missing or empty one fails."""
    found = {}
    for key in keys:
        match = re.search(rf"^{key} = (\S+)\s*$", output, re.M)
        try:
            found[key] = float(match.group(1))
        except (AttributeError, ValueError):
            raise BenchError(f"{name}: no number for {key} in its log") from None
    return found


def columns(path, count):
    """A wrdata table with a single scale: the scale and `count` data columns."""
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != 2 * count and rows.shape[1] != count + 1:
        raise BenchError(f"{path}: {rows.shape[1]} columns for {count} vectors")
    scale = rows[:, 0]
    data = rows[:, 1:] if rows.shape[1] == count + 1 else rows[:, 1::2]
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: a value is not finite")
    return scale, data


def crossings(time, values, level, rising):
    """Times at which `values` crosses `level` in one direction, interpolated."""
    above = values >= level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + share * (time[found + 1] - time[found])


def decision_times(time, clock, output, supply, edges=decks.DECISION_EDGES):
    """Rising clock edge to the output's half-supply crossing at the given edges (counted from 1), and which way it went.

    Every listed edge must swap the output within the half period that follows it.
    """
    half = supply / 2
    rising_clock = crossings(time, clock, half, True)
    if len(rising_clock) < max(edges):
        raise BenchError(f"decision: {len(rising_clock)} rising clock edges, {max(edges)} needed")
    period = float(np.median(np.diff(rising_clock)))
    if time[-1] < rising_clock[max(edges) - 1] + period / 2:
        raise BenchError("decision: the run ends within half a period of the last timed edge")
    ups, downs = crossings(time, output, half, True), crossings(time, output, half, False)
    found = []
    for edge in edges:
        start = rising_clock[edge - 1]
        for direction, times in (("rise", ups), ("fall", downs)):
            after = times[(times > start) & (times < start + period / 2)]
            if after.size:
                found.append((direction, float(after[0] - start)))
                break
        else:
            raise BenchError(f"decision: the output did not swap within half a period of clock edge {edge}")
    return found


def decision_curves(path, supply, overdrives=decks.DECISION_OVERDRIVES):
    """The decision deck's times, as rise and fall times (ns) against overdrive (mV) for each comparator."""
    time, data = columns(path, 4 * len(overdrives))
    curves = {}
    for side_index, side in enumerate(("low", "high")):
        rows = {"rise_ns": [], "fall_ns": []}
        for index in range(len(overdrives)):
            column = 2 * (side_index * len(overdrives) + index)
            times = decision_times(time, data[:, column], data[:, column + 1], supply)
            for direction in ("rise", "fall"):
                picked = [delay for kind, delay in times if kind == direction]
                if not picked:
                    raise BenchError(f"decision: the {side} comparator never made a {direction} at {overdrives[index] * 1e3:g} mV")
                rows[f"{direction}_ns"].append(float(np.mean(picked)) * 1e9)
        curves[side] = rows
    curves["overdrive_mv"] = [overdrive * 1e3 for overdrive in overdrives]
    return curves


def extract(folder, header, netlist, supply):
    """Every block figure the model needs, from its own decks at this corner."""
    parameters = {"vdd": supply, "vref": float(os.environ["SIGNOFF_VREF"]), "dz": float(os.environ["SIGNOFF_DZ"]),
                  "fclk": float(os.environ["SIGNOFF_FCLK"]), "corner": os.environ.get("SIGNOFF_CORNER", ""),
                  "load": {"capacitance": 1e-9, "esr": 0.05}}

    # power array, DC
    simulate(folder, "array", decks.array_deck(header, netlist, supply))
    units, off = [], []
    for index in range(len(decks.SUPPLY_OFFSETS)):
        grid, currents = columns(folder / f"array{index}.txt", 17)
        supplied = -currents
        off.append(supplied[:, 16].tolist())
        units.append([(supplied[:, unit] - supplied[:, 16]).tolist() for unit in range(16)])
    parameters["array"] = {"vreg": grid.tolist(), "vin": [supply + offset for offset in decks.SUPPLY_OFFSETS],
                           "units": units, "off": off}

    # analog loop load line and its gate, DC
    simulate(folder, "loadline", decks.loadline_deck(header, netlist))
    grid, line = columns(folder / "loadline.txt", 2)
    parameters["loadline"] = {"vreg": grid.tolist(), "current": line[:, 0].tolist()}

    # analog loop gain, AC
    output = simulate(folder, "loop", decks.loop_deck(header, netlist))
    loop = echoed(output, "loop", "full_ma")
    for index, point in enumerate(("light", "full")):
        match = re.search(rf"^op{index}: load (\S+) vreg (\S+) dc_db (\S+) fu (\S+) pm (\S+)\s*$", output, re.M)
        if not match:
            raise BenchError(f"loop: no operating point {index} in its log")
        loop[point] = dict(zip(("load", "vreg", "dc_db", "fu_hz", "pm_deg"), map(float, match.groups())))
    parameters["loop"] = loop

    # pass gate forced from outside the cell: pass current and the buffer's sinks, DC
    simulate(folder, "gate", decks.gate_deck(header, netlist))
    gate, sink = columns(folder / "sink.txt", 1)
    scale, current = columns(folder / "pass.txt", 1)
    levels = decks.pass_levels()
    if len(scale) != len(gate) * len(levels) or not np.allclose(scale.reshape(len(levels), -1), gate):
        raise BenchError("gate: pass.txt does not hold one sweep of the gate at each vreg level")
    mid_load = loop["full_ma"] * 1e-3 / 2
    if not line[:, 0].min() < mid_load < line[:, 0].max():
        raise BenchError(f"loadline: the mid load {mid_load * 1e3:.3g} mA lies outside the load line")
    parameters["gate"] = {"gate": gate.tolist(), "vreg": levels, "current": current[:, 0].reshape(len(levels), -1).tolist(),
                          "sink": (-sink[:, 0]).tolist(), "ceiling": float(line[:, 1].max()), "mid_load": mid_load,
                          "mid_vreg": float(np.interp(-mid_load, -line[:, 0], grid))}

    # analog loop slew: vreg stepped and ramped down to vthl from the light and the mid load, and
    # stepped down from the gate's ceiling
    low_edge, high_edge = parameters["vref"] - parameters["dz"], parameters["vref"] + parameters["dz"]
    transients = decks.slew_transients(loop["light"]["vreg"], parameters["gate"]["mid_vreg"], low_edge, high_edge)
    ceiling_start = transients["ceiling"][0]
    if not ceiling_start > loop["light"]["vreg"]:
        raise BenchError(f"slew: the ceiling transient starts at {ceiling_start:.4f} V, not above the light-load point")
    parameters["gate"]["top_vreg"] = ceiling_start
    simulate(folder, "slew", decks.slew_deck(header, netlist, transients, low_edge))
    parameters["slew"] = {}
    for name in slew.TRANSIENTS + slew.CEILING:
        time, values = columns(folder / f"slew_{name}.txt", 3)
        parameters["slew"][name] = {"time": time.tolist(), "current": values[:, 0].tolist(),
                                    "gate": values[:, 1].tolist(), "vreg": values[:, 2].tolist()}

    # comparators: trip points and kickback on a slow ramp, noise in the tracking state
    output = simulate(folder, "comparator", decks.comparator_deck(header, netlist))
    block = echoed(output, "comparator", "low_offset_mv", "high_offset_mv", "low_kick_mv", "high_kick_mv")
    output = simulate(folder, "noise", decks.noise_deck(header, netlist))
    noise = echoed(output, "noise", "noise_gain", "noise_output_uv", "preamp_pole_hz", "preamp_phase_1mhz")
    if noise["noise_gain"] <= 0:
        raise BenchError("noise: the preamplifier has no gain")
    block.update(noise)
    block["preamp_lag_ns"] = preamp_lag(noise["preamp_phase_1mhz"], 1e6) * 1e9
    block["noise_uv"] = noise["noise_output_uv"] / noise["noise_gain"]
    parameters["comparator"] = block

    # decision time against overdrive, from each comparator's own trip point
    trips = {"low": parameters["vref"] - parameters["dz"] + block["low_offset_mv"] * 1e-3,
             "high": parameters["vref"] + parameters["dz"] + block["high_offset_mv"] * 1e-3}
    simulate(folder, "decision", decks.decision_deck(header, netlist, trips))
    parameters["decision"] = decision_curves(folder / "decision.txt", supply)

    # clock to unit current
    output = simulate(folder, "driver", decks.driver_deck(header, netlist))
    delay = echoed(output, "driver", "gate_on_ps", "gate_off_ps", "current_on_ps", "current_off_ps")
    delay["register_ps"] = decks.register_delay() * 1e12
    delay.update(decks.register_inputs())
    parameters["delay"] = delay

    # the pass gate's figures, fitted to the slew transients
    parameters["gate"].update(slew.fit(parameters, decks.SLEW_AT))
    return parameters


def model_step(data, substeps=40, seed=1):
    """The model's run of benches/step.sp, measured by measure/step.py.

    A model that is still outside the dead-zone at the end of the run gets the whole run after the
    step as its recovery, a lower bound, and settled = 0.
    """
    regulator = Regulator(data, substeps=substeps, seed=seed)
    result = regulator.run(step_load(LIGHT, HEAVY, STEP_AT), STEP_STOP, release=RELEASE, record=True)
    trace = table(result, data["vdd"])
    params = {"vref": data["vref"], "dz": data["dz"], "vdd": data["vdd"], "t_step": STEP_AT}
    if abs(result["vreg"][-1, 0] - data["vref"]) <= data["dz"]:
        return {**transistor_step.compute(trace, params), "settled": 1}, result
    time, vreg, counts = result["time"], result["vreg"][:, 0], result["count"][:, 0]
    after = time >= STEP_AT
    moved = np.nonzero(np.diff(counts[after].astype(int)))[0]
    figures = {"recovery_ns": (time[-1] - STEP_AT) * 1e9, "droop_mv": (data["vref"] - vreg[after].min()) * 1e3,
               "frozen_ns": (time[after][moved[-1] + 1] - STEP_AT) * 1e9 if moved.size else 0.0,
               "final_units": int(counts[-1]), "settled": 0}
    return figures, result


def random_steps(data, count=RANDOM_STEPS, seed=RANDOM_SEED, settle=300e-9, after=200e-9, substeps=20):
    """Steps between random loads within 0.1 to 10 mA, one lane each, every lane settled first."""
    draw = np.random.default_rng(seed)
    before = draw.uniform(LIGHT, HEAVY, count)
    later = draw.uniform(LIGHT, HEAVY, count)
    regulator = Regulator(data, lanes=count, substeps=substeps, seed=seed)
    result = regulator.run(step_load(before, later, settle), settle + after, mark=settle)
    droop = (data["vref"] - result["lowest"]) * 1e3
    recovery = np.maximum(result["last_outside"] + result["dt"] - settle, 0) * 1e9
    # A lane still outside at the end has not recovered within the run, and its recovery is a lower bound.
    outside = np.abs(result["final_vreg"] - data["vref"]) > data["dz"]
    return {"droop_mv": droop, "recovery_ns": recovery, "outside": outside, "unsettled": result["early_moves"] > 0,
            "before": before, "after": later, "result": result}


def gate_figures(data, regulator):
    """The fitted pass gate, and the 10, 50 and 90 % times of both slew transients, transistors' and model's."""
    gate = data["gate"]
    found = {"gate_capacitance_ff": gate["capacitance"] * 1e15, "pull_up_ua": gate["pull_up"] * 1e6,
             "pull_decay_ns": gate["decay"] * 1e9, "gate_coupling": gate["coupling"],
             "top_capacitance_ff": gate["top_capacitance"] * 1e15, "top_pull_ua": gate["top_pull"] * 1e6,
             **{f"misfit_{name}_pct": gate[f"misfit_{name}_pct"] for name in slew.TRANSIENTS + slew.CEILING}}
    start = decks.SLEW_AT + decks.SLEW_EDGE / 2
    for name in slew.STEPPED + slew.CEILING:
        trace = slew.resampled(slew.transient(data, name))
        model = slew.response(regulator.analog, regulator.analog.gate, trace["time"], trace["vreg"])[:, 0]
        for share, transistors, fitted in zip((10, 50, 90), slew.crossings(trace["time"], trace["current"], start),
                                              slew.crossings(trace["time"], model, start)):
            found[f"{name}_t{share}_ns"] = transistors * 1e9
            found[f"{name}_t{share}_ns_model"] = fitted * 1e9
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: model: the signoff environment is incomplete ({error})", file=sys.stderr)
        sys.exit(1)
    try:
        started = time.process_time()
        parameters = extract(folder, header, netlist, supply)
        (folder / "model_params.json").write_text(json.dumps(parameters, indent=1) + "\n")
        data = load(folder / "model_params.json")

        # transistor step, the same deck as the step bench
        simulate(folder, "step", decks.step_deck(header, netlist))
        transistors = transistor_step.compute(read_table(folder / "step.txt"), read_params(folder / "step.params"))

        figures, result = model_step(data)
        np.savez_compressed(folder / "model_step.npz", time=result["time"], vreg=result["vreg"][:, 0],
                            count=result["count"][:, 0])
        steps = random_steps(data)

        regulator = Regulator(data)
        light, full = regulator.analog.light, regulator.analog.full
        report = {
            "recovery_error_pct": recovery_error(figures["recovery_ns"], transistors["recovery_ns"]),
            "recovery_ns": figures["recovery_ns"],
            "transistor_recovery_ns": transistors["recovery_ns"],
            "droop_mv": figures["droop_mv"],
            "transistor_droop_mv": transistors["droop_mv"],
            "frozen_ns": figures["frozen_ns"],
            "transistor_frozen_ns": transistors["frozen_ns"],
            "final_units": figures["final_units"],
            "model_settled": figures["settled"],
            "transistor_final_units": transistors["final_units"],
            "unit_current_ma": regulator.array.weakest(0.9) * 1e3,
            "pass_ratio": data["loop"]["full_ma"] * 1e-3 / regulator.array.weakest(0.9),
            "worst_droop_mv": worst(steps["droop_mv"]),
            "worst_random_recovery_ns": worst(steps["recovery_ns"][~steps["outside"]]),
            "random_outside_at_end": int(steps["outside"].sum()),
            "random_unsettled": int(steps["unsettled"].sum()),
            "noise_uv": data["comparator"]["noise_uv"],
            "preamp_lag_ns": data["comparator"]["preamp_lag_ns"],
            "preamp_pole_mhz": data["comparator"]["preamp_pole_hz"] / 1e6,
            "light_pole_mhz": light["pole_hz"] / 1e6,
            "full_pole_mhz": full["pole_hz"] / 1e6,
            "light_fu_mhz_model": light["fu_hz"] / 1e6,
            "light_fu_mhz": data["loop"]["light"]["fu_hz"] / 1e6,
            "full_fu_mhz_model": full["fu_hz"] / 1e6,
            "full_fu_mhz": data["loop"]["full"]["fu_hz"] / 1e6,
            "full_dc_db": data["loop"]["full"]["dc_db"],
        }
        report.update(gate_figures(data, regulator))

        # second comparison, from the transistors' state before each step of a run of its own
        if os.environ.get("SIGNOFF_CORNER") in SECOND_CORNERS:
            simulate(folder, "second", decks.second_deck(header, netlist))
            params = read_params(folder / "second.params")
            compared, runs = second.compare(data, read_table(folder / "second.txt"), params)
            report.update(compared)
            np.savez_compressed(folder / "model_second.npz", **{f"{name}_{key}": np.asarray(run[key]) for name, run in runs.items()
                                                               for key in ("time", "v(vreg)", "i(v.xdut.vanalog)")})
        report["cpu_s"] = time.process_time() - started + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    except (BenchError, ParameterError, MeasureError, ValueError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
