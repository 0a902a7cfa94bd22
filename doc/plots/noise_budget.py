#!/usr/bin/env python3
# ==============================================================================
# noise_budget.py  Input-referred noise by source and corner
# ==============================================================================
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import DATA, FIGURE_SIZE, read_table, save  # noqa: E402

SOURCES = (("noise_ktc_uv", "kT/C"), ("noise_ota1_thermal_uv", "OTA1 thermal"),
           ("noise_ota1_flicker_uv", "OTA1 flicker"), ("noise_ota2_uv", "OTA2"),
           ("noise_comparator_uv", "comparator"), ("noise_uv", "total (rss)"))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LIMIT_UV = 40


def main(output):
    table = read_table(DATA / "model_figures.csv", [name for name, _ in SOURCES])
    if len(table["noise_uv"]) != len(CORNERS):
        raise ValueError("model_figures.csv must hold one row a corner")

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    positions = np.arange(len(SOURCES))
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        values = [table[name][index] for name, _ in SOURCES]
        axes.bar(positions + (index - 1.5) * width, values, width, label=corner)
    axes.axhline(LIMIT_UV, color="k", linestyle="--", linewidth=0.8)
    axes.text(len(SOURCES) - 0.5, LIMIT_UV + 0.8, "limit 40 uV", ha="right", fontsize=7)
    axes.set_xticks(positions, [label for _, label in SOURCES], fontsize=8)
    axes.set_ylabel("input-referred rms (uV)")
    axes.set_title("Noise estimate from .noise and kT/C (model)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, axis="y", alpha=0.3)
    save(figure, output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/noise_budget.png")
