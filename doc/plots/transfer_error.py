#!/usr/bin/env python3
# ==============================================================================
# transfer_error.py  Model transfer error with transistor conversions
# ==============================================================================
import csv
import sys
from pathlib import Path

import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import DATA, read_table, save  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "C0", "ss_cold": "C1", "ss_hot": "C3", "ff_hot": "C2"}
MARKERS = {"transfer": "o", "supply": "s", "ripple": "^", "overrange": "D"}
INL_SPAN = 0.8


def transistor_points():
    lines = [line for line in (DATA / "transistor_points.csv").read_text().splitlines()
             if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError("transistor_points.csv holds no conversion")
    return rows


def main(output):
    overload = read_table(DATA / "model_figures.csv", ["overload_v"])["overload_v"][0]
    figure, axes = plt.subplots(figsize=(6.4, 3.8))

    for corner in CORNERS:
        curve = read_table(DATA / f"model_{corner}.csv", ["input_v", "error_lsb"])
        width = 1.2 if corner == "tt" else 0.6
        axes.plot(curve["input_v"], curve["error_lsb"], color=COLOURS[corner],
                  linewidth=width, alpha=0.9 if corner == "tt" else 0.5,
                  label=f"model {corner}")

    seen = set()
    for row in transistor_points():
        bench, corner = row["bench"], row["corner"]
        label = f"{bench} ({corner})" if (bench, corner) not in seen else None
        seen.add((bench, corner))
        axes.plot(float(row["input_v"]), float(row["error_lsb"]), MARKERS[bench],
                  color=COLOURS[corner], markerfacecolor="none", markersize=7,
                  label=label)

    axes.axvspan(-INL_SPAN, INL_SPAN, color="0.94", zorder=0)
    for edge in (-overload, overload):
        if abs(edge) <= 1.0:
            axes.axvline(edge, color="k", linestyle="--", linewidth=0.8)
    axes.text(0.98, 0.04, f"model overload edge at tt: {overload:.2f} V (beyond full scale)",
              transform=axes.transAxes, ha="right", fontsize=7)
    axes.set_xlim(-1.02, 1.02)
    axes.set_ylim(-3, 3)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code - (8192 + 8192 u / Vref)  (LSB)")
    axes.set_title("Transfer error: model at each corner, transistor conversions as markers",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=3, loc="upper left")
    save(figure, output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/transfer_error.png")
