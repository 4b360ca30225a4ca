"""Shared entry for the post scripts: find the run folder, read the deck's table and parameters, print figures."""

import os
import sys
from pathlib import Path

from .waveform import MeasureError, read_params, read_table, report


def main(name, compute):
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / f"{name}.txt")
        params = read_params(folder / f"{name}.params")
        report(compute(table, params))
    except (MeasureError, KeyError) as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        sys.exit(1)


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"the deck gave no {', '.join(missing)}")
    return [params[name] for name in names]


def phase_ends(params):
    """The deck's t_end0, t_end1, ... in order."""
    found = sorted((int(name[5:]), value) for name, value in params.items() if name.startswith("t_end") and name[5:].isdigit())
    if not found:
        raise MeasureError("the deck gave no phase ends (t_end0, t_end1, ...)")
    if [index for index, _ in found] != list(range(len(found))):
        raise MeasureError("the phase ends are not numbered 0, 1, 2, ... without gaps")
    return [value for _, value in found]
