# ==============================================================================
# test_model.py  Known answers of the converter model
# ==============================================================================
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import ideal  # noqa: E402
from model import blocks, loop, measures, netlist, noise  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Loop against the ideal loop
# ------------------------------------------------------------------------------
def test_ideal_parameters_reproduce_ideal_loop():
    inputs = np.linspace(-1.0, 1.0, 4001)
    bits, x1, x2 = loop.run(inputs, loop.ideal_parameters())
    bits_ideal, x1_ideal, x2_ideal = ideal.loop(inputs)
    assert np.array_equal(bits, bits_ideal)
    assert np.array_equal(x1, x1_ideal)
    assert np.array_equal(x2, x2_ideal)
    result = loop.sweep(inputs, loop.ideal_parameters())
    assert np.array_equal(result.counts, ideal.double_sum(bits_ideal))
    assert np.array_equal(result.codes, ideal.code(ideal.double_sum(bits_ideal)))


def test_ideal_parameters_convert_plus_0v4():
    assert loop.codes(np.array([0.4]), loop.ideal_parameters())[0] == 11469


def _leaky_codes(inputs, gain):
    """A loop written from the textbook finite-gain integrator, x' = p x + k w."""
    x1 = np.zeros(inputs.shape)
    x2 = np.zeros(inputs.shape)
    count = np.zeros(inputs.shape)
    weight = 255
    for n in range(256):
        v = np.where(0.8 * inputs + 8 * x1 + 16 * x2 >= 0, 1.0, -1.0)
        if n < 255:
            count += weight * (v > 0)
            weight -= 1
        # Cs1 = 5, Cf1 = 20 units: p = (1 + 1/A) / (1 + 1.25/A), k = 1 / (1 + 1.25/A)
        p1 = (1 + 1 / gain) / (1 + 1.25 / gain)
        p2 = (1 + 1 / gain) / (1 + 1.25 / gain)
        k = 1 / (1 + 1.25 / gain)
        x1, x2 = p1 * x1 + k * 0.25 * (0.8 * inputs - v), p2 * x2 + k * 0.25 * x1
    return np.clip(np.floor(count * 160 / 255 + 0.5) - 2048, 0, 16383)


def test_forty_db_moves_inl_as_textbook_loop():
    inputs = np.linspace(-0.8, 0.8, 3201)
    gain = 100.0
    expected = _leaky_codes(inputs, gain)
    expected_inl = np.max(np.abs(expected - np.polyval(np.polyfit(inputs, expected, 1), inputs)))
    ideal_codes = _leaky_codes(inputs, 1e30)
    ideal_inl = np.max(np.abs(ideal_codes - np.polyval(np.polyfit(inputs, ideal_codes, 1), inputs)))

    model = loop.codes(inputs, loop.with_gain(loop.ideal_parameters(), 40.0))
    model_inl, _ = measures.inl(inputs, model)
    assert np.mean(model != expected) < 0.01
    assert model_inl == pytest.approx(expected_inl, abs=0.05)
    assert abs(expected_inl - ideal_inl) > 0.1


def test_flat_gain_has_its_slope():
    params = loop.with_gain(loop.ideal_parameters(), 40.0)
    assert float(params.static1.gain_db(0.3)) == pytest.approx(40.0, abs=1e-9)
    assert float(params.static1(0.5)) == pytest.approx(-0.005)


def test_clipped_output_stays_in_sweep():
    params = replace(loop.ideal_parameters(),
                     static1=loop.Static(swing=np.array([-0.2, 0.2]), error=np.array([1e-4, -1e-4])))
    _, x1, _ = loop.run(np.array([0.7]), params)
    assert np.max(np.abs(x1)) <= 0.2 + 1e-12


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_linear_settling_error():
    settle = loop.Settling(tau=2e-9, slew=1e9, kick=0.0, window=20e-9)
    assert float(settle.error(0.1)) == pytest.approx(0.1 * np.exp(-10), rel=1e-9)


def test_slewing_error_and_kick():
    settle = loop.Settling(tau=2e-9, slew=0.05e9, kick=-1.0, window=70e-9)
    # travel 0.8 V: slews for 0.8 / 0.05 V/ns - 2 ns = 14 ns, then 56 ns linear
    expected = 0.05e9 * 2e-9 * np.exp(-56 / 2)
    assert float(settle.error(0.4)) == pytest.approx(expected, rel=1e-9)
    assert float(settle.error(-0.4)) == pytest.approx(-expected, rel=1e-9)


