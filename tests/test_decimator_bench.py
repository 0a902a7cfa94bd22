# ==============================================================================
# test_decimator_bench.py  Vectors, reference and readers of the decimator bench
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import decimator_bench as bench  # noqa: E402
import ideal  # noqa: E402

HIGH, LOW, PULSE = bench.RESET_HIGH, bench.RESET_LOW, bench.RESET_PULSE

# row layout of the vector file
RESET, DECISION = 0, 1
AFTER = slice(2, 6)
BEFORE = slice(6, 10)
RESULT = 10


def cycles_of(*parts):
    """Schedule from (reset, bits) pieces. LOW holds rst_n low for the whole
    piece, and PULSE marks its first cycle only."""
    cycles = []
    for reset, bits in parts:
        cycles += [(reset if reset == LOW or index == 0 else HIGH, bit)
                   for index, bit in enumerate(bits)]
    return cycles


def results(rows):
    return [tuple(row[AFTER]) for row in rows if row[RESULT]]


# ------------------------------------------------------------------------------
# Streams and the model
# ------------------------------------------------------------------------------
def test_all_ones_gives_full_scale_without_wrap():
    rows = bench.vectors(cycles_of((LOW, [0]), (HIGH, [1] * 256), (LOW, [0])))
    assert results(rows) == [(1, 1, 32640, ideal.code(32640))]
    assert ideal.code(32640) == 16383


def test_all_zeros_and_alternating():
    alternating = [1 - n % 2 for n in range(256)]
    rows = bench.vectors(cycles_of((LOW, [1]), (HIGH, [0] * 256), (HIGH, alternating),
                                   (LOW, [1])))
    assert [result[2:] for result in results(rows)] == [(0, 0), (16384, 8232)]


def test_last_decision_is_not_counted():
    rows = bench.vectors(cycles_of((LOW, [0]), (HIGH, [0] * 255 + [1]), (LOW, [0])))
    assert results(rows)[0][2] == 0


def test_model_stream_matches_ideal():
    conversion = ideal.convert(0.4)
    rows = bench.vectors(cycles_of((LOW, [0]), (HIGH, list(conversion.bits)), (LOW, [0])))
    assert results(rows) == [(1, 1, 21542, 11469)]


@pytest.mark.parametrize("target", [0, 1, 3264, 3266, 16320, 29373, 29374, 32639, 32640])
def test_stream_for_count(target):
    bits = bench.stream_for_count(target, last_bit=1)
    assert len(bits) == 256
    assert int(ideal.double_sum(bits)) == target


def test_stream_for_count_out_of_range():
    with pytest.raises(ValueError):
        bench.stream_for_count(32641)


# ------------------------------------------------------------------------------
# Reference timing
# ------------------------------------------------------------------------------
def test_intrst_in_cycle_zero_and_valid_after_first_conversion():
    rows = bench.vectors(cycles_of((LOW, [0, 0]), (HIGH, [1] * 256), (HIGH, [0, 0])))
    intrst = [row[BEFORE][0] for row in rows]
    valid = [row[BEFORE][1] for row in rows]

    # two reset cycles, decisions 0..255, then decisions 0 and 1 of the next
    assert intrst == [1, 1, 1] + [0] * 255 + [1, 0]
    assert valid == [0] * 258 + [1, 1]
    assert [row[RESULT] for row in rows].index(1) == 258


def test_reset_mid_conversion_drops_the_cut_conversion():
    cut = [1] * 100
    whole = [1] * 128 + [0] * 128
    rows = bench.vectors(cycles_of((LOW, [0]), (HIGH, cut), (LOW, [1, 1, 1]),
                                   (HIGH, whole), (HIGH, [0])))
    count = int(ideal.double_sum(whole))
    assert results(rows) == [(1, 1, count, ideal.code(count))]
    release = 1 + len(cut) + 3
    assert all(row[BEFORE][1] == 0 for row in rows[:release + 256])


def test_reset_pulse_clears_without_an_edge():
    rows = bench.vectors(cycles_of((LOW, [0]), (HIGH, [1] * 256), (HIGH, [1] * 37),
                                   (PULSE, [0] * 256), (HIGH, [0])))
    pulse = 1 + 256 + 37
    assert rows[pulse][AFTER] == (0, 1, 32640, 16383)
    assert rows[pulse][BEFORE] == (1, 0, 0, 0)
    assert results(rows) == [(1, 1, 32640, 16383), (1, 1, 0, 0)]


