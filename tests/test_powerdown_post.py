# ==============================================================================
# test_powerdown_post.py  Wake-up figures of the powerdown deck
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import powerdown_post  # noqa: E402
from conversions import WaveformError  # noqa: E402

TCLK  = 151.5e-9
TPD   = 5e-6
NAMES = ["time", "err1", "err2", "v(xadc.xloop.phi2)", "v(pd)"]


def waveform(first, second, stop=17e-6):
    """Time, both errors as functions of time after pd falls, phi2 high for
    the second half of every cycle from 10 ns on, pd falling at 5 us."""
    time = np.arange(0, stop, 1e-9)
    after = np.clip(time - TPD, 0, None)
    phi2 = np.where(((time - 10e-9) % TCLK) >= TCLK / 2, 1.8, 0.0)
    phi2[time < 10e-9] = 0.0
    pd = np.where(time < TPD, 1.8, 0.0)
    return np.column_stack([time, first(after), second(after), phi2, pd])


def decay(start, tau):
    return lambda after: start * np.exp(-after / tau)


def write(path, data, names=NAMES):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def sample_after(crossing):
    """First sample time, 2 ns before a fall of phi2, after crossing."""
    fall = 10e-9 + math.ceil((crossing + 2e-9 - 10e-9) / TCLK) * TCLK
    return fall - 2e-9


def run(data):
    time = data[:, 0]
    values = {"err1": data[:, 1], "err2": data[:, 2], "phi2": data[:, 3], "pd": data[:, 4]}
    return powerdown_post.figures(time, values)


def test_decay_crosses_each_window_where_expected():
    # 10 mV falling with 2 us: 5 mV at 2 ln 2 us, 2 mV at 2 ln 5 us after pd
    found = run(waveform(decay(10e-3, 2e-6), decay(1e-3, 1e-6)))
    five = TPD + 2e-6 * math.log(2)
    two = TPD + 2e-6 * math.log(5)
    assert found["wake_5mv_us"] == pytest.approx(1e6 * (sample_after(five) - TPD), abs=1e-3)
    assert found["wake_us"] == pytest.approx(1e6 * (sample_after(two) - TPD), abs=1e-3)
    assert found["cm1_end_mv"] == pytest.approx(10 * math.exp(-12e-6 / 2e-6), rel=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_worse_common_mode_sets_the_figure_in_both_orders(order):
    slow, fast = decay(-10e-3, 2e-6), decay(8e-3, 0.5e-6)
    pair = (slow, fast) if order == 0 else (fast, slow)
    found = run(waveform(*pair))
    expected = sample_after(TPD + 2e-6 * math.log(5))
    assert found["wake_us"] == pytest.approx(1e6 * (expected - TPD), abs=1e-3)
    assert found[f"cm{order + 1}_end_mv"] < 0


def test_last_unbroken_run_counts_after_an_excursion():
    def kicked(after):
        values = 1e-3 * np.ones_like(after)
        values[(after > 7.0e-6) & (after < 7.5e-6)] = 3e-3
        return values
    found = run(waveform(kicked, decay(0, 1e-6)))
    assert found["wake_us"] == pytest.approx(1e6 * (sample_after(TPD + 7.5e-6) - TPD), abs=1e-3)
    assert found["wake_us"] > 7.5


def test_end_outside_two_millivolts_gives_no_row_figure():
    found = run(waveform(lambda after: 3e-3 + 0 * after, decay(0, 1e-6)))
    assert "wake_us" not in found
    assert found["wake_5mv_us"] == pytest.approx(1e6 * (sample_after(TPD) - TPD), abs=1e-3)


def test_end_outside_five_millivolts_gives_no_figure():
    found = run(waveform(lambda after: 6e-3 + 0 * after, decay(0, 1e-6)))
    assert "wake_us" not in found and "wake_5mv_us" not in found


def test_five_millivolt_figure_from_its_own_window():
    found = run(waveform(lambda after: 3e-3 * (after < 4e-6) + 1e-3, decay(0, 1e-6)))
    assert found["wake_5mv_us"] == pytest.approx(1e6 * (sample_after(TPD) - TPD), abs=1e-3)
    assert found["wake_us"] == pytest.approx(1e6 * (sample_after(TPD + 4e-6) - TPD), abs=1e-3)


def test_pd_that_never_falls_fails():
    data = waveform(decay(10e-3, 2e-6), decay(0, 1e-6))
    data[:, 4] = 1.8
    with pytest.raises(WaveformError):
        run(data)


def test_missing_column_fails(tmp_path):
    data = waveform(decay(10e-3, 2e-6), decay(0, 1e-6))
    path = write(tmp_path / "commons.txt", data[:, :4], NAMES[:4])
    with pytest.raises(WaveformError):
        powerdown_post.columns(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "commons.txt"
    path.write_text(" ".join(NAMES) + "\n0 1 2 three 4\n")
    with pytest.raises(WaveformError):
        powerdown_post.columns(path)


def test_command_line_notes_a_missed_window(tmp_path):
    script = str(ROOT / "scripts" / "powerdown_post.py")
    write(tmp_path / "commons.txt", waveform(lambda after: 3e-3 + 0 * after, decay(0, 1e-6)))
    run_note = subprocess.run([sys.executable, script], capture_output=True, text=True,
                              env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run_note.returncode == 0
    assert "note: a common mode ends more than 2 mV" in run_note.stdout
    assert "wake_us = " not in run_note.stdout and "wake_5mv_us = " in run_note.stdout


def test_command_line_prints_figures_and_fails_on_a_missing_file(tmp_path):
    script = str(ROOT / "scripts" / "powerdown_post.py")
    write(tmp_path / "commons.txt", waveform(decay(10e-3, 2e-6), decay(1e-3, 1e-6)))
    run_ok = subprocess.run([sys.executable, script], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run_ok.returncode == 0
    assert "wake_us = " in run_ok.stdout and "wake_5mv_us = " in run_ok.stdout
    run_missing = subprocess.run([sys.executable, script], capture_output=True, text=True,
                                 env={"SIGNOFF_DIR": str(tmp_path / "none"), "PATH": "/usr/bin:/bin"})
    assert run_missing.returncode != 0
