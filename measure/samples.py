"""Table of every mismatch sample of one bench, failures included, from the run folders of signoff sim."""

import re
import sys
from pathlib import Path

from .waveform import MeasureError

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


def read_figures(folder):
    """The figures that the post script printed in one run folder, or the reason there are none."""
    log = folder / "post.log"
    if not log.is_file():
        return None, "no post.log: the simulation did not finish"
    figures, errors = {}, []
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                errors.append(f"garbled line '{line.strip()}'")
        elif line.strip():
            errors.append(line.strip())
    if errors or not figures:
        return None, "; ".join(errors) or "post.log holds no figure"
    return figures, None


def collect(bench_folder):
    """Every sample folder under bench_folder, as (corner, sample, figures, error), in corner and sample order."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasureError(f"{bench_folder}: no such folder")
    rows = []
    for folder in bench_folder.iterdir():
        match = SAMPLE.match(folder.name)
        if match:
            figures, error = read_figures(folder)
            rows.append((match.group(1), int(match.group(2)), figures, error))
    if not rows:
        raise MeasureError(f"{bench_folder}: no sample folders")
    return sorted(rows, key=lambda row: (row[0], row[1]))


def table(rows, names, limit_name, limit):
    """Markdown rows per sample, and per corner the count over the limit, the worst and the failures."""
    lines = ["| Corner | Sample | " + " | ".join(names) + " | Note |",
             "|---" * (len(names) + 3) + "|"]
    summary = {}
    for corner, sample, figures, error in rows:
        stats = summary.setdefault(corner, {"runs": 0, "over": 0, "failed": 0, "worst": None})
        stats["runs"] += 1
        if error:
            stats["failed"] += 1
            lines.append(f"| {corner} | {sample} | " + " | ".join("" for _ in names) + f" | failed: {error} |")
            continue
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"{corner} sample {sample}: no {', '.join(missing)}")
        value = figures[limit_name]
        over = value > limit
        stats["over"] += over
        stats["worst"] = value if stats["worst"] is None else max(stats["worst"], value)
        lines.append(f"| {corner} | {sample} | " + " | ".join(f"{figures[name]:.4g}" for name in names)
                     + f" | {'over the limit' if over else ''} |")
    lines += ["", f"| Corner | Runs | {limit_name} over {limit:g} | Worst {limit_name} | Runs that failed |", "|---|---|---|---|---|"]
    for corner, stats in sorted(summary.items()):
        worst = "" if stats["worst"] is None else f"{stats['worst']:.4g}"
        lines.append(f"| {corner} | {stats['runs']} | {stats['over']} | {worst} | {stats['failed']} |")
    return "\n".join(lines)


# Columns of each bench's table, and the row limit that counts a sample over
BENCHES = {
    "step": (["recovery_ns", "frozen_ns", "droop_mv", "max_units", "final_units", "moves"], "recovery_ns", 100),
    "static": (["error_mv", "moves", "descent_extra"], "error_mv", 30),
    "regulate": (["error_mv"], "error_mv", 25),
}


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: python3 -m measure.samples BENCH_FOLDER [BENCH]", file=sys.stderr)
        sys.exit(2)
    bench = sys.argv[2] if len(sys.argv) == 3 else "step"
    try:
        if bench not in BENCHES:
            raise MeasureError(f"no sample table for bench '{bench}'")
        names, limit_name, limit = BENCHES[bench]
        print(table(collect(sys.argv[1]), names, limit_name, limit))
    except MeasureError as error:
        print(f"error: samples: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
