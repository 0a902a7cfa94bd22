# ==============================================================================
# test_cosim.py  Decimator in ngspice d_cosim against the ideal loop
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import conversions  # noqa: E402
import ideal  # noqa: E402

DECK    = ROOT / "tests" / "cosim" / "cosim_smoke.cir"
LIBRARY = ROOT / "build" / "gibis_decimator.so"

TCLK      = 151.5e-9
TFIRST    = 100e-9
HIGH      = 1.8
EDGE_TIME = 1e-9
# d_cosim delay of 1 ns plus half of the 1 ns probe bridge ramp
LATENCY   = 1.5e-9
TOLERANCE = 3e-9

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
# Conversions in order. The fifth is cut by rst_n after 100 decisions, and its
# ones must not reach the conversion that follows the second reset.
STREAMS = [
    ("ones",  [1] * 256),
    ("zeros", [0] * 256),
    ("+0.4",  list(ideal.convert(0.4).bits)),
    ("-0.6",  list(ideal.convert(-0.6).bits)),
]
CUT_DECISIONS = 100
RESET_EDGES   = 3
FINAL_STREAM  = ("+0.4", list(ideal.convert(0.4).bits))


def edge_time(edge):
    return TFIRST + edge * TCLK


class Schedule:
    """Bit for every dclk edge, the rst_n windows and the expected results."""

    def __init__(self):
        self.bits = []
        self.expected = []
        self.resets = []

        self.hold_reset(4, start=0.0)
        for name, stream in STREAMS:
            self.convert(name, stream)
        self.bits += [1] * CUT_DECISIONS
        self.hold_reset(RESET_EDGES, start=edge_time(len(self.bits) - 1) + TCLK / 4)
        self.convert(*FINAL_STREAM)
        self.bits += [0] * 2

    def hold_reset(self, edges, start):
        self.bits += [1] * edges
        self.resets.append((start, edge_time(len(self.bits) - 1) + TCLK / 4))

    def convert(self, name, stream):
        self.bits += stream
        count = int(ideal.double_sum(stream))
        self.expected.append((name, len(self.bits) - 1, count, ideal.code(count)))

    @property
    def stop(self):
        return edge_time(len(self.bits)) + TCLK / 2

    def stimulus(self):
        """The stimulus.inc that the deck includes."""
        rst = [(0.0, 0.0)]
        for start, release in self.resets:
            if start > 0.0:
                rst += [(start, HIGH), (start + EDGE_TIME, 0.0)]
            rst += [(release, 0.0), (release + EDGE_TIME, HIGH)]

        # bit moves half a cycle before the edge that samples it
        level = HIGH * self.bits[0]
        points = [(0.0, level)]
        for edge, value in enumerate(self.bits[1:], start=1):
            if HIGH * value != level:
                change = edge_time(edge) - TCLK / 2
                points += [(change, level), (change + EDGE_TIME, HIGH * value)]
                level = HIGH * value

        def pwl(pairs):
            return "\n".join(f"+ {t:.6e} {v:g}" for t, v in pairs)

        return (f".param tclk = {TCLK:.6e}\n"
                f".param tfirst = {TFIRST:.6e}\n"
                f".csparam tstop = {self.stop:.6e}\n"
                f"Vrst rst_n 0 PWL(\n{pwl(rst)}\n+ )\n"
                f"Vbit bit 0 PWL(\n{pwl(points)}\n+ )\n")


SCHEDULE = Schedule()


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def run(tmp_path_factory):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing, build it with make"

    folder = tmp_path_factory.mktemp("cosim")
    (folder / "stimulus.inc").write_text(SCHEDULE.stimulus())
    (folder / DECK.name).write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    assert result.returncode == 0, log[-2000:]
    assert "Cannot open" not in log, log[-2000:]
    assert "failed to load" not in log, log[-2000:]
    return folder / "cosim.txt"


def high_intervals(time, values):
    """(rise, fall) times of the high pulses of a logic column."""
    threshold = values.max() / 2
    high = values > threshold
    change = np.nonzero(high[1:] != high[:-1])[0] + 1
    crossings = []
    for index in change:
        before, after = values[index - 1], values[index]
        fraction = (threshold - before) / (after - before)
        crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    if high[0]:
        crossings.insert(0, time[0])
    if high[-1]:
        crossings.append(np.inf)
    return list(zip(crossings[0::2], crossings[1::2]))


def column(path, name):
    names, data = conversions.read_wrdata(path)
    index = conversions.logic_columns(names)[name]
    return data[:, 0], data[:, index]


def assert_intervals(measured, expected):
    assert len(measured) == len(expected), (measured, expected)
    for (rise, fall), (want_rise, want_fall) in zip(measured, expected):
        assert rise == pytest.approx(want_rise, abs=TOLERANCE)
        if np.isinf(want_fall):
            assert np.isinf(fall)
        else:
            assert fall == pytest.approx(want_fall, abs=TOLERANCE)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def test_schedule_known_answers():
    names = [name for name, _, _, _ in SCHEDULE.expected]
    counts = {name: count for name, _, count, _ in SCHEDULE.expected}
    assert names == ["ones", "zeros", "+0.4", "-0.6", "+0.4"]
    assert counts["ones"] == 32640
    assert counts["zeros"] == 0
    assert counts["+0.4"] == 21542


def test_codes_and_counts(run):
    records = conversions.read_conversions(run)
    measured = [(record.code, record.count) for record in records]
    expected = [(code, count) for _, _, count, code in SCHEDULE.expected]
    assert measured == expected


def test_results_appear_at_decision_255(run):
    records = conversions.read_conversions(run)
    for record, (_, edge, _, _) in zip(records, SCHEDULE.expected):
        assert record.time == pytest.approx(edge_time(edge) + LATENCY, abs=TOLERANCE)


def test_code_at_plus_0v4(run):
    records = conversions.read_conversions(run)
    assert records[2].code == 11469
    assert records[2].exact == pytest.approx(11468.55, abs=0.01)


def test_intrst_one_cycle_per_conversion(run):
    time, values = column(run, "intrst")
    first_reset, second_reset = SCHEDULE.resets

    expected = [(0.0, edge_time(4) + LATENCY)]
    for _, edge, _, _ in SCHEDULE.expected:
        expected.append((edge_time(edge) + LATENCY, edge_time(edge + 1) + LATENCY))
    second = (second_reset[0] + EDGE_TIME / 2 + LATENCY,
              edge_time(len(STREAMS) * 256 + 4 + CUT_DECISIONS + RESET_EDGES) + LATENCY)
    expected.insert(len(STREAMS) + 1, second)

    measured = high_intervals(time, values)
    # the first pulse starts when d_cosim first evaluates, within a nanosecond or two
    assert measured[0][0] < 3e-9
    measured[0] = (0.0, measured[0][1])
    assert_intervals(measured, expected)


def test_valid_rises_after_first_whole_conversion(run):
    time, values = column(run, "valid")
    second_reset = SCHEDULE.resets[1]
    first_end = SCHEDULE.expected[0][1]
    final_end = SCHEDULE.expected[-1][1]
    expected = [(edge_time(first_end) + LATENCY, second_reset[0] + EDGE_TIME / 2 + LATENCY),
                (edge_time(final_end) + LATENCY, np.inf)]
    assert_intervals(high_intervals(time, values), expected)


def test_ideal_model_matches_records(run):
    records = conversions.read_conversions(run)
    for record in records:
        assert record.code == ideal.code(record.count)
        assert record.exact == pytest.approx(float(ideal.exact_value(record.count)))
