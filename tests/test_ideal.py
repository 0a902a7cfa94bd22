# ==============================================================================
# test_ideal.py  Known answers of the ideal loop and decimator
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ideal  # noqa: E402


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------
def test_plus_0v4():
    # a decimator dividing by 256 lands 45 to 53 LSB lower
    result = ideal.convert(0.4)
    assert result.count == 21542
    assert result.code == 11469
    assert result.exact == pytest.approx(11468.55, abs=0.01)


def test_minus_0v4_mirrors_plus_0v4():
    result = ideal.convert(-0.4)
    assert result.code == 4915
    assert result.exact == pytest.approx(4915.45, abs=0.01)


def test_zero_input():
    result = ideal.convert(0.0)
    assert result.count == 16320
    assert abs(result.code - 8192) <= 1


def test_first_decision_is_sign_of_input():
    assert ideal.convert(0.4).bits[0] == 1
    assert ideal.convert(-0.4).bits[0] == 0
    assert ideal.convert(0.0).bits[0] == 1


def test_states_after_reset():
    # x2 integrates the x1 of the previous cycle
    result = ideal.convert(0.4)
    assert result.x1[:3] == pytest.approx([0.0, -0.17, 0.16])
    assert result.x2[:3] == pytest.approx([0.0, 0.0, -0.0425])


def test_scalar_and_array_loops_agree():
    inputs = np.array([-0.6, 0.05, 0.75])
    bits, _, _ = ideal.loop(inputs)
    for row, u in zip(bits, inputs):
        assert tuple(row) == ideal.convert(u).bits


# ------------------------------------------------------------------------------
# Decimator arithmetic
# ------------------------------------------------------------------------------
def test_double_sum_weights():
    ones = [1] * 256
    assert ideal.double_sum(ones) == 32640
    assert ideal.double_sum([0] * 256) == 0

    first = [1] + [0] * 255
    assert ideal.double_sum(first) == 255

    decision_254 = [0] * 254 + [1, 0]
    assert ideal.double_sum(decision_254) == 1

    decision_255 = [0] * 255 + [1]
    assert ideal.double_sum(decision_255) == 0


def test_double_sum_rejects_bad_streams():
    with pytest.raises(ValueError):
        ideal.double_sum([1] * 254)
    with pytest.raises(ValueError):
        ideal.double_sum([1] * 255 + [2])
    with pytest.raises(ValueError):
        ideal.double_sum([-1, 1] * 128)


def test_code_rounding_and_limits():
    assert ideal.code(16320) == 8192
    assert ideal.code(16322) == 8193
    assert ideal.exact_value(16322) == pytest.approx(8193.2549, abs=1e-4)
    assert ideal.code(21542) == 11469
    assert ideal.code(0) == 0
    assert ideal.code(3264) == 0
    assert ideal.code(32640) == 16383
    assert ideal.code(32767) == 16383
    with pytest.raises(ValueError):
        ideal.code(-1)


def test_code_matches_exact_value_everywhere():
    counts = np.arange(32768)
    exact = ideal.exact_value(counts)
    codes = ideal.code(counts)
    inside = (exact > 0.5) & (exact < 16382.5)
    assert np.all(np.abs(codes[inside] - exact[inside]) < 0.5)


def test_line_code():
    assert ideal.line_code(0.4) == pytest.approx(11468.8)
    assert ideal.line_code(-1.0) == pytest.approx(0.0)
    assert ideal.line_code(1.0) == pytest.approx(16384.0)


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def full_sweep():
    return ideal.sweep(-1.0, 1.0, 4001)


def test_peak_states(full_sweep):
    assert full_sweep.peak_x1 == pytest.approx(0.460, abs=0.005)
    assert full_sweep.peak_x2 == pytest.approx(0.394, abs=0.005)


def test_error_against_straight_line(full_sweep):
    assert full_sweep.error(0.8) == pytest.approx(1.088, abs=0.01)
    assert full_sweep.error(1.0) == pytest.approx(1.736, abs=0.01)
