# ==============================================================================
# test_settle_measures.py  Figures of the ota1_settle deck on known waveforms
# ==============================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ota1_settle.sp"

# summing nodes at 0.9 V, each away from its final value by its residue where
# phi2 would fall (454.5 ns) and back at 0.9 V by 500 ns
SUM = "pwl(0 0.9 385.75n 0.9 390n {dip} 400n {held} 454.5n {held} 500n 0.9 950n 0.9)"

# differential output, 0 to 0.45 V in a straight line from the DAC edge
OUT_P = "pwl(0 0.9 385.75n 0.9 395.75n 1.125 950n 1.125)"
OUT_N = "pwl(0 0.9 385.75n 0.9 395.75n 0.675 950n 0.675)"

# a larger excursion before the DAC edge, which is not part of the figure
VBN = "pwl(0 0.54 100n 0.55 200n 0.54 385.75n 0.54 388n 0.544 420n 0.539 600n 0.54 950n 0.54)"


def control_section():
    text = BENCH.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run_deck(tmp_path, residue_p, residue_n, with_vbn=True):
    sources = [
        f"vsum_p sum_p 0 {SUM.format(dip=0.6, held=0.9 + residue_p)}",
        f"vsum_n sum_n 0 {SUM.format(dip=1.2, held=0.9 + residue_n)}",
        f"vout_p out_p 0 {OUT_P}",
        f"vout_n out_n 0 {OUT_N}",
    ]
    if with_vbn:
        sources.append(f"vvbn vbn 0 {VBN}")
    deck = "\n".join(["* ota1_settle figures on known waveforms", *sources,
                      control_section(), ".end", ""])
    path = tmp_path / "settle.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figures(output):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


@pytest.mark.parametrize("residue_p, residue_n, side",
                         [(0.3e-3, -0.1e-3, 0.3), (-0.1e-3, 0.3e-3, 0.3)])
def test_residues_per_side_and_differential(tmp_path, residue_p, residue_n, side):
    values = figures(run_deck(tmp_path, residue_p, residue_n))
    assert values["residue_mv"] == pytest.approx(side, abs=1e-3)
    # p less n is 0.4 mV away from its final value in both orders
    assert values["residue_diff_mv"] == pytest.approx(0.4, abs=1e-3)


def test_differential_residue_cancels_a_common_move(tmp_path):
    values = figures(run_deck(tmp_path, 0.3e-3, 0.3e-3))
    assert values["residue_mv"] == pytest.approx(0.3, abs=1e-3)
    assert values["residue_diff_mv"] == pytest.approx(0.0, abs=1e-4)


def test_slewing_time_and_vbn_excursion(tmp_path):
    values = figures(run_deck(tmp_path, 0.3e-3, -0.1e-3))
    # 90 % of the output step is 9 ns after the edge
    assert values["slew_ns"] == pytest.approx(9.0, abs=0.3)
    # +4 mV at 388 ns from its level at the edge; the 10 mV before it is ignored
    assert values["vbn_kick_mv"] == pytest.approx(4.0, abs=0.05)


def test_missing_vbn_fails(tmp_path):
    output = run_deck(tmp_path, 0.3e-3, -0.1e-3, with_vbn=False)
    assert re.search(r"error", output, re.I)
    assert "vbn_kick_mv" not in figures(output)
