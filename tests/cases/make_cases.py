#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  Writes the wrdata test cases of this folder
# ==============================================================================
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NAMES = (["time", "v(xadc.intrst)", "v(xadc.valid)"]
         + [f"v(xadc.code{b})" for b in range(13, -1, -1)]
         + [f"v(xadc.count{b})" for b in range(14, -1, -1)])
TCLK = 151.5e-9
END1 = 48.8e-6
END2 = END1 + 256 * TCLK
EVENTS = [(1e-9, {"intrst": 1}),
          (10.0e-6, {"intrst": 0}),
          (END1, {"intrst": 1, "valid": 1, "code": 11469, "count": 21542}),
          (END1 + TCLK, {"intrst": 0}),
          (END2, {"intrst": 1, "code": 3277, "count": 8486}),
          (END2 + TCLK, {"intrst": 0}),
          (END2 + 256 * TCLK, {"intrst": 1, "code": 9000, "count": 17000})]
STOP = EVENTS[-1][0] + 40e-9

def values(s):
    v = [1.8 * s["intrst"], 1.0 * s["valid"]]
    v += [1.0 * ((s["code"] >> b) & 1) for b in range(13, -1, -1)]
    v += [1.0 * ((s["count"] >> b) & 1) for b in range(14, -1, -1)]
    return v

def rows(events=EVENTS):
    s = {"intrst": 0, "valid": 0, "code": 0, "count": 0}
    out = [[0.0] + values(s)]
    fill = [20e-6, 40e-6, 70e-6]
    for when, change in events:
        while fill and fill[0] < when:
            out.append([fill.pop(0)] + values(s))
        out.append([when] + values(s))
        s = dict(s, **change)
        out.append([when + 1e-9] + values(s))
        if when + 60e-9 < STOP:
            out.append([when + 60e-9] + values(s))
    out.append([STOP] + values(s))
    return out

def text(names, data):
    lines = [" " + " ".join(f"{n:<15s}" for n in names)]
    for r in data:
        lines.append(" " + " ".join(f"{v:.8e}" for v in r))
    return "\n".join(lines) + "\n"

rng = np.random.default_rng(7)
data = rows()
code12 = NAMES.index("v(xadc.code12)")
for r in data:
    r[code12] = float(rng.uniform(0, 3e-6))   # never rises, numerical dust only
open(HERE / "wrdata_two_conversions.txt", "w").write(text(NAMES, data))

# garbled: one value unreadable
g = text(NAMES, data).splitlines()
g[9] = g[9].replace(g[9].split()[5], "1.0e-0x", 1)
open(HERE / "wrdata_garbled.txt", "w").write("\n".join(g) + "\n")

# missing column: count3 dropped
drop = NAMES.index("v(xadc.count3)")
names2 = [n for i, n in enumerate(NAMES) if i != drop]
data2 = [[v for i, v in enumerate(r) if i != drop] for r in data]
open(HERE / "wrdata_missing_count3.txt", "w").write(text(names2, data2))

# no whole conversion: rst_n held, intrst high, valid low throughout
s = {"intrst": 1, "valid": 0, "code": 0, "count": 0}
data3 = [[t] + values(s) for t in (0.0, 1e-9, 20e-6, 40e-6)]
data3[0][1] = 0.0
open(HERE / "wrdata_held_in_reset.txt", "w").write(text(NAMES, data3))

# the two conversions of wrdata_two_conversions.txt one count apart in
# opposite directions (21543 in place of 21542, 8485 in place of 8486)
MOVED = {21542: 21543, 8486: 8485}
events4 = [(when, dict(change, count=MOVED[change["count"]]) if change.get("count") in MOVED
            else change) for when, change in EVENTS]
open(HERE / "wrdata_two_conversions_moved.txt", "w").write(text(NAMES, rows(events4)))

# mode cases: the mode pins and the full code and count widths
MODE_NAMES = (["time", "v(xadc.intrst)", "v(xadc.valid)", "v(osr1)", "v(osr0)", "v(chop)"]
              + [f"v(xadc.code{b})" for b in range(15, -1, -1)]
              + [f"v(xadc.count{b})" for b in range(19, -1, -1)])

def mode_rows(pins, events, stop):
    def mode_values(s):
        v = [1.8 * s["intrst"], 1.8 * s["valid"]] + [1.8 * level for level in pins]
        v += [1.8 * ((s["code"] >> b) & 1) for b in range(15, -1, -1)]
        v += [1.8 * ((s["count"] >> b) & 1) for b in range(19, -1, -1)]
        return v
    s = {"intrst": 1, "valid": 0, "code": 0, "count": 0}
    out = [[0.0] + mode_values(s)]
    for when, change in events:
        out.append([when] + mode_values(s))
        s = dict(s, **change)
        out.append([when + 1e-9] + mode_values(s))
    out.append([stop] + mode_values(s))
    return out

# offset-cancelling pair at M = 256: B_A 21542 and B_B 11098 give count 43084
# and code 11469; valid stays low through the first conversion of each pair
RELEASE = 10.0e-6
PAIR_EDGES = [RELEASE + n * 256 * TCLK for n in (1, 2, 3)]
pair_events = [(RELEASE, {"intrst": 0}),
               (PAIR_EDGES[0], {"intrst": 1}), (PAIR_EDGES[0] + TCLK, {"intrst": 0}),
               (PAIR_EDGES[1], {"intrst": 1, "valid": 1, "code": 11469, "count": 43084}),
               (PAIR_EDGES[1] + TCLK, {"intrst": 0}),
               (PAIR_EDGES[2], {"intrst": 1, "valid": 0}), (PAIR_EDGES[2] + TCLK, {"intrst": 0})]
pair = mode_rows((0, 1, 1), pair_events, PAIR_EDGES[2] + 2 * TCLK)
open(HERE / "wrdata_pair.txt", "w").write(text(MODE_NAMES, pair))

# the pair without count15, which a pair's count can set
drop = MODE_NAMES.index("v(xadc.count15)")
open(HERE / "wrdata_pair_missing_count15.txt", "w").write(
    text([n for i, n in enumerate(MODE_NAMES) if i != drop],
         [[v for i, v in enumerate(r) if i != drop] for r in pair]))

# one conversion at M = 128: B 5364, code 5734
EDGE128 = RELEASE + 128 * TCLK
events128 = [(RELEASE, {"intrst": 0}),
             (EDGE128, {"intrst": 1, "valid": 1, "code": 5734, "count": 5364}),
             (EDGE128 + TCLK, {"intrst": 0})]
open(HERE / "wrdata_osr128.txt", "w").write(
    text(MODE_NAMES, mode_rows((0, 0, 0), events128, EDGE128 + 2 * TCLK)))
