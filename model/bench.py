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

from . import decks
from .params import ParameterError, load
from .regulator import Regulator, step_load, table

# the step of benches/step.sp
STEP_AT, STEP_STOP, RELEASE = 50e-9, 450e-9, 10e-9
LIGHT, HEAVY = 0.1e-3, 10e-3
RANDOM_STEPS, RANDOM_SEED = 1000, 2026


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

    # analog loop load line, DC
    simulate(folder, "loadline", decks.loadline_deck(header, netlist))
    grid, current = columns(folder / "loadline.txt", 1)
    parameters["loadline"] = {"vreg": grid.tolist(), "current": current[:, 0].tolist()}

    # analog loop gain, AC
    output = simulate(folder, "loop", decks.loop_deck(header, netlist))
    loop = echoed(output, "loop", "full_ma")
    for index, point in enumerate(("light", "full")):
        match = re.search(rf"^op{index}: load (\S+) vreg (\S+) dc_db (\S+) fu (\S+) pm (\S+)\s*$", output, re.M)
        if not match:
            raise BenchError(f"loop: no operating point {index} in its log")
        loop[point] = dict(zip(("load", "vreg", "dc_db", "fu_hz", "pm_deg"), map(float, match.groups())))
    parameters["loop"] = loop

    # analog loop slew, transient from the light-load point
    output = simulate(folder, "slew", decks.slew_deck(header, netlist, loop["light"]["vreg"]))
    parameters["slew"] = echoed(output, "slew", "rise_ns", "swing_ma")

    # comparators: trip points and kickback on a slow ramp, noise in the tracking state
    output = simulate(folder, "comparator", decks.comparator_deck(header, netlist))
    block = echoed(output, "comparator", "low_offset_mv", "high_offset_mv", "low_kick_mv", "high_kick_mv")
    output = simulate(folder, "noise", decks.noise_deck(header, netlist))
    noise = echoed(output, "noise", "noise_gain", "noise_output_uv")
    if noise["noise_gain"] <= 0:
        raise BenchError("noise: the preamplifier has no gain")
    block.update(noise)
    block["noise_uv"] = noise["noise_output_uv"] / noise["noise_gain"]
    parameters["comparator"] = block

    # clock to unit current
    output = simulate(folder, "driver", decks.driver_deck(header, netlist))
    delay = echoed(output, "driver", "gate_on_ps", "gate_off_ps", "current_on_ps", "current_off_ps")
    delay["register_ps"] = decks.register_delay() * 1e12
    parameters["delay"] = delay
    return parameters


def worst(values):
    """The largest of a set of figures; an empty set or a missing value fails."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite figures to pick the worst from")
    return float(values.max())


def recovery_error(model_ns, transistor_ns):
    """|model - transistors| / transistors in %.

    When the transistors' step never leaves the dead-zone (recovery 0), a ratio has no meaning: both
    inside counts as 0 %, and the model outside alone as 100 %, which fails the 15 % row.
    """
    if model_ns < 0 or transistor_ns < 0:
        raise ValueError("a recovery time is negative")
    if transistor_ns == 0:
        return 0.0 if model_ns == 0 else 100.0
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def model_step(data, substeps=40, seed=1):
    """The model's run of benches/step.sp, measured by measure/step.py."""
    regulator = Regulator(data, substeps=substeps, seed=seed)
    result = regulator.run(step_load(LIGHT, HEAVY, STEP_AT), STEP_STOP, release=RELEASE, record=True)
    trace = table(result, data["vdd"])
    figures = transistor_step.compute(trace, {"vref": data["vref"], "dz": data["dz"], "vdd": data["vdd"], "t_step": STEP_AT})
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
            "transistor_final_units": transistors["final_units"],
            "unit_current_ma": regulator.array.weakest(0.9) * 1e3,
            "pass_ratio": data["loop"]["full_ma"] * 1e-3 / regulator.array.weakest(0.9),
            "worst_droop_mv": worst(steps["droop_mv"]),
            "worst_random_recovery_ns": worst(steps["recovery_ns"][~steps["outside"]]),
            "random_outside_at_end": int(steps["outside"].sum()),
            "random_unsettled": int(steps["unsettled"].sum()),
            "noise_uv": data["comparator"]["noise_uv"],
            "light_pole_mhz": light["pole_hz"] / 1e6,
            "full_pole_mhz": full["pole_hz"] / 1e6,
            "light_fu_mhz_model": light["fu_hz"] / 1e6,
            "light_fu_mhz": data["loop"]["light"]["fu_hz"] / 1e6,
            "full_fu_mhz_model": full["fu_hz"] / 1e6,
            "full_fu_mhz": data["loop"]["full"]["fu_hz"] / 1e6,
            "full_dc_db": data["loop"]["full"]["dc_db"],
            "cpu_s": time.process_time() - started + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
        }
    except (BenchError, ParameterError, MeasureError, ValueError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
