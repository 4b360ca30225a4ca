"""Dead-zone half-width swept through the model: recovery, ripple, moves and static error against width."""

import sys
from pathlib import Path

import numpy as np

from measure import step as transistor_step

from .regulator import Regulator, step_load, table
from .runs import commit, params_for

HALF_WIDTHS = [5e-3, 7.5e-3, 10e-3, 12.5e-3, 15e-3, 17.5e-3, 20e-3, 22.5e-3, 25e-3]
STATIC_LOADS = np.geomspace(0.1e-3, 10e-3, 12)
RIPPLE_LOAD = 5e-3


def sweep_point(data, half_width, seed=3):
    figures = {"width_mv": 2 * half_width * 1e3}

    # the step of benches/step.sp, measured against this window
    regulator = Regulator(data, half_width=half_width, substeps=40, seed=seed)
    result = regulator.run(step_load(0.1e-3, 10e-3, 50e-9), 450e-9, release=10e-9, record=True)
    step = transistor_step.compute(table(result, data["vdd"]),
                                   {"vref": data["vref"], "dz": half_width, "vdd": data["vdd"], "t_step": 50e-9})
    figures["recovery_ns"] = step["recovery_ns"]
    figures["droop_mv"] = step["droop_mv"]

    # static error over the load range, and moves and ripple at 5 mA, after 1.5 us to settle
    loads = np.append(STATIC_LOADS, RIPPLE_LOAD)
    regulator = Regulator(data, lanes=len(loads), half_width=half_width, seed=seed)
    settle, stop = 1.5e-6, 1.9e-6
    result = regulator.run(lambda moment: loads, stop, mark=settle, record=True)
    window = result["time"] >= settle
    vreg = result["vreg"][window]
    error = np.abs(vreg[:, :-1].mean(axis=0) - 0.9) * 1e3
    figures["static_error_mv"] = float(error.max())
    # The lightest loads sit on the load line with every unit off, whatever the width, so the error
    # from 1 mA up is kept apart to show what the width itself does.
    figures["error_above_1ma_mv"] = float(error[STATIC_LOADS >= 1e-3].max())
    figures["static_moves"] = int(result["moves"][:-1].sum())
    figures["ripple_mv"] = float(np.ptp(vreg[:, -1])) * 1e3
    figures["ripple_moves"] = int(result["moves"][-1])
    return figures


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = [("recovery_ns", "Recovery after the step (ns)"), ("ripple_mv", "Ripple at 5 mA, p-p (mV)"),
              ("static_moves", "Array moves over 400 ns, static loads"), ("error_above_1ma_mv", "Static |vreg - 0.9 V|, 1 to 10 mA (mV)")]
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    for axis, (key, label) in zip(axes.flat, panels):
        for corner, rows in results.items():
            axis.plot([row["width_mv"] for row in rows], [row[key] for row in rows], "o-", label=corner, markersize=3)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("Dead-zone width (mV)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle("Model: dead-zone width sweep", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    folder, corners = sys.argv[1], sys.argv[2].split(",")
    image = Path(sys.argv[3]) if len(sys.argv) > 3 else None
    print(f"# Dead-zone sweep, commit {commit()}, run {folder}")
    print()
    results = {}
    for corner in corners:
        data = params_for(folder, corner)
        results[corner] = [sweep_point(data, half_width) for half_width in HALF_WIDTHS]
        names = list(results[corner][0])
        print(f"{corner}:")
        print()
        print("| " + " | ".join(names) + " |")
        print("|---" * len(names) + "|")
        for row in results[corner]:
            print("| " + " | ".join(f"{row[name]:.4g}" for name in names) + " |")
        print(flush=True)
    if image:
        plot(results, image)


if __name__ == "__main__":
    main()
