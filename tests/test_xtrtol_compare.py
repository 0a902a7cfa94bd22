# ==============================================================================
# test_xtrtol_compare.py  Conversions with and without set xtrtol=7
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import xtrtol_compare  # noqa: E402
from conversions import WaveformError  # noqa: E402
from xtrtol_compare import CompareError  # noqa: E402

CASES = ROOT / "tests" / "cases"
# B = 21542 then 8486, and the same file with 21543 then 8485
# (tests/cases/make_cases.py)
TWO   = CASES / "wrdata_two_conversions.txt"
MOVED = CASES / "wrdata_two_conversions_moved.txt"

CONFIG = """include = "signoff/gibis.limits.toml"

[spice]
# a comment that names set xtrtol=7
init = ["set num_threads=1", "set xtrtol=7"]

[[bench]]
name = "supply"
"""


def run(top, bench, corner, case=TWO, cpu=None, log="run.log"):
    folder = top / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    text = "shift_lsb = 0\n"
    if cpu is not None:
        text += f"ngspice CPU time {cpu:.2f} s\n"
    (folder / log).write_text(text)
    if case:
        shutil.copy(case, folder / "conversions.txt")
    return folder


# ------------------------------------------------------------------------------
# Configuration without the setting
# ------------------------------------------------------------------------------
def test_setting_taken_out_of_the_init_line():
    text = xtrtol_compare.without_setting(CONFIG)
    assert 'init = ["set num_threads=1"]\n' in text
    assert '"set xtrtol=7"' not in text
    assert "# a comment that names set xtrtol=7\n" in text
    assert text.startswith("patience = 4\n")
    assert text.endswith('[[bench]]\nname = "supply"\n')


def test_config_without_the_setting_fails():
    with pytest.raises(CompareError):
        xtrtol_compare.without_setting(CONFIG.replace(', "set xtrtol=7"', ""))


def test_config_with_two_init_lines_fails():
    with pytest.raises(CompareError):
        xtrtol_compare.without_setting(CONFIG + 'init = ["set xtrtol=7"]\n')


def test_setting_replaced_in_the_init_line():
    text = xtrtol_compare.without_setting(CONFIG, '"set xtrtol=7"', '"set xtrtol=3"')
    assert 'init = ["set num_threads=1", "set xtrtol=3"]\n' in text
    with pytest.raises(CompareError):
        xtrtol_compare.without_setting(CONFIG, '"set conversion_step=10n"', '"set conversion_step=2n"')


def test_project_configuration_holds_the_conversion_step_once():
    text = (ROOT / "signoff" / "gibis.toml").read_text()
    init = xtrtol_compare.INIT_LINE.search(text).group("items")
    steps = [item.strip() for item in init.split(",") if "conversion_step" in item]
    assert len(steps) == 1
    other = xtrtol_compare.without_setting(text, steps[0], '"set conversion_step=5n"')
    assert '"set conversion_step=5n"' in other and steps[0] not in other


def test_project_configuration_holds_the_setting_once():
    text = xtrtol_compare.without_setting((ROOT / "signoff" / "gibis.toml").read_text())
    assert "set xtrtol" not in text.split("init =")[1].splitlines()[0]


# ------------------------------------------------------------------------------
# Pairs and differences
# ------------------------------------------------------------------------------
def test_difference_is_with_less_without(tmp_path):
    run(tmp_path / "without", "supply", "tt", TWO, cpu=5000)
    run(tmp_path / "with", "supply", "tt", MOVED, cpu=2000)
    found = xtrtol_compare.pairs(xtrtol_compare.read_runs(tmp_path / "without"),
                                 xtrtol_compare.run_folders(tmp_path / "with"))
    assert xtrtol_compare.differences(found) == [1, -1]
    text = xtrtol_compare.table(found, "test")
    assert "| supply | tt | 1 | 21542 | 21543 | +1 | 5000 s | 2000 s |" in text
    assert "| supply | tt | 2 | 8486 | 8485 | -1 |  |  |" in text
    assert "within one count." in text and "NOT" not in text


def test_largest_in_both_orders():
    assert xtrtol_compare.largest([1, -3, 2]) == -3
    assert xtrtol_compare.largest([2, -3, 1]) == -3
    assert xtrtol_compare.largest([3, -3]) == 3
    assert xtrtol_compare.largest([-3, 3]) == -3
    with pytest.raises(CompareError):
        xtrtol_compare.largest([])


