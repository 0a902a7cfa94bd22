# ==============================================================================
# test_ripple_sweep.py  Table of the ripple edge sweep
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ripple_sweep  # noqa: E402
from conversions import WaveformError  # noqa: E402
from ripple_sweep import Step, SweepError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# wrdata_two_conversions.txt holds B = 21542 and then B = 8486 (see
# test_conversions.py), so every run made of it shifts by -13056, exactly
# -8192 LSB, and its codes by 3277 - 11469
TWO = CASES / "wrdata_two_conversions.txt"


def step(edge_ns, clean, rippled, corner="tt"):
    return Step(corner, edge_ns, clean, rippled, 0, 0)


def sweep_folder(top, corner="tt", steps=range(12), case=TWO):
    for k in steps:
        folder = top / "spec" / "ripple" / f"{corner}_ripple_edge_{k * 12.625:g}n"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("shift_lsb = 0\n")
        if case:
            shutil.copy(case, folder / "conversions.txt")
    return top


# ------------------------------------------------------------------------------
# Edge times
# ------------------------------------------------------------------------------
def test_twelve_edges_through_the_cycle():
    values = ripple_sweep.at_values().split(",")
    assert len(values) == 12
    assert values[0] == "0n" and values[1] == "12.625n" and values[11] == "138.875n"
    assert ripple_sweep.edges_ns()[6] == pytest.approx(151.5 / 2)


def test_folder_names():
    assert ripple_sweep.parse_folder("tt_ripple_edge_12.625n") == ("tt", pytest.approx(12.625))
    assert ripple_sweep.parse_folder("ss_hot_ripple_edge_1.2625e-08") == (
        "ss_hot", pytest.approx(12.625))
    with pytest.raises(SweepError):
        ripple_sweep.parse_folder("tt_vin_0.4")


def test_step_index():
    assert ripple_sweep.step_index(138.875) == 11
    assert ripple_sweep.step_index(0.0) == 0
    with pytest.raises(SweepError):
        ripple_sweep.step_index(60.0)
    with pytest.raises(SweepError):
        ripple_sweep.step_index(151.5)


# ------------------------------------------------------------------------------
# Shifts and the worst edge
# ------------------------------------------------------------------------------
def test_shift_sign_and_scale():
    up = step(0.0, 21542, 21545)
    assert up.shift == 3
    assert up.shift_lsb == pytest.approx(3 * 160 / 255)
    assert step(0.0, 21545, 21542).shift_lsb == pytest.approx(-3 * 160 / 255)


def test_worst_in_both_orders():
    small, large = step(12.625, 100, 102), step(50.5, 100, 97)
    assert ripple_sweep.worst([small, large]) is large
    assert ripple_sweep.worst([large, small]) is large
    assert ripple_sweep.worst([step(0.0, 100, 104), large]).edge_ns == 0.0


def test_worst_tie_keeps_the_earliest_edge():
    late, early = step(101.0, 100, 98), step(25.25, 100, 102)
    assert ripple_sweep.worst([late, early]) is early
    assert ripple_sweep.worst([early, late]) is early


def test_worst_of_nothing():
    with pytest.raises(SweepError):
        ripple_sweep.worst([])


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def test_whole_sweep_read(tmp_path):
    steps = ripple_sweep.read_sweep(sweep_folder(tmp_path))
    assert [s.edge_ns for s in steps] == pytest.approx(ripple_sweep.edges_ns())
    assert {(s.clean, s.rippled, s.shift) for s in steps} == {(21542, 8486, -13056)}
    assert steps[0].shift_lsb == pytest.approx(-8192.0)
    assert steps[0].code_shift == 3277 - 11469


def test_table_names_the_worst_edge(tmp_path):
    text = ripple_sweep.table(ripple_sweep.read_sweep(sweep_folder(tmp_path)), "commit x")
    assert "commit x" in text
    assert "| 11 | 138.875 | 21542 | 8486 | -13056 | -8192.000 | -8192 |" in text
    assert "Worst edge at tt: 0.000 ns, shift -13056 (-8192.000 LSB)." in text


def test_missing_step_fails(tmp_path):
    with pytest.raises(SweepError, match=r"\[4\]"):
        ripple_sweep.read_sweep(sweep_folder(tmp_path, steps=[k for k in range(12) if k != 4]))


def test_corner_with_part_of_the_steps_fails(tmp_path):
    sweep_folder(tmp_path)
    sweep_folder(tmp_path, corner="ss_hot", steps=range(6))
    with pytest.raises(SweepError, match="ss_hot"):
        ripple_sweep.read_sweep(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(SweepError):
        ripple_sweep.read_sweep(tmp_path)


def test_missing_conversions_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        ripple_sweep.read_sweep(sweep_folder(tmp_path, case=None))


def test_garbled_conversions_fail(tmp_path):
    with pytest.raises(WaveformError):
        ripple_sweep.read_sweep(sweep_folder(tmp_path, case=CASES / "wrdata_garbled.txt"))


def test_one_conversion_fails(tmp_path):
    # the two-conversion case cut before the second result has one whole conversion
    lines = TWO.read_text().splitlines()
    times = [float(line.split()[0]) for line in lines[1:]]
    keep = [lines[0]] + [line for line, t in zip(lines[1:], times) if t < 70e-6]
    short = tmp_path / "one.txt"
    short.write_text("\n".join(keep) + "\n")
    with pytest.raises(SweepError, match="1 whole conversions"):
        ripple_sweep.read_sweep(sweep_folder(tmp_path / "runs", case=short))


def test_netlist_names_the_extracted_cells(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "gibis_int1.spice").write_text("* x\n")
    (tmp_path / "netlists" / "gibis_bias.schematic.spice").write_text("* x\n")
    assert ripple_sweep.netlist(tmp_path) == "gibis_int1 extracted, the other cells schematic"
    (tmp_path / "netlists" / "gibis_int1.spice").rename(tmp_path / "netlists" / "gibis_int1.schematic.spice")
    assert ripple_sweep.netlist(tmp_path) == "schematic"


def test_netlist_missing_fails(tmp_path):
    with pytest.raises(ripple_sweep.SweepError):
        ripple_sweep.netlist(tmp_path)
