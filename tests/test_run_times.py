# ==============================================================================
# test_run_times.py  CPU time of ngspice runs and its sum over a folder
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cpu_summary  # noqa: E402
import ngspice_cpu  # noqa: E402
from cpu_summary import SummaryError  # noqa: E402


# ------------------------------------------------------------------------------
# CPU time of the calling ngspice
# ------------------------------------------------------------------------------
def write_stat(proc, pid, name, parent, user, system):
    # fields 3 to 13, then utime (14) and stime (15), then the rest
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 10
    (proc / str(pid)).mkdir()
    (proc / str(pid) / "stat").write_text(f"{pid} ({name}) {' '.join(fields)}\n")


@pytest.fixture
def proc(tmp_path):
    write_stat(tmp_path, 40, "signoff", 1, 900, 100)
    write_stat(tmp_path, 50, "ngspice", 40, 28000, 531)
    write_stat(tmp_path, 60, "sh", 50, 1, 1)
    write_stat(tmp_path, 70, "python3 (x) y", 60, 2, 2)
    return tmp_path


def test_user_and_system_time_of_the_nearest_ngspice(proc):
    assert ngspice_cpu.ngspice_seconds(70, proc, ticks=100) == pytest.approx(285.31)
    assert ngspice_cpu.ngspice_seconds(50, proc, ticks=100) == pytest.approx(285.31)


def test_clock_ticks_scale_the_time(proc):
    assert ngspice_cpu.ngspice_seconds(60, proc, ticks=1000) == pytest.approx(28.531)


def test_no_ngspice_among_the_callers(proc):
    with pytest.raises(LookupError):
        ngspice_cpu.ngspice_seconds(40, proc, ticks=100)


def test_missing_process_fails(proc):
    with pytest.raises(OSError):
        ngspice_cpu.ngspice_seconds(99, proc, ticks=100)


# ------------------------------------------------------------------------------
# Sum over run folders
# ------------------------------------------------------------------------------
def run_folder(top, bench, corner, logs):
    folder = top / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / name).write_text(text)
    return folder


@pytest.fixture
def runs(tmp_path):
    # ngspice leaves its progress line open, so the label can follow other text
    run_folder(tmp_path, "supply", "tt", {
        "run.log": "Reference value :  9.2e-05\nngspice CPU time 300.50 s\ncode low: 11469\n"})
    run_folder(tmp_path, "supply", "ss_cold", {
        "run.log": "Reference value :  9.3e-05ngspice CPU time 420.00 s\n"})
    run_folder(tmp_path, "transfer", "tt", {
        "command.log": "error_lsb = 1.000\n",
        "transfer.log": "ngspice CPU time 800.25 s\n"})
    run_folder(tmp_path, "op", "tt", {"run.log": "margin_mv = 95.9\n"})
    return tmp_path


def test_sums_by_bench(runs):
    by_bench, untimed, count = cpu_summary.summary(runs)
    assert by_bench == pytest.approx({"supply": 720.5, "transfer": 800.25})
    assert [folder.parent.name for folder in untimed] == ["op"]
    assert count == 4


def test_report_states_total_and_untimed(runs):
    text = cpu_summary.report(*cpu_summary.summary(runs))
    assert "ngspice CPU time: 1521 s (0.42 h) in 3 of 4 runs" in text
    assert "runs that print no CPU time: 1" in text
    lines = text.splitlines()
    assert lines[1].startswith("transfer") and lines[2].startswith("supply")


def test_several_ngspice_runs_in_one_folder(tmp_path):
    folder = run_folder(tmp_path, "model", "tt", {
        "run.log": "ngspice CPU time 1.5 s\nngspice CPU time 2.0 s\n"})
    assert cpu_summary.run_seconds(folder) == [1.5, 2.0]


def test_garbled_time_fails(tmp_path):
    run_folder(tmp_path, "ripple", "tt", {"run.log": "ngspice CPU time 12,5 s\n"})
    with pytest.raises(SummaryError, match="run.log:1"):
        cpu_summary.summary(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SummaryError):
        cpu_summary.summary(tmp_path / "absent")


def test_no_run_folders_fails(tmp_path):
    with pytest.raises(SummaryError, match="no run folders"):
        cpu_summary.summary(tmp_path)


def test_no_timed_run_fails(tmp_path):
    run_folder(tmp_path, "op", "tt", {"run.log": "margin_mv = 95.9\n"})
    with pytest.raises(SummaryError, match="no run printed"):
        cpu_summary.summary(tmp_path)
