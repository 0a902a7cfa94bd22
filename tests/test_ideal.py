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


# ------------------------------------------------------------------------------
# Oversampling ratios and offset-cancelling pairs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cycles, full, largest", [(128, 8128, 8191), (256, 32640, 16383),
                                                   (512, 130816, 32767),
                                                   (1024, 523776, 65535)])
def test_all_ones_at_every_ratio(cycles, full, largest):
    assert ideal.full_count(cycles) == full
    assert ideal.double_sum([1] * cycles, cycles) == full
    assert ideal.double_sum([0] * (cycles - 1) + [1], cycles) == 0
    assert ideal.code(full, cycles) == largest
    assert ideal.code(0, cycles) == 0


def test_code_width_follows_the_ratio():
    # M = 128 gives 13 bits, M = 1024 gives 16
    assert ideal.code_limits(128) == (1024, 8191, 4096)
    assert ideal.code_limits(1024) == (8192, 65535, 32768)
    with pytest.raises(ValueError):
        ideal.code_limits(300)
    with pytest.raises(ValueError):
        ideal.double_sum([1] * 300, 300)


def test_default_ratio_is_unchanged():
    counts = np.arange(32768)
    assert np.array_equal(ideal.code(counts, 256),
                          np.clip((counts * 160 + 127) // 255 - 2048, 0, 16383))


@pytest.mark.parametrize("cycles, count, code", [(128, 4000, 4015), (512, 40000, 8428),
                                                 (1024, 400000, 54369)])
def test_code_at_other_ratios(cycles, count, code):
    # round(160 B / (M - 1)) - 8 M
    assert ideal.code(count, cycles) == code
    assert ideal.exact_value(count, cycles) == pytest.approx(code, abs=0.5)


def test_conversion_at_plus_0v4_at_every_ratio():
    for cycles in ideal.RATIOS:
        result = ideal.convert(0.4, cycles=cycles)
        assert abs(result.code - ideal.line_code(0.4, cycles=cycles)) <= 1
        assert len(result.bits) == cycles


def test_pair_count_and_scale():
    assert ideal.pair_count(100, 40) == 32700
    assert ideal.pair_count(40, 100) == 32580
    assert ideal.code(32700, pair=True) == 8211
    assert ideal.code(32580, pair=True) == 8173
    assert ideal.code(32640, pair=True) == 8192
    assert ideal.code(2 * 523776, 1024, pair=True) == 65535
    assert ideal.exact_value(32640, pair=True) == pytest.approx(8192.0)


def test_pair_cancels_an_input_offset():
    # 3 mV is about 25 LSB at M = 256, and it cancels to the exact mid code
    plain = ideal.convert(0.003)
    pair = ideal.convert_pair(0.0, offset=0.003)
    assert plain.code - 8192 >= 20
    assert pair.count == 32640
    assert pair.code == 8192
    assert pair.first.bits == plain.bits

    for cycles in ideal.RATIOS:
        pair = ideal.convert_pair(0.4, cycles=cycles, offset=0.003)
        assert abs(pair.code - ideal.line_code(0.4, cycles=cycles)) <= 1


def test_pair_sign():
    assert ideal.convert_pair(0.5).code > 8192 > ideal.convert_pair(-0.5).code


# ------------------------------------------------------------------------------
# Shift-and-add division of the RTL
# ------------------------------------------------------------------------------
def shift_add_code(count, osr, pair):
    """The scaler's arithmetic: floor(S (1 + 2^n + 2^2n) / 2^(3n - 4)) - 8 M
    with S = 5 s B + M/32, limited to the code range."""
    shift = osr + 7
    cycles = 1 << shift
    total = (5 if pair else 10) * count + (4 << osr)
    quotient = (total + (total << shift) + (total << 2 * shift)) >> (3 * shift - 4)
    return np.clip(quotient - 8 * cycles, 0, 64 * cycles - 1)


@pytest.mark.parametrize("osr", range(4))
@pytest.mark.parametrize("pair", [False, True])
def test_shift_and_add_is_exact_for_every_count(osr, pair):
    cycles = ideal.RATIOS[osr]
    top = ideal.full_count(cycles) * (2 if pair else 1)
    counts = np.arange(top + 1, dtype=np.int64)
    assert np.array_equal(shift_add_code(counts, osr, pair),
                          ideal.code(counts, cycles, pair))


def test_shift_and_add_check_catches_a_wrong_shift():
    counts = np.arange(ideal.full_count(512) + 1, dtype=np.int64)
    assert not np.array_equal(shift_add_code(counts, 1, False), ideal.code(counts, 512))


def test_line_code():
    assert ideal.line_code(0.4) == pytest.approx(11468.8)
    assert ideal.line_code(-1.0) == pytest.approx(0.0)
    assert ideal.line_code(1.0) == pytest.approx(16384.0)
    assert ideal.line_code(0.4, cycles=1024) == pytest.approx(45875.2)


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
