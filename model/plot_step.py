"""The model's load step against the transistors', vreg and unit count, from a model bench run folder."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

from measure.waveform import read_table, unit_count

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    folder, corners, image = Path(sys.argv[1]), sys.argv[2].split(","), sys.argv[3]
    figure, axes = plt.subplots(2, len(corners), figsize=(4.2 * len(corners), 5), sharex=True, squeeze=False)
    for column, corner in enumerate(corners):
        run = folder / "spec" / "model" / corner
        transistors = read_table(run / "step.txt")
        supply = float((run / "step.params").read_text().split("vdd")[1].split()[0])
        model = np.load(run / "model_step.npz")
        time = np.array(transistors["time"]) * 1e9
        axes[0, column].plot(time, np.array(transistors["v(vreg)"]), label="transistors", linewidth=1)
        axes[0, column].plot(model["time"] * 1e9, model["vreg"], label="model", linewidth=1, linestyle="--")
        axes[1, column].step(time, unit_count(transistors, supply), where="post", label="transistors", linewidth=1)
        axes[1, column].step(model["time"] * 1e9, model["count"], where="post", label="model", linewidth=1, linestyle="--")
        for level in (0.875, 0.925):
            axes[0, column].axhline(level, color="grey", linewidth=0.5, linestyle=":")
        axes[0, column].set_title(f"{corner}: 0.1 to 10 mA at 50 ns", fontsize=9)
        axes[0, column].set_ylabel("vreg (V)")
        axes[1, column].set_ylabel("units on")
        axes[1, column].set_xlabel("time (ns)")
        axes[1, column].set_xlim(40, 160)
        axes[0, column].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image, dpi=72)


if __name__ == "__main__":
    main()