def test_unfinished_slewing():
    settle = loop.Settling(tau=2e-9, slew=0.01e9, kick=0.0, window=20e-9)
    assert float(settle.error(0.5)) == pytest.approx(0.5 - 0.2)


# ------------------------------------------------------------------------------
# Transfer measures
# ------------------------------------------------------------------------------
def test_inl_of_a_bowed_transfer():
    # b (1/3 - s^2) is left after the best line, largest at the ends: 2b/3
    inputs = np.linspace(-0.8, 0.8, 20001)
    bow = 9.0 * (1 - (inputs / 0.8) ** 2)
    value, (slope, _) = measures.inl(inputs, 8192 + 8192 * inputs + bow)
    assert value == pytest.approx(6.0, abs=0.01)
    assert slope == pytest.approx(8192, rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_inl_takes_the_largest_of_either_sign(sign):
    inputs = np.linspace(-1, 1, 5)
    # the residues after the best line are -2.0, 3.7, -0.6, -1.9 and 0.8
    codes = 100 * inputs + sign * np.array([0, 5, 0, -2, 0])
    value, _ = measures.inl(inputs, codes)
    assert value == pytest.approx(3.7)


def test_inl_rejects_garbled_codes():
    with pytest.raises(measures.MeasureError):
        measures.inl(np.array([0.0, 1.0]), np.array([1.0, np.nan]))
    with pytest.raises(measures.MeasureError):
        measures.inl(np.array([]), np.array([]))


def test_overload_edge():
    inputs = np.linspace(-1.2, 1.2, 2401)
    error = 100 * np.clip(np.abs(inputs) - 0.9, 0, None)
    exact = 10 * inputs + np.where(inputs > 0, error, -error)
    assert measures.overload_edge(inputs, exact, (10.0, 0.0), 4.0) == pytest.approx(0.94, abs=1.5e-3)


def test_overload_edge_must_be_found():
    inputs = np.linspace(-1, 1, 11)
    with pytest.raises(measures.MeasureError):
        measures.overload_edge(inputs, 10 * inputs, (10.0, 0.0), 4.0)


# ------------------------------------------------------------------------------
# Block measures
# ------------------------------------------------------------------------------
def test_closed_loop_tau_of_a_high_pass():
    frequency = np.geomspace(1e3, 1e10, 141)
    corner = 60e6
    response = 0.2 * (frequency / corner) / np.sqrt(1 + (frequency / corner) ** 2)
    tau = measures.closed_loop_tau(frequency, response)
    assert tau == pytest.approx(1 / (2 * np.pi * corner), rel=0.01)


def test_closed_loop_tau_needs_a_corner():
    frequency = np.geomspace(1e3, 1e10, 141)
    with pytest.raises(measures.MeasureError):
        measures.closed_loop_tau(frequency, np.full(141, 0.2))


def _step(slew, kick, step=0.45):
    time = np.arange(0, 1000e-9, 0.1e-9)
    edge = 400e-9
    start = kick * step
    travel = (step - start) / slew
    kicked = edge + 1e-9
    out = np.where(time < kicked, 0.0, start + slew * (time - kicked))
    out = np.where(time >= kicked + travel, step, out)
    return time, out, edge


@pytest.mark.parametrize("slew, kick", [(50e6, -1.0), (5e6, -0.5), (20e6, 0.0)])
def test_step_response(slew, kick):
    time, out, edge = _step(slew, kick)
    found_slew, found_kick, step = measures.step_response(time, out, edge, 999e-9)
    assert found_slew == pytest.approx(slew, rel=0.01)
    assert found_kick == pytest.approx(kick, abs=0.01)
    assert step == pytest.approx(0.45)


def test_step_response_of_a_falling_step():
    time, out, edge = _step(50e6, -1.0)
    found_slew, found_kick, step = measures.step_response(time, -out, edge, 999e-9)
    assert found_slew == pytest.approx(50e6, rel=0.01)
    assert found_kick == pytest.approx(-1.0, abs=0.01)
    assert step == pytest.approx(-0.45)


def test_step_response_fails_on_a_flat_output():
    time = np.arange(0, 1000e-9, 1e-9)
    with pytest.raises(measures.MeasureError):
        measures.step_response(time, np.zeros_like(time), 400e-9, 999e-9)
    with pytest.raises(measures.MeasureError):
        measures.step_response(time, np.zeros_like(time), 400e-9, 2e-6)


def test_trip_points_of_an_offset_with_hysteresis():
    levels = np.round(np.concatenate((np.arange(-10, 11), np.arange(9, -11, -1))) * 0.1, 10)
    trip_up, trip_down = 0.35, -0.15
    decisions, last = [], 0
    for index, level in enumerate(levels):
        rising = index <= 20
        last = int(level > trip_up) if rising else int(level > trip_down)
        decisions.append(last)
    rising, falling = measures.trip_points(levels, decisions)
    assert rising == pytest.approx(0.35)
    assert falling == pytest.approx(-0.15)


def test_trip_points_fail_without_a_trip():
    levels = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    with pytest.raises(measures.MeasureError):
        measures.trip_points(levels, [1, 1, 1, 1, 1])
    with pytest.raises(measures.MeasureError):
        measures.trip_points(levels, [0, 0, 0, 0, 0])
    with pytest.raises(measures.MeasureError):
        measures.trip_points(levels, [0, 2, 1, 0, 0])


def test_static_transfer_is_sorted_and_rejects_garbage():
    static = measures.static_transfer([0.2, -0.2, 0.0], [-2e-5, 2e-5, 0.0])
    assert np.array_equal(static.swing, [-0.2, 0.0, 0.2])
    assert float(static.gain_db(0.1)) == pytest.approx(80.0)
    with pytest.raises(measures.MeasureError):
        measures.static_transfer([0.0, 0.1, np.nan], [0.0, 0.0, 0.0])
    with pytest.raises(measures.MeasureError):
        measures.static_transfer([0.1, 0.1, 0.1], [0.0, 0.0, 0.0])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_ktc_of_one_picofarad():
    # sqrt(kT C) at 300.15 K, and 64 uV of kT/C on 1 pF
    charge = noise.ktc_charge(1e-12, 27.0)
    assert charge == pytest.approx(6.4373e-17, rel=1e-4)
    assert charge / 1e-12 == pytest.approx(64.37e-6, rel=1e-3)


def test_ktc_of_cs1_matches_its_hand_figure():
    # 4 kT x 0.5 pF / (0.4 pF)^2 per cycle, times 0.0722 after decimation, at 85 C
    params = replace(loop.ideal_parameters(), cin1=0.4e-12, cz1=0.1e-12, cf1=2e-12,
                     cs2=0.1e-12, cf2=0.4e-12)
    per_cycle = np.sqrt(4 * noise.BOLTZMANN * 358.15 * 0.5e-12) / 0.4e-12
    assert noise.ktc_first(params, 85.0) == pytest.approx(per_cycle * 0.072236, rel=1e-3)
    assert noise.ktc_first(params, 85.0) == pytest.approx(17.96e-6, rel=1e-3)


def test_decimation_weights():
    params = loop.ideal_parameters()
    first = noise.weights_first(params) * params.a1 * params.g
    assert np.sum(first) == pytest.approx(1.0)
    assert np.sum(first ** 2) == pytest.approx(0.0052185, rel=1e-4)
    second = noise.weights_second(params)
    assert second.size == 256
    assert second[0] == pytest.approx(1 / (32640 * 0.25 * 0.25 * 0.8))


def test_white_density_integrates_to_its_sampled_variance():
    # a flat density d up to the Nyquist frequency is white noise of d sqrt(fs/2)
    params = loop.ideal_parameters()
    weights = noise.weights_first(params)
    period = 151.5e-9
    frequency = np.geomspace(1.0, 1e10, 201)
    density = np.full(frequency.size, 10e-9)
    found = noise.coloured(frequency, density, weights, period, 1.0, 0.5 / period, points=200000)
    expected = noise.white(10e-9 * np.sqrt(0.5 / period), weights)
    assert found == pytest.approx(expected, rel=0.02)


def test_coloured_rejects_a_band_outside_the_sweep():
    weights = noise.weights_first(loop.ideal_parameters())
    with pytest.raises(ValueError):
        noise.coloured(np.array([10.0, 1e6]), np.array([1e-8, 1e-8]), weights, 151.5e-9, 1.0, 1e5)
    with pytest.raises(ValueError):
        noise.coloured(np.array([1.0, 1e6]), np.array([1e-8, np.nan]), weights, 151.5e-9, 1.0, 1e5)


def test_quiet_comparator_adds_no_noise():
    params = loop.ideal_parameters()
    assert noise.comparator(params, 0.0, np.linspace(-0.5, 0.5, 5), 2, 1) == 0.0


# ------------------------------------------------------------------------------
# Netlist and block results
# ------------------------------------------------------------------------------
def test_capacitors_of_a_cell():
    caps = netlist.capacitors((CASES / "model_caps.spice").read_text(), "cell_a")
    unit = lambda width, length: width * length * 2e-15  # noqa: E731
    assert caps.between("top_p", "in_p", unit) == pytest.approx(2 * 6.92 * 6.92 * 2e-15 + 1.5e-15)
    assert caps.between("sum_p", "out_p", unit) == pytest.approx(8e-15)
    assert caps.around("sum_p", unit, ("out_p",)) == pytest.approx(3e-15 + 2e-15)
    assert caps.sizes() == [(2.0, 2.0), (6.92, 6.92)]


def test_netlist_faults_fail():
    text = (CASES / "model_caps.spice").read_text()
    with pytest.raises(netlist.NetlistError):
        netlist.capacitors(text, "nocell")
    with pytest.raises(netlist.NetlistError):
        netlist.capacitors(text, "cell_b")
    with pytest.raises(netlist.NetlistError):
        netlist.value("3ff x")


def test_block_table_missing_or_garbled(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" x1 e1\n 0.1 oops\n")
    with pytest.raises(blocks.BlockError):
        blocks.table(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" x1 e1\n 0.1 0.2\n 0.3\n")
    with pytest.raises(blocks.BlockError):
        blocks.table(ragged)


def test_block_table_reads_columns(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text(" x1 e1\n -0.1 1e-5\n 0.1 -1e-5\n")
    columns = blocks.table(path)
    assert np.array_equal(columns["e1"], [1e-5, -1e-5])


def test_echoed_figure_missing_or_garbled():
    assert blocks.echoed("ota1_supply_ua = 59.5\n", "ota1_supply_ua") == 59.5
    with pytest.raises(blocks.BlockError):
        blocks.echoed("ota2_supply_ua = 9.9\n", "ota1_supply_ua")
    with pytest.raises(blocks.BlockError):
        blocks.echoed("ota1_supply_ua = nothing\n", "ota1_supply_ua")


def test_environment_must_be_complete(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.from_environment(tmp_path)


def test_staircase_rises_then_falls():
    levels = blocks.staircase()
    top = int(np.argmax(levels))
    assert np.all(np.diff(levels[blocks.STAIR_SETTLE:top + 1]) > 0)
    assert np.all(np.diff(levels[top:]) < 0)
    assert levels[top] == pytest.approx(-levels[blocks.STAIR_SETTLE])


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cycles", [128, 512, 1024])
def test_ideal_parameters_reproduce_ideal_loop_at_every_ratio(cycles):
    inputs = np.linspace(-0.8, 0.8, 33)
    expected = [loop.ideal.convert(u, cycles=cycles).code for u in inputs]
    assert list(loop.codes(inputs, loop.ideal_parameters(), cycles=cycles)) == expected


def test_ideal_pair_matches_ideal_pair():
    inputs = np.array([-0.6, 0.0, 0.4, 0.75])
    expected = [loop.ideal.convert_pair(u).code for u in inputs]
    assert list(loop.codes(inputs, loop.ideal_parameters(), pair=True)) == expected
    assert loop.ideal.convert_pair(0.4).code == 11469


def test_offset_moves_the_code_by_its_input_referred_share():
    # Cs1 and the zero unit (5 units) carry the offset, Cin (4 units) the
    # input, so 1 mV reads as 1.25 mV, 10.24 LSB
    params = loop.ideal_parameters()
    inputs = np.linspace(-0.8, 0.8, 161)
    clean = loop.sweep(inputs, params).exact
    moved = loop.sweep(inputs, loop.with_offset(params, 1e-3)).exact
    assert np.mean(moved - clean) == pytest.approx(10.24, abs=0.3)
    lower = loop.sweep(inputs, loop.with_offset(params, -2e-3)).exact
    assert np.mean(lower - clean) == pytest.approx(-20.48, abs=0.5)


def test_pair_cancels_the_offset_at_zero_and_nearly_elsewhere():
    params = loop.with_offset(loop.ideal_parameters(), 3e-3)
    zero = loop.sweep(np.array([0.0]), params, pair=True)
    assert zero.codes[0] == 8192
    inputs = np.linspace(-0.8, 0.8, 161)
    clean = loop.sweep(inputs, loop.ideal_parameters(), pair=True).exact
    moved = loop.sweep(inputs, params, pair=True).exact
    assert abs(np.mean(moved - clean)) < 0.1
    single = loop.sweep(inputs, params).exact - loop.sweep(inputs, loop.ideal_parameters()).exact
    assert np.mean(single) == pytest.approx(30.7, abs=1.0)


def test_decimation_weights_of_a_long_conversion():
    params = loop.ideal_parameters()
    first = noise.weights_first(params, 1024) * params.a1 * params.g
    assert first.size == 1024 and first[-1] == 0.0
    assert np.sum(first) == pytest.approx(1.0)
    # white noise falls as M^-3/2 for the first integrator's CoI2 weights
    short = noise.weights_first(params) * params.a1 * params.g
    assert np.sum(first ** 2) / np.sum(short ** 2) == pytest.approx(0.25, rel=0.01)


def test_pair_weights_halve_white_power_and_cancel_a_constant():
    params = loop.ideal_parameters()
    single = noise.weights_first(params)
    pair = noise.weights_first(params, pair=True)
    assert pair.size == 2 * single.size
    assert noise.white(1.0, pair) == pytest.approx(noise.white(1.0, single) / np.sqrt(2))
    assert np.sum(pair) == pytest.approx(0.0, abs=1e-18)
    assert np.sum(single) > 0


def test_pair_suppresses_slow_noise_more_than_white():
    # a 1/f density: the pair keeps far less than 1/sqrt(2) of it
    params = loop.ideal_parameters()
    period = 151.5e-9
    frequency = np.geomspace(1.0, 1e7, 71)
    density = 1e-6 / np.sqrt(frequency)
    single = noise.coloured(frequency, density, noise.weights_first(params), period, 1.0, 0.5 / period)
    pair = noise.coloured(frequency, density, noise.weights_first(params, pair=True), period,
                          1.0, 0.5 / period)
    assert pair < 0.6 * single


def test_quiet_comparator_adds_no_noise_to_a_pair_or_a_short_conversion():
    params = loop.ideal_parameters()
    inputs = np.linspace(-0.5, 0.5, 5)
    assert noise.comparator(params, 0.0, inputs, 2, 1, pair=True) == 0.0
    assert noise.comparator(params, 0.0, inputs, 2, 1, cycles=128) == 0.0


def _strongarm_logs(monkeypatch, tmp_path, integration, density):
    logs = {"strongarm_time.sp": f"integration_s = {integration}\n",
            "strongarm_noise.sp": f"input_density = {density}\n"}
    monkeypatch.setattr(blocks, "_run", lambda path: logs[path.name])
    return blocks.strongarm("header.spice", "cells.spice", tmp_path)


def test_strongarm_noise_over_its_window(monkeypatch, tmp_path):
    # 10 nV/rtHz over 100 ps: sqrt(1e-16 / 2e-10) = 707 uV
    result = _strongarm_logs(monkeypatch, tmp_path, "1e-10", "1e-8")
    assert result["sigma"] == pytest.approx(707.1e-6, rel=1e-3)
    longer = _strongarm_logs(monkeypatch, tmp_path, "4e-10", "1e-8")
    assert longer["sigma"] == pytest.approx(353.6e-6, rel=1e-3)


@pytest.mark.parametrize("integration, density", [("", "1e-8"), ("1e-10", "x"),
                                                  ("-1e-10", "1e-8"), ("1e-10", "0")])
def test_strongarm_noise_fails_on_a_missing_or_garbled_figure(monkeypatch, tmp_path,
                                                              integration, density):
    with pytest.raises(blocks.BlockError):
        _strongarm_logs(monkeypatch, tmp_path, integration, density)
