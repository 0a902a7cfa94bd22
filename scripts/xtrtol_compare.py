#!/usr/bin/env python3
# ==============================================================================
# xtrtol_compare.py  Conversions with and without set xtrtol=7
# ==============================================================================
"""`xtrtol_compare.py config CONFIG` prints a copy of the configuration whose
[spice] init lines lack `set xtrtol=7`, and `xtrtol_compare.py table WITHOUT
WITH [SOURCE]` writes the table of the conversion runs in the two folders.
`config CONFIG SETTING OTHER` and `table WITHOUT WITH SOURCE SETTING` do the
same for another init line, which the copy holds as OTHER in place of SETTING
(the conversion decks' maximum step, `set conversion_step=...`).

A run folder is one that holds run.log (a deck) or command.log (a command
bench) and is named after its corner, under a folder named after its bench.
Every run without the setting needs the run of the same bench and corner
with it; runs that only the folder with the setting holds (mismatch samples
and other benches of a whole run) are left out unread."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conversions import read_conversions  # noqa: E402
from cpu_summary import run_seconds  # noqa: E402

SETTING   = '"set xtrtol=7"'
INIT_LINE = re.compile(r'^init[ \t]*=[ \t]*\[(?P<items>.*)\][ \t]*$', re.MULTILINE)
RUN_LOGS  = ("run.log", "command.log")
# the copy waits longer than the configuration: without the setting a
# conversion takes about 2.4 times the CPU, and it may share the machine
PATIENCE  = "patience = 4\n"


class CompareError(ValueError):
    """The runs cannot be compared."""


# ------------------------------------------------------------------------------
# Configuration without the setting
# ------------------------------------------------------------------------------
def without_setting(text, setting=SETTING, other=None):
    """The configuration text with the setting taken out of its one init line,
    or replaced there by other."""
    lines = INIT_LINE.findall(text)
    if len(lines) != 1:
        raise CompareError(f"{len(lines)} init lines, expected 1")
    items = [item.strip() for item in lines[0].split(",")]
    if items.count(setting) != 1:
        raise CompareError(f"the init line does not hold {setting} once")
    kept = ", ".join(other if item == setting else item
                     for item in items if item != setting or other)
    return PATIENCE + INIT_LINE.sub(f"init = [{kept}]", text)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    counts: tuple
    cpu_s: float | None


def read_run(folder):
    folder = Path(folder)
    records = read_conversions(folder / "conversions.txt")
    seconds = run_seconds(folder)
    return Run(folder.parent.name, folder.name, tuple(r.count for r in records),
               sum(seconds) if seconds else None)


def run_folders(top):
    """Run folders under top by (bench, corner), whether or not they hold
    conversions."""
    top = Path(top)
    if not top.is_dir():
        raise CompareError(f"{top}: no such folder")
    folders = {}
    for folder in sorted({log.parent for name in RUN_LOGS for log in top.rglob(name)}):
        key = (folder.parent.name, folder.name)
        if key in folders:
            raise CompareError(f"{top}: two runs of {key[0]} at {key[1]}")
        folders[key] = folder
    if not folders:
        raise CompareError(f"{top}: no runs")
    return folders


def read_runs(top):
    """Every run under top by (bench, corner); each must hold conversions."""
    return {key: read_run(folder) for key, folder in run_folders(top).items()}


def pairs(without, with_folders):
    """(run without, run with) for every run without the setting; only the
    partners are read of the folders with the setting."""
    found = []
    for key, run in sorted(without.items()):
        if key not in with_folders:
            raise CompareError(f"no run of {key[0]} at {key[1]} with the setting")
        partner = read_run(with_folders[key])
        if len(partner.counts) != len(run.counts):
            raise CompareError(f"{key[0]} at {key[1]}: {len(run.counts)} conversions"
                               f" without the setting, {len(partner.counts)} with it")
        found.append((run, partner))
    return found


def differences(found):
    """B with the setting less B without it, for every conversion."""
    return [b_with - b_without for run, partner in found
            for b_without, b_with in zip(run.counts, partner.counts)]


def largest(values):
    """The difference of the largest size, whatever its sign; of equal sizes
    the first is kept."""
    if not values:
        raise CompareError("no conversions to compare")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def seconds(value):
    return "" if value is None else f"{value:.0f} s"


def table(found, source, setting=SETTING):
    name = setting.strip('"')
    target = "xtrtol-compare" if setting == SETTING else "step-compare"
    lines = [f"# Conversions with and without {name}", "",
             f"Runs of `make {target}`, {source}. Difference is B with the"
             " setting less B without it.", "",
             "| Bench | Corner | Conversion | B without | B with | Difference"
             " | CPU without | CPU with |",
             "|---|---|---|---|---|---|---|---|"]
    for run, partner in found:
        for index, (b_without, b_with) in enumerate(zip(run.counts, partner.counts)):
            cpu = (seconds(run.cpu_s), seconds(partner.cpu_s)) if index == 0 else ("", "")
            lines.append(f"| {run.bench} | {run.corner} | {index + 1} | {b_without}"
                         f" | {b_with} | {b_with - b_without:+d} | {cpu[0]} | {cpu[1]} |")
    worst = largest(differences(found))
    verdict = "within one count" if abs(worst) <= 1 else "NOT within one count"
    lines += ["", f"Largest difference {worst:+d} B: {verdict}."]
    return "\n".join(lines) + "\n"


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "config":
            print(without_setting(Path(argv[2]).read_text()), end="")
        elif len(argv) == 5 and argv[1] == "config":
            print(without_setting(Path(argv[2]).read_text(), f'"{argv[3]}"', f'"{argv[4]}"'), end="")
        elif len(argv) in (4, 5, 6) and argv[1] == "table":
            source = argv[4] if len(argv) >= 5 else "source not given"
            setting = f'"{argv[5]}"' if len(argv) == 6 else SETTING
            print(table(pairs(read_runs(argv[2]), run_folders(argv[3])), source, setting), end="")
        else:
            sys.exit(__doc__)
    except (CompareError, OSError, ValueError) as error:
        sys.exit(f"xtrtol_compare: {error}")


if __name__ == "__main__":
    main(sys.argv)
