#!/usr/bin/env python3
# ==============================================================================
# ripple_sweep.py  Ripple shift against the edge time
# ==============================================================================
import sys
from pathlib import Path

import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import DATA, FIGURE_SIZE, read_table, save  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_hot")
CLOCK_NS = 151.5


def main(output):
    columns = ["edge_ns"] + [f"{corner}_b" for corner in CORNERS]
    table = read_table(DATA / "ripple_sweep.csv", columns)

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for offset, corner in zip((-1.5, 0.0, 1.5), CORNERS):
        edges = [edge + offset for edge in table["edge_ns"]]
        axes.plot(edges, table[f"{corner}_b"], "o-", label=corner, markersize=4)
    axes.axvspan(0, CLOCK_NS / 2, color="0.92", zorder=0)
    axes.text(CLOCK_NS / 4, 1.6, "clock high (phi1)", ha="center", fontsize=8)
    axes.set_xlim(-5, CLOCK_NS)
    axes.set_ylim(-2.2, 2.2)
    axes.set_xlabel("ripple edge within the cycle (ns)")
    axes.set_ylabel("shift of B (counts)")
    axes.set_title("Ripple 50 mV, 1.1 MHz at +0.4 V (one count is 0.63 LSB)",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/ripple_sweep.png")
