# ==============================================================================
# test_crossings.py  Worst crossing and results table of make crossings
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402
from conversions import Conversion  # noqa: E402

CASES   = Path(__file__).resolve().parent / "cases" / "crossings"
BENCHES = ["op", "ota1_settle"]


def runs(names, folder=CASES):
    return crossings.read_all(folder, BENCHES, names)


# ------------------------------------------------------------------------------
# Worst crossing
# ------------------------------------------------------------------------------
def test_least_headroom_is_worst_in_both_orders():
    # cross_b has 60 mV at vicm 0.8, cross_a 80 mV at its op_margin
    assert crossings.worst(runs(["cross_a", "cross_b"])) == "cross_b"
    assert crossings.worst(runs(["cross_b", "cross_a"])) == "cross_b"


def test_a_missed_row_outweighs_headroom():
    for order in (["cross_a", "cross_b", "cross_c"], ["cross_c", "cross_b", "cross_a"]):
        assert crossings.worst(runs(order)) == "cross_c"


def test_headroom_is_the_least_value_of_both_rows():
    assert crossings.headroom(runs(["cross_a"])["cross_a"]) == pytest.approx(80.0)
    assert crossings.headroom(runs(["cross_b"])["cross_b"]) == pytest.approx(60.0)


def test_judged_headroom_without_a_value_counts_as_none(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    values = tmp_path / "cross_c" / "op" / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines()
            if not line.startswith("op_margin_input_cm")]
    values.write_text("\n".join(kept) + "\n")
    output = tmp_path / "cross_c" / "op.txt"
    output.write_text(output.read_text().replace(
        "row op_margin_input_cm, met on the schematic: 90 mV at cross_c vicm=0.8",
        "row op_margin_input_cm, not measured: 2 of 2 runs gave no value"))
    assert crossings.headroom(runs(["cross_c"], tmp_path)["cross_c"]) == float("-inf")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def test_table_lines_carry_figures_netlists_and_verdicts():
    lines = crossings.table(runs(["cross_a", "cross_c"]), None).splitlines()
    assert lines[0] == "| Crossing | Bench | Figures | Netlist | Verdict |"
    op_a = next(line for line in lines if line.startswith("| cross_a | op |"))
    assert "op_margin_input_cm 82 to 85.5 mV" in op_a
    assert "schematic, gibis_int1 extracted" in op_a
    assert op_a.endswith("| met |")
    settle_c = next(line for line in lines if line.startswith("| cross_c | ota1_settle |"))
    assert "ota1_settle_residue 0.25 mV" in settle_c
    assert "| schematic |" in settle_c
    assert settle_c.endswith("| ota1_settle_residue missed on the schematic |")


def test_conversion_line_against_the_line_code():
    # B = 21542 is 11468.55, and the line is 11468.8 at +0.4 V
    line = crossings.conversion_line([Conversion(time=0.0, code=11469, count=21542)],
                                     "cross_b", ("gibis_int1",))
    assert "code 11469" in line and "exact 11468.55" in line
    assert "+0.2 LSB from the line" in line
    below = crossings.conversion_line([Conversion(time=0.0, code=11466, count=21538)],
                                      "cross_b", ())
    assert "-2.8 LSB from the line" in below and "| schematic |" in below


@pytest.mark.parametrize("count", [0, 2])
def test_conversion_line_needs_exactly_one_conversion(count):
    records = [Conversion(time=0.0, code=11469, count=21542)] * count
    with pytest.raises(crossings.CrossingError):
        crossings.conversion_line(records, "cross_b", ())


# ------------------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------------------
def test_missing_crossing_fails():
    with pytest.raises(OSError):
        runs(["cross_a", "cross_d"])


def test_garbled_value_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    values = tmp_path / "cross_a" / "op" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("80,mV", "eighty,mV"))
    with pytest.raises(crossings.CrossingError):
        runs(["cross_a"], tmp_path)


def test_output_without_verdicts_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    (tmp_path / "cross_b" / "ota1_settle.txt").write_text("ngspice: fatal error\n")
    with pytest.raises(crossings.CrossingError):
        runs(["cross_b"], tmp_path)


def test_met_row_without_a_value_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    (tmp_path / "cross_a" / "op" / "spec" / "values.csv").unlink()
    with pytest.raises(crossings.CrossingError):
        runs(["cross_a"], tmp_path)


def test_run_without_netlists_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    shutil.rmtree(tmp_path / "cross_a" / "ota1_settle" / "netlists")
    with pytest.raises(crossings.CrossingError):
        runs(["cross_a"], tmp_path)


def test_command_line_prints_the_worst(capsys):
    crossings.main(["worst", str(CASES), "op,ota1_settle", "cross_a", "cross_b"])
    assert capsys.readouterr().out.strip() == "cross_b"


def test_command_line_without_crossings_fails():
    with pytest.raises(SystemExit):
        crossings.main(["worst", str(CASES), "op"])
