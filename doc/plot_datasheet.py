"""Curves of the datasheet from a sign-off run folder and a step-down run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.bench import phase_ends  # noqa: E402
from measure.samples import read_figures  # noqa: E402
from measure.waveform import MeasureError, column, mean, maximum, minimum, read_params, read_table, unit_count  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
COLOURS = dict(zip(CORNERS, ["black", "tab:red", "tab:blue", "tab:green", "tab:orange"]))

# Load of each level of benches/static.sp, in mA, for t_end0 to t_end10 (t_end11 is the last 0.1 mA level
# after the slow fall, which the curve leaves out)
STATIC_LEVELS = [0.1, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10]


def read_curve(path):
    """A wrdata table of an AC run, as {name: [values]}, its first column the frequency."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0] != "frequency":
        raise MeasureError(f"{path}: expected a header starting with frequency and at least two rows")
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if any(len(row) != len(lines[0]) for row in rows):
        raise MeasureError(f"{path}: a row has the wrong number of values")
    return {name: [row[index] for row in rows] for index, name in enumerate(lines[0])}


def run_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def tables(root, bench, corner, *names, reader=read_table):
    folder = run_folder(root, bench, corner)
    return [reader(folder / f"{name}.txt") for name in names], read_params(folder / f"{bench}.params")


def worst_phase_margin(root):
    """The corner of the lowest phase margin, from the loop bench's own output."""
    margins = {}
    for corner in CORNERS:
        for line in (run_folder(root, "loop", corner) / "run.log").read_text().splitlines():
            if line.startswith("pm_deg = "):
                margins[corner] = float(line.split("=")[1])
        if corner not in margins:
            raise MeasureError(f"the loop bench at {corner} printed no pm_deg")
    return min(margins, key=margins.get)


def worst_step_down(root):
    """The corner of the slowest return; a corner whose measurement failed counts as the slowest."""
    recovery = {}
    for corner in CORNERS:
        figures, _ = read_figures(run_folder(root, "step_down", corner))
        recovery[corner] = float("inf") if figures is None else figures["recovery_ns"]
    return max(recovery, key=recovery.get)


def edges(axes, params):
    for edge in (params["vref"] - params["dz"], params["vref"] + params["dz"]):
        axes.axhline(edge, color="grey", linestyle="--", linewidth=0.6)


def caption(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="grey")


def save(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def transient(axes, table, params, start, stop, corner):
    time = table["time"]
    rows = [row for row, moment in enumerate(time) if start <= moment <= stop]
    vreg, counts = column(table, "v(vreg)"), unit_count(table, params["vdd"])
    moments = [(time[row] - start) * 1e9 for row in rows]
    axes[0].plot(moments, [vreg[row] for row in rows], linewidth=0.8, color=COLOURS[corner], label=corner)
    axes[1].step(moments, [counts[row] for row in rows], where="post", linewidth=0.8, color=COLOURS[corner], label=corner)


def plot_steps(root, bench, corners, before, after, title, path, note):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 3.8), dpi=90, gridspec_kw={"height_ratios": [2, 1]})
    for corner in corners:
        (table,), params = tables(root, bench, corner, bench)
        start = params["t_step"]
        stop = table["time"][-1] if after is None else min(start + after, table["time"][-1])
        transient(axes, table, params, start - before, stop, corner)
    edges(axes[0], params)
    axes[0].set_ylabel("vreg (V)")
    axes[0].set_title(title, fontsize=9)
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("units on")
    axes[1].set_xlabel(f"time from {before * 1e9:g} ns before the step (ns)")
    caption(figure, note)
    save(figure, path)


def plot_static(root, path, note):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for corner in CORNERS:
        (table,), params = tables(root, "static", corner, "static")
        ends = phase_ends(params)
        if len(ends) != len(STATIC_LEVELS) + 1:
            raise MeasureError(f"static at {corner} has {len(ends)} levels, and the curve expects {len(STATIC_LEVELS) + 1}")
        time, vreg = table["time"], column(table, "v(vreg)")
        windows = [(end - params["t_window"], end) for end in ends[:len(STATIC_LEVELS)]]
        levels = [mean(time, vreg, *window) for window in windows]
        spans = [[level - minimum(time, vreg, *window) for level, window in zip(levels, windows)],
                 [maximum(time, vreg, *window) - level for level, window in zip(levels, windows)]]
        axes.errorbar(STATIC_LEVELS, levels, yerr=spans, marker="o", markersize=3, linewidth=0.8, capsize=2,
                      color=COLOURS[corner], label=corner)
    edges(axes, {"vref": 0.9, "dz": 0.025})
    axes.axhline(0.9, color="grey", linestyle=":", linewidth=0.6)
    axes.set_xscale("log")
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("vreg (V)")
    axes.set_title("Static load regulation, mean and range over each level's window", fontsize=9)
    axes.legend(fontsize=7, ncol=5)
    caption(figure, note)
    save(figure, path)


