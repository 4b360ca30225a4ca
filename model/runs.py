"""Finding the model bench's results in a signoff run folder."""

import subprocess
from pathlib import Path

from .params import load

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def params_for(folder, corner):
    return load(Path(folder) / "spec" / "model" / corner / "model_params.json")


def bench_log(folder, corner):
    return Path(folder) / "spec" / "model" / corner / "command.log"


def figures_of(folder, corner):
    """The 'name = number' lines that the model bench printed at one corner."""
    figures = {}
    for line in bench_log(folder, corner).read_text().split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    return figures


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


class CornerTable:
    """A Markdown table printed a corner at a time, its columns taken from the first row."""

    def __init__(self):
        self.names = None

    def row(self, corner, figures):
        if self.names is None:
            self.names = list(figures)
            print("| Corner | " + " | ".join(self.names) + " |")
            print("|---" * (len(self.names) + 1) + "|")
        print(f"| {corner} | " + " | ".join(f"{figures[name]:.4g}" for name in self.names) + " |", flush=True)