def test_schedule_plan():
    rows = bench.vectors(bench.schedule())
    counts = [result[2] for result in results(rows)]

    assert bench.planned_conversions(rows) == len(counts) >= 64
    assert 32640 in counts and 0 in counts
    assert {LOW, PULSE} <= {row[RESET] for row in rows}
    assert bench.vectors(bench.schedule()) == rows


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------
GOOD = """mismatch line 7 after the edge: intrst 0 (1) valid 0 (0) count 0 (0) code 0 (0)
cycles = 300
conversions = 72
failures = 3
decimator_tb.sv:120: $finish called at 2884560 (10ps)
"""


def test_selfcheck_figures_known_output():
    assert bench.selfcheck_figures(GOOD, 300, 72) == {"cycles": 300, "conversions": 72,
                                                       "failures": 3}


def test_conversions_short_of_plan_fails():
    with pytest.raises(bench.BenchError, match="72 conversions compared of 73"):
        bench.selfcheck_figures(GOOD, 300, 73)


def test_cycles_short_of_plan_fails():
    with pytest.raises(bench.BenchError, match="cycles"):
        bench.selfcheck_figures(GOOD, 301, 72)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("failures = 3", "failures = three"),
    GOOD.replace("failures = 3", "failures = -3"),
    GOOD.replace("conversions = 72\n", ""),
    GOOD + "failures = 0\n",
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(bench.BenchError):
        bench.selfcheck_figures(text, 300, 72)


def test_reset_figures():
    samples = 4 * (bench.RESET_HOLD + bench.RESET_RUN)
    text = f"unknown clocked cycle 3\nsamples = {samples}\nunknowns = 5\n"
    assert bench.reset_figures(text)["unknowns"] == 5
    with pytest.raises(bench.BenchError):
        bench.reset_figures(text.replace(f"= {samples}", f"= {samples - 4}"))
    with pytest.raises(bench.BenchError):
        bench.reset_figures(f"samples = {samples}\n")


@pytest.mark.parametrize("order", [(72, 70), (70, 72)])
def test_combine_takes_fewest_conversions(order):
    selfchecks = [{"failures": 2, "conversions": order[0]},
                  {"failures": 5, "conversions": order[1]}]
    assert bench.combine(selfchecks) == (7, 70)


def test_combine_without_runs_fails():
    with pytest.raises(bench.BenchError):
        bench.combine([])


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="iverilog not found"):
        bench.icarus("decimator_tb", bench.RTL, tmp_path, "probe", [])


# ------------------------------------------------------------------------------
# Testbench under Icarus
# ------------------------------------------------------------------------------
def selfcheck(tmp_path, rows):
    path = tmp_path / bench.VECTORS
    bench.write_vectors(path, rows)
    return bench.icarus("decimator_tb", bench.RTL + [bench.SELFCHECK], tmp_path,
                        "selfcheck", [f"+vectors={path}"])


def short_rows():
    ones = [1] * 256
    return bench.vectors(cycles_of((LOW, [0]), (HIGH, ones), (HIGH, ones[:50]),
                                   (LOW, [1, 1]), (HIGH, [0] * 256), (LOW, [0])))


def test_testbench_passes_the_rtl(tmp_path):
    rows = short_rows()
    figures = bench.selfcheck_figures(selfcheck(tmp_path, rows), len(rows), 2)
    assert figures["failures"] == 0


def test_testbench_counts_one_wrong_expectation(tmp_path):
    rows = short_rows()
    line = next(index for index, row in enumerate(rows) if row[RESULT])
    rows[line] = rows[line][:4] + (32639,) + rows[line][5:]
    text = selfcheck(tmp_path, rows)
    assert bench.selfcheck_figures(text, len(rows), 2)["failures"] == 1
    assert "count 32640 (32639)" in text


def test_testbench_stops_on_a_garbled_vector(tmp_path):
    path = tmp_path / bench.VECTORS
    bench.write_vectors(path, short_rows())
    path.write_text(path.read_text().replace("\n0 1 ", "\n0 one ", 1))
    with pytest.raises(bench.BenchError, match="exited"):
        bench.icarus("decimator_tb", bench.RTL + [bench.SELFCHECK], tmp_path,
                     "selfcheck", [f"+vectors={path}"])


def test_reset_test_passes_the_rtl(tmp_path):
    text = bench.icarus("decimator_reset_tb", bench.RTL + [bench.RESET_TEST], tmp_path,
                        "reset", ["+hold=2", "+run=300", "+seed=1"])
    assert bench.reset_figures(text, hold=2, run=300)["unknowns"] == 0
