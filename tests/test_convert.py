# ==============================================================================
# test_convert.py  Progress and length of a conversion run
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import convert  # noqa: E402


def test_cycles_of_every_mode():
    assert convert.total_cycles(1, 0) == 66 + 256 + 4
    assert convert.total_cycles(0, 0) == 66 + 128 + 4
    assert convert.total_cycles(3, 1) == 66 + 2048 + 4


@pytest.mark.parametrize("osr, chop", [(4, 0), (-1, 0), (1, 2)])
def test_no_such_mode(osr, chop):
    with pytest.raises(ValueError):
        convert.total_cycles(osr, chop)


def test_last_reported_cycle():
    text = ("Doing analysis\ngibis_cosim: dclk cycle 16\nnoise\n"
            "gibis_cosim: dclk cycle 32\ngibis_cosim: dclk cycle 3x\n")
    assert convert.last_cycle(text) == 32
    assert convert.last_cycle("no report yet\n") is None


def test_progress_takes_the_furthest_run(tmp_path):
    for name, cycle in (("tt_a", 48), ("tt_b", 112)):
        folder = tmp_path / "spec" / "convert" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"gibis_cosim: dclk cycle {cycle}\n")
    assert convert.progress(tmp_path) == 112
    assert convert.progress(tmp_path / "none") is None
