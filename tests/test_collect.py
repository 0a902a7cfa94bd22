# ==============================================================================
# test_collect.py  Datasheet tables from recorded runs
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "plots"))
import collect  # noqa: E402
from conversions import Conversion  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# supply low/high, ripple clean/rippled at +0.4 V, a corner apiece
SUPPLY = {"tt": (11469, 11468), "ss_cold": (11470, 11469),
          "ss_hot": (11469, 11469), "ff_hot": (11467, 11469)}
RIPPLE = {"tt": (11469, 11468), "ss_cold": (11468, 11467),
          "ss_hot": (11469, 11469), "ff_hot": (11469, 11470)}
TRANSFER = ((0.75, 14335), (-0.6, 3277), (0.05, 8602))


def model_csv(offset):
    """A model table one code above the line at tt-like offset."""
    lines = ["# test table", "input_v,code,exact,error_lsb"]
    for step in range(-1000, 1001):
        value = step / 1000
        lines.append(f"{value:.5f},{round(8192 + 8192 * value) + offset},0,0")
    return "\n".join(lines) + "\n"


def build(tmp_path, drop=None, garble=None):
    spec = tmp_path / "spec"
    for index, corner in enumerate(collect.CORNERS):
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_transfer.csv").write_text(model_csv(index))
        log = "\n".join(f"{name} = {index + 1}.5" for name in collect.MODEL_FIGURES)
        (folder / "command.log").write_text("model built\n" + log + "\n")
        for bench, codes, labels in (("supply", SUPPLY, ("low", "high")),
                                     ("ripple", RIPPLE, ("clean", "rippled"))):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            text = "".join(f"code {label}: {code}\n" for label, code in zip(labels, codes[corner]))
            (folder / "post.log").write_text(text + "shift_lsb = 1.000\n")
    folder = spec / "transfer" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(
        f"input {value:+.3f} V: code {code} (exact 0.00), ideal 0.00, error +0.00 LSB\n"
        for value, code in TRANSFER))
    if drop:
        (spec / drop).unlink()
    if garble:
        (spec / garble).write_text("code low: eleven\n")
    return spec


@pytest.fixture
def overrange(tmp_path, monkeypatch):
    folder = tmp_path / "overrange"
    folder.mkdir()
    monkeypatch.setattr(collect, "read_conversions",
                        lambda path: [Conversion(time=48.7e-6, code=15974, count=28722)])
    return folder


def test_points_with_model(tmp_path, overrange):
    rows, _ = collect.points(build(tmp_path), overrange)
    assert len(rows) == 4 * 4 + 3 + 1
    by_key = {(row["bench"], row["corner"], row["condition"]): row for row in rows}

    low = by_key[("supply", "ss_cold", "vdd 1.71 V")]
    assert low["code"] == 11470
    assert low["error_lsb"] == pytest.approx(11470 - 11468.8)
    assert low["model_code"] == 11469 + 1
    assert low["model_minus_code"] == 0

    high = by_key[("supply", "ff_hot", "vdd 1.89 V")]
    assert high["model_code"] == 11469 + 3
    assert high["model_minus_code"] == 3

    rippled = by_key[("ripple", "ff_hot", "rippled")]
    assert rippled["model_minus_code"] == 11472 - 11470

    transfer = [row for row in rows if row["bench"] == "transfer"]
    assert [row["input_v"] for row in transfer] == [0.75, -0.6, 0.05]
    assert transfer[1]["error_lsb"] == pytest.approx(3277 - (8192 - 0.6 * 8192))
    assert transfer[1]["model_minus_code"] == round(8192 - 0.6 * 8192) - 3277

    over = by_key[("overrange", "tt", "make overrange")]
    assert over["error_lsb"] == pytest.approx(15974 - 15974.4)


@pytest.mark.parametrize("missing", ["supply/ss_hot/post.log", "ripple/tt/post.log",
                                     "transfer/tt/command.log",
                                     "model/ff_hot/model_transfer.csv"])
def test_missing_run_fails(tmp_path, overrange, missing):
    with pytest.raises((collect.CollectError, OSError)):
        collect.points(build(tmp_path, drop=missing), overrange)


def test_garbled_code_fails(tmp_path, overrange):
    with pytest.raises(collect.CollectError, match="code low"):
        collect.points(build(tmp_path, garble="supply/tt/post.log"), overrange)


def test_short_transfer_fails(tmp_path, overrange):
    spec = build(tmp_path)
    log = spec / "transfer" / "tt" / "command.log"
    log.write_text(log.read_text().splitlines()[0] + "\n")
    with pytest.raises(collect.CollectError, match="1 transfer"):
        collect.points(spec, overrange)


def test_input_off_the_model_grid_fails(tmp_path):
    table = {0.4: 11469}
    with pytest.raises(collect.CollectError, match="no input"):
        collect.model_code(table, 0.4005, "table")


def test_model_figures_in_corner_order(tmp_path):
    rows = collect.model_figures(build(tmp_path))
    assert [row["corner"] for row in rows] == list(collect.CORNERS)
    assert rows[0]["inl_lsb"] == 1.5 and rows[3]["noise_uv"] == 4.5


def test_model_figure_missing_fails(tmp_path):
    spec = build(tmp_path)
    log = spec / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("noise_uv = 2.5\n", ""))
    with pytest.raises(collect.CollectError, match="noise_uv"):
        collect.model_figures(spec)


def test_two_overrange_conversions_fail(tmp_path):
    spec = build(tmp_path)
    folder = tmp_path / "overrange"
    folder.mkdir()
    (folder / "conversions.txt").write_text((CASES / "wrdata_two_conversions.txt").read_text())
    with pytest.raises(collect.CollectError, match="2 conversions"):
        collect.points(spec, folder)
