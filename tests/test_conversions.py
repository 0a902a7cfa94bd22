# ==============================================================================
# test_conversions.py  Conversion records read from wrdata files
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import conversions  # noqa: E402
from conversions import Conversion, WaveformError  # noqa: E402

CASES = ROOT / "tests" / "cases"
TCLK  = 151.5e-9

# ------------------------------------------------------------------------------
# Known file
# ------------------------------------------------------------------------------
# wrdata_two_conversions.txt holds, with the xadc. prefix and 1 ns ramps:
#   intrst at 1.8 V, every other logic column at 1 V
#   a power-up intrst pulse from 1 ns to 10 us while valid is low
#   results at 48.8 us (11469, 21542) and one frame later (3277, 8486)
#   a third intrst edge 40 ns before the end of the file
#   code12 never set, carrying only a few uV of noise
TWO = CASES / "wrdata_two_conversions.txt"


def test_known_records():
    records = conversions.read_conversions(TWO)
    assert [(record.code, record.count) for record in records] == [
        (11469, 21542), (3277, 8486)]


def test_records_are_taken_at_rising_edge():
    records = conversions.read_conversions(TWO)
    assert records[0].time == pytest.approx(48.8e-6, abs=1e-9)
    assert records[1].time == pytest.approx(48.8e-6 + 256 * TCLK, abs=1e-9)


def test_exact_value():
    records = conversions.read_conversions(TWO)
    assert records[0].exact == pytest.approx(11468.55, abs=0.01)
    assert records[1].exact == pytest.approx(3276.55, abs=0.01)


def test_reading_before_the_edge_sees_the_previous_result():
    # valid is still low before the first result, so that edge drops out
    names, data = conversions.read_wrdata(TWO)
    early = conversions.conversions_from(names, data, half_cycle=-75e-9)
    assert [record.code for record in early] == [11469, 3277]
    assert early[0].time == pytest.approx(48.8e-6 + 256 * TCLK, abs=1e-9)


def test_names_match_by_last_component():
    assert conversions.signal_name("v(xadc.intrst)") == "intrst"
    assert conversions.signal_name("V(XADC.XDEC:Code7)") == "code7"
    assert conversions.signal_name("count14") == "count14"
    assert conversions.signal_name("v(xadc.code1)") != conversions.signal_name("v(code11)")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_file():
    with pytest.raises(FileNotFoundError):
        conversions.read_conversions(CASES / "no_such_file.txt")


def test_missing_column():
    with pytest.raises(WaveformError, match="count3"):
        conversions.read_conversions(CASES / "wrdata_missing_count3.txt")


def test_unparsable_value():
    with pytest.raises(WaveformError, match=":10:"):
        conversions.read_conversions(CASES / "wrdata_garbled.txt")


def test_short_line(tmp_path):
    lines = TWO.read_text().splitlines()
    lines[12] = " ".join(lines[12].split()[:-3])
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=":13:"):
        conversions.read_conversions(path)


def test_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(TWO.read_text().splitlines()[0] + "\n")
    with pytest.raises(WaveformError):
        conversions.read_conversions(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WaveformError):
        conversions.read_conversions(path)


def test_no_whole_conversion():
    with pytest.raises(WaveformError, match="no whole conversion"):
        conversions.read_conversions(CASES / "wrdata_held_in_reset.txt")


def test_duplicate_column(tmp_path):
    lines = TWO.read_text().splitlines()
    lines[0] = lines[0].replace("v(xadc.valid)", "v(xadc.intrst)")
    path = tmp_path / "duplicate.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="intrst"):
        conversions.read_conversions(path)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_worst_keeps_sign_in_both_orders():
    assert conversions.worst([1.5, -3.0]) == -3.0
    assert conversions.worst([-3.0, 1.5]) == -3.0
    assert conversions.worst([3.0, -1.5]) == 3.0
    assert conversions.worst([-1.5, 3.0]) == 3.0


def test_worst_of_nothing():
    with pytest.raises(ValueError):
        conversions.worst([])


def test_code_shift_in_both_orders():
    low = Conversion(time=0.0, code=11466, count=21537)
    high = Conversion(time=1e-6, code=11469, count=21542)
    assert conversions.code_shift(low, high) == 3
    assert conversions.code_shift(high, low) == -3
