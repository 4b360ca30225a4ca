"""The regulator under mismatch: comparator and OTA offsets drawn from their measured sigmas."""

import csv
import sys
import time

import numpy as np

from .params import ParameterError
from .regulator import Regulator, step_load
from .runs import CornerTable, commit, params_for

SAMPLES, SEED = 1000, 11
STATIC_LOADS = np.geomspace(0.1e-3, 10e-3, 8)
ROWS = {"edge_low": "low", "edge_high": "high", "loop_offset": "loop"}


def sigmas(path, corner):
    """Sigma of each offset (V) from a values.csv of 3-sigma rows: the pair is mean - 3 sigma and mean + 3 sigma."""
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            name = ROWS.get(row["row"])
            if name and row["where"].startswith(f"{corner},") and "3sigma" in row["where"]:
                found.setdefault(name, []).append(float(row["value"]) * 1e-3)
    for name in ROWS.values():
        if len(found.get(name, [])) != 2:
            raise ParameterError(f"{path}: no 3-sigma pair for {name} at {corner}")
    return {name: (max(pair) - min(pair)) / 6 for name, pair in found.items()}


def draw(data, spread, samples, seed):
    random = np.random.default_rng(seed)
    block = data["comparator"]
    low = block["low_offset_mv"] * 1e-3 + random.normal(0, spread["low"], samples)
    high = block["high_offset_mv"] * 1e-3 + random.normal(0, spread["high"], samples)
    loop = random.normal(0, spread["loop"], samples)
    return low, high, loop


def run(data, spread, samples=SAMPLES, seed=SEED):
    low, high, loop = draw(data, spread, samples, seed)
    window = data["dz"]

    # the load step of benches/step.sp, one lane for each sample
    regulator = Regulator(data, lanes=samples, low_offset=low, high_offset=high, loop_offset=loop, seed=seed)
    result = regulator.run(step_load(0.1e-3, 10e-3, 50e-9), 450e-9, release=10e-9, mark=50e-9)
    recovery = np.maximum(result["last_outside"] + result["dt"] - 50e-9, 0) * 1e9
    ended_outside = np.abs(result["final_vreg"] - data["vref"]) > window
    before_step = result["early_moves"] > 0

    # every static load for every sample
    loads = len(STATIC_LOADS)
    lanes = samples * loads
    current = np.tile(STATIC_LOADS, samples)
    regulator = Regulator(data, lanes=lanes, low_offset=np.repeat(low, loads), high_offset=np.repeat(high, loads),
                          loop_offset=np.repeat(loop, loads), seed=seed + 1)
    settle, stop = 1.5e-6, 2.0e-6
    result = regulator.run(lambda moment: current, stop, mark=settle)
    frozen = (result["moves"] == 0).reshape(samples, loads).all(axis=1)
    error = np.abs(result["final_vreg"] - 0.9).reshape(samples, loads).max(axis=1) * 1e3
    return {
        "samples": samples,
        "worst_recovery_ns": float(recovery.max()),
        "mean_recovery_ns": float(recovery.mean()),
        "recovery_over_100ns": int(np.sum(recovery > 100)),
        "step_ended_outside": int(ended_outside.sum()),
        "moved_before_step": int(before_step.sum()),
        "worst_static_error_mv": float(error.max()),
        "static_error_over_30mv": int(np.sum(error > 30)),
        "frozen_fraction": float(frozen.mean()),
    }


def main():
    folder, values, corners = sys.argv[1], sys.argv[2], sys.argv[3].split(",")
    print(f"# Model under mismatch, commit {commit()}, {SAMPLES} samples, seed {SEED}, runs {folder} and {values}")
    print()
    table = CornerTable()
    for corner in corners:
        started = time.process_time()
        spread = sigmas(values, corner)
        figures = {"sigma_low_mv": spread["low"] * 1e3, "sigma_high_mv": spread["high"] * 1e3,
                   "sigma_loop_mv": spread["loop"] * 1e3}
        figures.update(run(params_for(folder, corner), spread))
        figures["cpu_s"] = time.process_time() - started
        table.row(corner, figures)


if __name__ == "__main__":
    main()