def plot_loop(root, path, note):
    corners = ["tt"] + [corner for corner in [worst_phase_margin(root)] if corner != "tt"]
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    for corner in corners:
        (light, full), params = tables(root, "loop", corner, "loop_light", "loop_full", reader=read_curve)
        for table, load, style in ((light, params["light"], ":"), (full, params["full"], "-")):
            label = f"{corner}, {load * 1e3:.3g} mA"
            axes[0].semilogx(table["frequency"], column(table, "loop_db"), style, color=COLOURS[corner], linewidth=0.8, label=label)
            axes[1].semilogx(table["frequency"], column(table, "loop_phase"), style, color=COLOURS[corner], linewidth=0.8, label=label)
    axes[0].axhline(0, color="grey", linestyle="--", linewidth=0.6)
    axes[1].axhline(-180, color="grey", linestyle="--", linewidth=0.6)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title("Analog loop gain at light and full analog load, array off", fontsize=9)
    axes[0].legend(fontsize=7)
    caption(figure, note)
    save(figure, path)


def plot_psr(root, path, note):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    for corner in CORNERS:
        (table,), params = tables(root, "psr", corner, "psr", reader=read_curve)
        label = f"{corner}, {params['units']:g} units"
        axes.semilogx(table["frequency"], column(table, "rejection"), color=COLOURS[corner], linewidth=0.8, label=label)
    axes.axvline(1e6, color="grey", linestyle=":", linewidth=0.6)
    axes.axhline(15, color="grey", linestyle="--", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title(f"Supply rejection at {params['load'] * 1e3:g} mA, array frozen", fontsize=9)
    axes.legend(fontsize=7)
    caption(figure, note)
    save(figure, path)


def plot_startup(root, path, note):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    for corner in CORNERS:
        (table,), params = tables(root, "regulate", corner, "regulate")
        stop = params["t_end0"]
        rows = [row for row, moment in enumerate(table["time"]) if moment <= stop]
        axes.plot([table["time"][row] * 1e9 for row in rows], [column(table, "v(vreg)")[row] for row in rows],
                  color=COLOURS[corner], linewidth=0.8, label=corner)
    edges(axes, params)
    axes.axvline(params["t_release"] * 1e9, color="grey", linestyle=":", linewidth=0.8)
    axes.annotate("rst_n released", (params["t_release"] * 1e9, 0.1), fontsize=7, xytext=(4, 0), textcoords="offset points")
    axes.set_xlabel("time from the start of the supply ramp (ns)")
    axes.set_ylabel("vreg (V)")
    axes.set_title("Power-up at 0.1 mA", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    caption(figure, note)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run folder, such as build/signoff/alnsmc")
    parser.add_argument("--label", required=True, help="the run's name for the captions")
    parser.add_argument("--step-down", required=True, help="the run folder of make step-down")
    parser.add_argument("--step-down-label", help="the step-down run's name, when it differs from --label")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = Path(args.out)
    note = f"doc/plot_datasheet.py, {args.label} ({args.run})"
    down_note = f"doc/plot_datasheet.py, {args.step_down_label or args.label} ({args.step_down})"
    try:
        plot_steps(args.run, "step", ["tt", "ss_hot"], 20e-9, 300e-9, "Load step 0.1 to 10 mA, 1 ns edge",
                   out / "datasheet_step.png", note)
        plot_static(args.run, out / "datasheet_static.png", note)
        plot_loop(args.run, out / "datasheet_loop.png", note)
        plot_psr(args.run, out / "datasheet_psr.png", note)
        plot_startup(args.run, out / "datasheet_startup.png", note)
        worst = worst_step_down(args.step_down)
        plot_steps(args.step_down, "step_down", ["tt"] + ([worst] if worst != "tt" else []), 20e-9, None,
                   "Load step down 10 to 0.1 mA, 1 ns edge", out / "datasheet_step_down.png", down_note)
    except (MeasureError, KeyError, OSError) as error:
        print(f"error: plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
