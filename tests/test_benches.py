# ==============================================================================
# test_benches.py  Figures of the conversion benches from known records
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import conversion_post  # noqa: E402
import transfer  # noqa: E402
from conversions import Conversion, WaveformError  # noqa: E402


def record(code, count=0):
    return Conversion(time=0.0, code=code, count=count)


# ------------------------------------------------------------------------------
# Supply and ripple
# ------------------------------------------------------------------------------
def test_supply_shift_in_both_orders():
    assert conversion_post.figures("supply", [record(11469), record(11472)])["shift_lsb"] == 3
    assert conversion_post.figures("supply", [record(11472), record(11469)])["shift_lsb"] == 3


def test_exact_values_follow_their_conversions():
    # B = 21542 is 11468.55 and B = 21541 is 11467.92
    values = conversion_post.figures("supply", [record(11469, 21542), record(11468, 21541)])
    assert values["exact_low"] == pytest.approx(11468.549, abs=1e-3)
    assert values["exact_high"] == pytest.approx(11467.922, abs=1e-3)


def test_ripple_error_uses_the_clean_conversion():
    clean_first = conversion_post.figures("ripple", [record(11469), record(11500)])
    assert clean_first["shift_lsb"] == 31
    assert clean_first["error_lsb"] == pytest.approx(0.2, abs=1e-9)
    rippled_first = conversion_post.figures("ripple", [record(11500), record(11469)])
    assert rippled_first["error_lsb"] == pytest.approx(31.2, abs=1e-9)


def test_ripple_error_below_the_line():
    values = conversion_post.figures("ripple", [record(11437), record(11437)])
    assert values["error_lsb"] == pytest.approx(31.8, abs=1e-9)
    assert values["shift_lsb"] == 0


@pytest.mark.parametrize("count", [0, 1, 3])
def test_wrong_number_of_conversions_fails(count):
    with pytest.raises(ValueError):
        conversion_post.figures("supply", [record(11469)] * count)


def test_unknown_bench_fails():
    with pytest.raises(ValueError):
        conversion_post.figures("supplies", [record(1), record(2)])


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["conversion_post.py", "supply"])
    with pytest.raises(OSError):
        conversion_post.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "conversions.txt").write_text("time v(intrst)\n0 0\n1e-9 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["conversion_post.py", "ripple"])
    with pytest.raises(WaveformError):
        conversion_post.main()


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------
def test_code_errors_keep_sign_and_order():
    # line codes of +0.75, -0.6 and +0.05 V are 14336, 3276.8 and 8601.6
    records = [record(14339), record(3272), record(8602)]
    errors = transfer.code_errors(transfer.INPUTS, records)
    assert errors == pytest.approx([3.0, -4.8, 0.4])


def test_code_errors_need_every_conversion():
    with pytest.raises(ValueError):
        transfer.code_errors(transfer.INPUTS, [record(14336), record(3277)])


def test_input_steps_in_the_last_cycle_of_each_conversion():
    points = transfer.input_pwl(transfer.INPUTS, +1).split()
    times = [float(value) for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]
    assert levels == pytest.approx([1.275, 1.275, 0.6, 0.6, 0.925])
    # cycle 321 starts at 10 ns + 321 x 151.5 ns, and the step is 80 ns later
    assert times[1] == pytest.approx(48.7215e-6, abs=1e-12)
    assert times[3] == pytest.approx(48.7215e-6 + 256 * 151.5e-9, abs=1e-12)
    negative = [float(value) for value in transfer.input_pwl(transfer.INPUTS, -1).split()[1::2]]
    assert negative == pytest.approx([0.525, 0.525, 1.2, 1.2, 0.875])


def test_analog_power_from_source_currents():
    # ngspice gives the current into the positive pin, so a delivering source reads negative
    log = "supply_a = -1.0e-4\nrefp_a = -1.0e-5\nrefn_a = 1.0e-5\nother text\n"
    power = transfer.analog_power(1.8, transfer.read_figures(log))
    assert power == pytest.approx(180e-6 + 14e-6 - 4e-6)


def test_analog_power_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(ValueError):
        transfer.analog_power(1.8, transfer.read_figures("supply_a = -1e-4\nrefp_a = -1e-5\n"))
    with pytest.raises(ValueError):
        transfer.analog_power(1.8, transfer.read_figures(
            "supply_a = oops\nrefp_a = -1e-5\nrefn_a = 1e-5\n"))


def test_counted_conversions_start_after_ten_microseconds():
    # the reset hold covers the startup row's 10 us and no more than a cycle beyond
    start, end = transfer.window()
    assert 10e-6 <= start < 10e-6 + 151.5e-9
    assert end - start == pytest.approx(3 * 256 * 151.5e-9, abs=1e-12)


def test_spice_init_comes_from_signoff(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset xtrtol=7\n")
    assert transfer.spice_init({"SPICE_USERINIT_DIR": str(tmp_path)}) == tmp_path / ".spiceinit"


def test_spice_init_missing_fails(tmp_path):
    with pytest.raises(RuntimeError, match="SPICE_USERINIT_DIR"):
        transfer.spice_init({})
    with pytest.raises(RuntimeError, match="no .spiceinit"):
        transfer.spice_init({"SPICE_USERINIT_DIR": str(tmp_path)})
