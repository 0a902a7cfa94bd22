# ==============================================================================
# common.py  Shared reader and style of the datasheet plots
# ==============================================================================
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

DATA = Path(__file__).resolve().parent.parent / "data"
FIGURE_SIZE = (6.0, 3.4)
DPI = 100


def read_table(path, columns):
    """Rows of a recorded CSV (lines starting with # are its provenance) as a
    dict of float lists. Every named column must be present and numeric."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no table")
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: header only")
    table = {}
    for name in columns:
        if name not in rows[0]:
            raise ValueError(f"{path}: no column {name}")
        try:
            table[name] = [float(row[name]) for row in rows]
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: column {name}: {error}") from error
    return table


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
