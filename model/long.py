"""Long random tile loads through the model at each corner: recovery, droop and array moves."""

import sys
import time

import numpy as np

from .runs import CORNERS, CornerTable, commit, params_for
from .regulator import Regulator

LIGHT, HEAVY = 0.1e-3, 10e-3
CYCLES, SEED = 10_000, 7


def tile_load(period, cycles=CYCLES, seed=SEED):
    """Breakpoints of a tile's load: idle and full steps, random levels and ramps, each held 20 to 200 clocks."""
    draw = np.random.default_rng(seed)
    times, loads = [0.0], [LIGHT]
    now = 200 * period
    while now < cycles * period:
        kind = draw.choice(["idle", "full", "level", "ramp"])
        level = {"idle": LIGHT, "full": HEAVY}.get(kind, draw.uniform(LIGHT, HEAVY))
        edge = draw.uniform(20e-9, 500e-9) if kind == "ramp" else 1e-9
        times += [now, now + edge]
        loads += [loads[-1], level]
        now += edge + draw.integers(20, 201) * period
    times.append(cycles * period)
    loads.append(loads[-1])
    return np.array(times), np.array(loads)


def events(times, loads):
    """Starts of the load changes: (start, end of its edge, next start)."""
    starts = [(times[k], times[k + 1]) for k in range(1, len(times) - 1, 2) if loads[k + 1] != loads[k]]
    return [(start, end, starts[k + 1][0] if k + 1 < len(starts) else times[-1]) for k, (start, end) in enumerate(starts)]


def run(data, cycles=CYCLES, seed=SEED):
    period = 1 / data["fclk"]
    times, loads = tile_load(period, cycles, seed)
    regulator = Regulator(data, seed=seed)
    result = regulator.run(lambda moment: np.interp(moment, times, loads), times[-1], record=True)
    time_axis, vreg, count = result["time"], result["vreg"][:, 0], result["count"][:, 0].astype(int)
    low, high = data["vref"] - data["dz"], data["vref"] + data["dz"]
    outside = (vreg < low) | (vreg > high)

    # recovery after each load change: the last sample outside before the next change
    recoveries, unrecovered = [], 0
    for start, _, following in events(times, loads):
        window = (time_axis >= start) & (time_axis < following)
        late = time_axis[window & outside]
        recoveries.append(0.0 if late.size == 0 else late[-1] + result["dt"] - start)
        if late.size and late[-1] + 2 * result["dt"] >= following:
            unrecovered += 1
    moves = int(np.sum(count[1:] != count[:-1]))
    return {
        "cycles": cycles,
        "load_changes": len(recoveries),
        "worst_recovery_ns": max(recoveries) * 1e9,
        "median_recovery_ns": float(np.median(recoveries)) * 1e9,
        "unrecovered_changes": unrecovered,
        "worst_droop_mv": (data["vref"] - vreg.min()) * 1e3,
        "worst_overshoot_mv": (vreg.max() - data["vref"]) * 1e3,
        "outside_pct": outside.mean() * 100,
        "moves": moves,
        "moves_per_kcycle": moves / cycles * 1000,
    }


def main():
    folder = sys.argv[1]
    corners = sys.argv[2].split(",") if len(sys.argv) > 2 else CORNERS
    print(f"# Long tile loads, commit {commit()}, {CYCLES} cycles, seed {SEED}, run {folder}")
    print()
    table = CornerTable()
    for corner in corners:
        started = time.process_time()
        figures = run(params_for(folder, corner))
        figures["cpu_s"] = time.process_time() - started
        table.row(corner, figures)


if __name__ == "__main__":
    main()