def test_more_than_one_count_is_named(tmp_path):
    run(tmp_path / "without", "ripple", "ss_cold", TWO)
    run(tmp_path / "with", "ripple", "ss_cold", TWO)
    found = xtrtol_compare.pairs(xtrtol_compare.read_runs(tmp_path / "without"),
                                 xtrtol_compare.run_folders(tmp_path / "with"))
    run_, partner = found[0]
    far = xtrtol_compare.Run("ripple", "ss_cold", (21545, 8486), None)
    assert "Largest difference +3 B: NOT within one count." in xtrtol_compare.table(
        [(run_, far)], "test")


def test_samples_only_with_the_setting_are_left_out(tmp_path):
    run(tmp_path / "without", "supply", "tt")
    run(tmp_path / "with", "supply", "tt")
    run(tmp_path / "with", "supply", "tt_sample_1", MOVED)
    found = xtrtol_compare.pairs(xtrtol_compare.read_runs(tmp_path / "without"),
                                 xtrtol_compare.run_folders(tmp_path / "with"))
    assert [(a.corner, b.corner) for a, b in found] == [("tt", "tt")]


def test_other_benches_of_a_whole_run_are_left_unread(tmp_path):
    run(tmp_path / "without", "supply", "tt")
    run(tmp_path / "with", "supply", "tt")
    run(tmp_path / "with", "comparator", "tt", case=None)
    found = xtrtol_compare.pairs(xtrtol_compare.read_runs(tmp_path / "without"),
                                 xtrtol_compare.run_folders(tmp_path / "with"))
    assert [(a.bench, b.bench) for a, b in found] == [("supply", "supply")]


def test_partner_without_conversions_fails(tmp_path):
    run(tmp_path / "without", "supply", "tt")
    run(tmp_path / "with", "supply", "tt", case=None)
    with pytest.raises(OSError):
        xtrtol_compare.pairs(xtrtol_compare.read_runs(tmp_path / "without"),
                             xtrtol_compare.run_folders(tmp_path / "with"))


def test_command_bench_folder_is_read(tmp_path):
    run(tmp_path / "without", "transfer", "ss_cold", MOVED, cpu=9000, log="command.log")
    runs = xtrtol_compare.read_runs(tmp_path / "without")
    assert runs[("transfer", "ss_cold")].counts == (21543, 8485)
    assert runs[("transfer", "ss_cold")].cpu_s == pytest.approx(9000)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_partner_fails(tmp_path):
    run(tmp_path / "without", "supply", "ss_cold")
    run(tmp_path / "with", "supply", "tt")
    with pytest.raises(CompareError):
        xtrtol_compare.pairs(xtrtol_compare.read_runs(tmp_path / "without"),
                             xtrtol_compare.run_folders(tmp_path / "with"))


def test_missing_conversions_fail(tmp_path):
    run(tmp_path / "without", "supply", "tt", case=None)
    with pytest.raises(OSError):
        xtrtol_compare.read_runs(tmp_path / "without")


def test_garbled_conversions_fail(tmp_path):
    run(tmp_path / "without", "supply", "tt", CASES / "wrdata_garbled.txt")
    with pytest.raises(WaveformError):
        xtrtol_compare.read_runs(tmp_path / "without")


def test_no_runs_fail(tmp_path):
    (tmp_path / "without").mkdir()
    with pytest.raises(CompareError):
        xtrtol_compare.read_runs(tmp_path / "without")
    with pytest.raises(CompareError):
        xtrtol_compare.read_runs(tmp_path / "absent")


def test_unequal_conversion_counts_fail(tmp_path):
    # the two-conversion case cut before the second result has one whole conversion
    lines = TWO.read_text().splitlines()
    times = [float(line.split()[0]) for line in lines[1:]]
    short = tmp_path / "one.txt"
    short.write_text("\n".join([lines[0]] + [line for line, t in zip(lines[1:], times)
                                             if t < 70e-6]) + "\n")
    run(tmp_path / "without", "supply", "tt")
    run(tmp_path / "with", "supply", "tt", short)
    with pytest.raises(CompareError, match="2 conversions without the setting, 1 with it"):
        xtrtol_compare.pairs(xtrtol_compare.read_runs(tmp_path / "without"),
                             xtrtol_compare.run_folders(tmp_path / "with"))


def test_command_line_fails_on_missing_folder(tmp_path):
    with pytest.raises(SystemExit) as stop:
        xtrtol_compare.main(["x", "table", str(tmp_path / "a"), str(tmp_path / "b")])
    assert "no such folder" in str(stop.value.code)
