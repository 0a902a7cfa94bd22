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


def test_supply_shift_in_counts_of_b_in_both_orders():
    # one count of B across the rounding boundary at +0.4 V moves the code
    up = conversion_post.figures("supply", [record(11469, 21542), record(11468, 21541)])
    down = conversion_post.figures("supply", [record(11468, 21541), record(11470, 21544)])
    assert (up["shift_counts"], up["shift_lsb"]) == (1, 1)
    assert (down["shift_counts"], down["shift_lsb"]) == (3, 2)


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------
def test_pair_error_from_the_line_of_its_ratio():
    pair = Conversion(time=0.0, code=11469, count=43084, cycles=256, pair=True)
    values = conversion_post.mode_figures([pair], 0.4)
    assert values["line"] == pytest.approx(11468.8, abs=1e-9)
    assert values["error_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert values["exact_error_lsb"] == pytest.approx(-0.25, abs=0.01)


def test_short_conversion_error_in_its_own_lsb():
    # the line of M = 128 runs through 4096 with 4096 LSB per volt
    short = Conversion(time=0.0, code=5730, count=5361, cycles=128)
    values = conversion_post.mode_figures([short], 0.4)
    assert values["line"] == pytest.approx(5734.4, abs=1e-9)
    assert values["error_lsb"] == pytest.approx(4.4, abs=1e-9)
    negative = conversion_post.mode_figures([short], -0.4)
    assert negative["error_lsb"] == pytest.approx(5730 - 2457.6, abs=1e-9)


@pytest.mark.parametrize("count", [0, 2])
def test_modes_need_one_record(count):
    with pytest.raises(ValueError):
        conversion_post.mode_figures([record(8192)] * count, 0.0)


def write_sources(path, inp, inn):
    rows = [f"{time:.8e} {p:.8e} {n:.8e}" for time, p, n in zip((0.0, 1e-6, 2e-6), inp, inn)]
    path.write_text("time v(inp_src) v(inn_src)\n" + "\n".join(rows) + "\n")


def test_input_voltage_from_the_sources(tmp_path):
    write_sources(tmp_path / "w.txt", [0.7] * 3, [1.1] * 3)
    assert conversion_post.input_voltage(tmp_path / "w.txt") == pytest.approx(-0.4)


def test_input_that_moves_fails(tmp_path):
    write_sources(tmp_path / "w.txt", [1.1, 1.1, 1.2], [0.7] * 3)
    with pytest.raises(WaveformError):
        conversion_post.input_voltage(tmp_path / "w.txt")


def test_input_without_its_sources_fails():
    with pytest.raises(WaveformError, match="inp_src"):
        conversion_post.input_voltage(Path(__file__).resolve().parent / "cases" / "wrdata_pair.txt")


def test_wakeup_compares_the_first_conversion_with_the_next():
    first = Conversion(time=98.8e-6, code=11470, count=21544)
    second = Conversion(time=137.6e-6, code=11469, count=21542)
    values = conversion_post.wakeup_figures([first, second], 50e-6)
    assert (values["shift_lsb"], values["shift_counts"]) == (1, 2)
    assert values["first_code_us"] == pytest.approx(48.8, abs=1e-6)
    swapped = conversion_post.wakeup_figures([second, first], 50e-6)
    assert (swapped["shift_lsb"], swapped["shift_counts"]) == (1, 2)


def test_wakeup_needs_two_conversions_after_pd():
    late = Conversion(time=98.8e-6, code=1, count=1)
    with pytest.raises(ValueError):
        conversion_post.wakeup_figures([late], 50e-6)
    with pytest.raises(ValueError):
        conversion_post.wakeup_figures([late, late], 120e-6)


def test_pd_falling_edge(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(pd)\n0 1.8\n49e-6 1.8\n51e-6 0\n60e-6 0\n")
    assert conversion_post.falling_edge(path, "pd") == pytest.approx(50e-6)
    path.write_text("time v(pd)\n0 0\n49e-6 0\n51e-6 1.8\n60e-6 1.8\n")
    with pytest.raises(WaveformError):
        conversion_post.falling_edge(path, "pd")
    with pytest.raises(WaveformError, match="pd"):
        conversion_post.falling_edge(path, "rst_n")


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
