"""Channel model and its parameter readers against known answers."""

import math

import numpy as np
import pytest

from shrewchop import blocks, linearity, model
from shrewchop.measure import MeasureError

CHOP = 100e3
PERIOD = 1 / CHOP


# Gain

def test_resistor_ratio_is_r2_over_r1():
    assert model.resistor_ratio(10e3, 1e6) == pytest.approx(100)
    assert model.resistor_ratio(1e6, 10e3) == pytest.approx(0.01)


def test_source_settling_loses_four_f_tau():
    # tau = 80 kOhm x 1 pF = 80 ns, well inside the half period
    share = model.source_settling(CHOP, 40e3, 1e-12)
    assert 1 - share == pytest.approx(4 * CHOP * 80e-9, rel=1e-6)


def test_source_settling_without_capacitance_is_whole():
    assert model.source_settling(CHOP, 40e3, 0) == 1.0


def test_follower_ratio_in_both_orders():
    assert model.follower_ratio(0.97, 0.95) == pytest.approx(0.97 / 0.95)
    assert model.follower_ratio(0.95, 0.97) == pytest.approx(0.95 / 0.97)
    with pytest.raises(MeasureError):
        model.follower_ratio(0.97, 0)


def test_switched_capacitance_adds_two_f_c():
    # 1 MOhm with 15 fF at 100 kHz adds 0.3%
    assert model.switched_capacitance(CHOP, 1e6, 15e-15) == pytest.approx(1.003)


def test_output_load_is_four_f_c_r():
    assert model.output_load(CHOP, 1e6, 5e-15) == pytest.approx(0.002)


def test_loop_gain_factor():
    assert model.loop_gain_factor(500) == pytest.approx(500 / 501)
    with pytest.raises(MeasureError):
        model.loop_gain_factor(-10)


def parameters(**changes):
    values = {
        "chop_frequency": CHOP, "r1": 10e3, "r2": 1e6, "source_resistance": 40e3,
        "input_capacitance": 0.0, "input_follower_gain": 1.0,
        "feedback_follower_gain": 1.0, "r1_capacitance": 0.0, "r2_capacitance": 0.0,
        "feedback_capacitance": 0.0, "loop_gain": 1e12,
    }
    values.update(changes)
    return values


def test_ideal_amplifier_gain_is_the_ratio():
    gain, _ = model.amplifier_gain(parameters())
    assert gain == pytest.approx(100, rel=1e-9)


def test_feedback_capacitance_lowers_the_gain():
    gain, _ = model.amplifier_gain(parameters(r2_capacitance=15e-15, feedback_capacitance=5e-15))
    assert gain == pytest.approx(100 / 1.005, rel=1e-9)


def test_input_losses_lower_and_r1_capacitance_raises_the_gain():
    lower, _ = model.amplifier_gain(parameters(input_follower_gain=0.98))
    higher, _ = model.amplifier_gain(parameters(r1_capacitance=1e-12))
    assert lower == pytest.approx(98)
    assert higher == pytest.approx(100.2)


# Offset

def test_residual_offset_follows_chop_frequency_and_charge():
    # 0.2 fC into 40 kOhm at 100 kHz is 1.6 uV, opposite to the extra charge
    assert model.residual_offset(CHOP, 0.2e-15, 40e3) == pytest.approx(-1.6e-6)
    assert model.residual_offset(2 * CHOP, -0.2e-15, 40e3) == pytest.approx(3.2e-6)


# Noise

def test_chopping_removes_flicker_noise():
    # A 1 kHz corner would dominate at baseband, but at 100 kHz it adds 0.85%
    density = model.chopped_density(40e-9, 1e3, CHOP)
    power = 1 + 8 / math.pi ** 2 * 1e3 / CHOP * 1.0518
    assert density == pytest.approx(40e-9 * math.sqrt(power), rel=1e-3)


def test_chopped_white_noise_is_unchanged():
    assert model.chopped_density(40e-9, 0, CHOP) == pytest.approx(40e-9, rel=1e-9)


def test_source_density_of_80_kohm():
    assert model.source_density(40e3, 27) == pytest.approx(36.4e-9, rel=0.01)


def test_fit_flicker_recovers_white_and_corner():
    frequency = np.logspace(3, 6, 16)
    density = np.sqrt(model.white_and_flicker(frequency, 40e-9, 20e3))
    white, corner = model.fit_flicker(frequency, density)
    assert white == pytest.approx(40e-9, rel=1e-6)
    assert corner == pytest.approx(20e3, rel=1e-6)


def test_fit_flicker_needs_points():
    with pytest.raises(MeasureError):
        model.fit_flicker([1.0, 10.0], [1e-6, 5e-7])


def test_band_noise_of_seeded_white_record():
    record, rate = model.noise_record(60e-9)
    band = model.band_noise(record, rate)
    assert band == pytest.approx(60e-9 * math.sqrt(9.9), rel=0.03)


def test_band_noise_needs_a_long_record():
    record, rate = model.noise_record(60e-9, seconds=1)
    with pytest.raises(MeasureError):
        model.band_noise(record, rate)


# Filter and wake-up

def test_butterworth_is_3_db_down_at_cutoff():
    response = model.butterworth_response(2e3, 2e3)
    assert 20 * math.log10(abs(response)) == pytest.approx(-3.0103, abs=1e-3)
    assert abs(model.butterworth_response(20e3, 2e3)) == pytest.approx(0.01, rel=0.01)


def test_cutoff_of_sampled_butterworth():
    frequency = np.logspace(1, 5, 161)
    response = 0.998 * model.butterworth_response(frequency, 1.9e3)
    assert model.cutoff(frequency, response) == pytest.approx(1.9e3, rel=0.003)


def test_cutoff_of_flat_response_fails():
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(MeasureError):
        model.cutoff(frequency, np.ones_like(frequency, dtype=complex))


def test_step_response_of_butterworth_settles_to_one_percent():
    # A second-order Butterworth settles to 1% in about 1.0/f3db... here by
    # its closed form: 1 - e^(-a t)(cos(a t) + sin(a t)), a = w0/sqrt(2)
    f3db = 1.9e3
    frequency = np.logspace(0, 7, 141)
    response = model.butterworth_response(frequency, f3db)
    times = np.arange(0, 1.5e-3, 1e-6)
    step = model.step_response(frequency, response, times)
    rate = 2 * math.pi * f3db / math.sqrt(2)
    exact = 1 - np.exp(-rate * times) * (np.cos(rate * times) + np.sin(rate * times))
    assert np.max(np.abs(step - exact)) < 0.003
    settled = model.settling_after(times, exact)
    assert model.settling_after(times, step) == pytest.approx(settled, rel=0.03)


def test_settling_after_needs_a_settled_end():
    times = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        model.settling_after(times, times)


def test_settling_after_of_first_order_step():
    times = np.linspace(0, 1e-3, 10001)
    step = 1 - np.exp(-times / 50e-6)
    assert model.settling_after(times, step) == pytest.approx(50e-6 * math.log(100), rel=0.01)


def test_ripple_of_square_through_butterworth():
    # The fundamental dominates: 4/pi x amplitude x |H| at 100 kHz, twice for peak to peak
    frequency = np.logspace(1, 7, 121)
    response = model.butterworth_response(frequency, 2e3)
    ripple = model.chop_ripple(0.15, CHOP, frequency, response)
    fundamental = 2 * 4 / math.pi * 0.15 * (2e3 / CHOP) ** 2
    assert ripple == pytest.approx(fundamental, rel=0.05)

    # Sum the odd harmonics of the exact response
    phase = np.linspace(0, 2 * math.pi, 2000, endpoint=False)
    waveform = sum(4 * 0.15 / (math.pi * order) * np.imag(
        model.butterworth_response(order * CHOP, 2e3) * np.exp(1j * order * phase))
        for order in range(1, 100, 2))
    assert ripple == pytest.approx(np.ptp(waveform), rel=0.005)


def test_wakeup_adds_hold_and_settling():
    assert model.wakeup(CHOP, 8, 600e-6) == pytest.approx(700e-6)
    assert model.wakeup(CHOP, 15, 600e-6) == pytest.approx(770e-6)


# Parameter readers

def write_buffers(folder, level, drop=1e-7):
    """Buffer records of a known chopped follower with 2 % loss on each side."""
    time = np.linspace(0, 20e-6, 4001)
    sign = np.where((time % PERIOD) < PERIOD / 2, 1.0, -1.0)
    phase = 1.8 * (sign > 0)
    r1, r2 = 10e3, 1e6
    vin = level * sign
    vout = 100 * level * sign
    columns = [
        phase,
        np.full_like(time, drop), np.full_like(time, drop),
        0.999 * vin, 0.98 * 0.999 * vin,
        0.98 * 0.999 * vin / r1, -0.98 * 0.999 * vin / r1,
        np.full_like(time, 100 * level * 4 * CHOP * 5e-15), np.full_like(time, 0.0),
        vout, 0.97 * vout,
        0.97 * vout / r2, -0.97 * vout / r2,
    ]
    data = np.column_stack([column for values in columns for column in (time, values)])
    name = "pos" if level > 0 else "neg"
    np.savetxt(folder / f"buffers_{name}.txt", data)


def test_buffer_parameters_of_known_followers(tmp_path):
    write_buffers(tmp_path, 1e-3)
    write_buffers(tmp_path, -1e-3)
    found = blocks.buffer_parameters(tmp_path, 1.8, 1e-3, 40e3, (10e-6, 20e-6))
    assert found["chop_frequency"] == pytest.approx(CHOP, rel=1e-3)
    assert found["gate_share"] == pytest.approx(0.999, rel=1e-3)
    assert found["input_follower_gain"] == pytest.approx(0.98, rel=1e-3)
    assert found["feedback_follower_gain"] == pytest.approx(0.97, rel=1e-3)
    assert found["feedback_capacitance"] == pytest.approx(2.5e-15, rel=1e-3)
    assert found["input_capacitance"] == pytest.approx(0, abs=1e-18)
    assert found["charge_mismatch"] == pytest.approx(2 * 1e-7 / 40e3 / (2 * CHOP), rel=1e-6)
    capacitances = blocks.switched_capacitances(found, 10e3, 1e6)
    assert capacitances["r1_capacitance"] == pytest.approx(0, abs=1e-16)
    assert capacitances["r2_capacitance"] == pytest.approx(0, abs=1e-18)


def test_buffer_parameters_with_a_missing_record(tmp_path):
    write_buffers(tmp_path, 1e-3)
    with pytest.raises(MeasureError):
        blocks.buffer_parameters(tmp_path, 1.8, 1e-3, 40e3, (10e-6, 20e-6))


def test_buffer_parameters_with_a_garbled_record(tmp_path):
    write_buffers(tmp_path, 1e-3)
    (tmp_path / "buffers_neg.txt").write_text("0 1.8 0 nan\n1e-6 0 1e-6 x\n")
    with pytest.raises(MeasureError):
        blocks.buffer_parameters(tmp_path, 1.8, 1e-3, 40e3, (10e-6, 20e-6))


def write_gain(folder, name, output, square):
    time = np.linspace(0, 30e-6, 6001)
    sign = np.where((time % PERIOD) < PERIOD / 2, 1.0, -1.0)
    data = np.column_stack([time, 1.8 * (sign > 0), time, output + square * sign])
    np.savetxt(folder / f"gain_{name}.txt", data)


def test_transistor_gain_in_both_orders(tmp_path):
    write_gain(tmp_path, "pos", 0.1003, 0.01)
    write_gain(tmp_path, "neg", -0.0997, 0.01)
    found = blocks.transistor_gain(tmp_path, 1.8, 1e-3, (20e-6, 30e-6))
    assert found["gain"] == pytest.approx(100, rel=1e-6)
    assert found["output_offset"] == pytest.approx(0.0003, abs=1e-5)
    assert found["square_amplitude"] == pytest.approx(0.01, rel=1e-3)
    write_gain(tmp_path, "pos", -0.1003, 0.01)
    write_gain(tmp_path, "neg", 0.0997, 0.01)
    with pytest.raises(MeasureError):
        blocks.transistor_gain(tmp_path, 1.8, 1e-3, (20e-6, 30e-6))


def test_read_printed_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("loop_gain = 6.3e+02\nr1_ohm = 8.9e3\n")
    assert blocks.read_printed(log, "loop_gain") == pytest.approx(630)
    with pytest.raises(MeasureError):
        blocks.read_printed(log, "r2_ohm")
    log.write_text("loop_gain = nan\n")
    with pytest.raises(MeasureError):
        blocks.read_printed(log, "loop_gain")
    with pytest.raises(MeasureError):
        blocks.read_printed(tmp_path / "missing.log", "loop_gain")


# Transfer curve

def test_line_through_zero_of_straight_curve():
    levels = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    outputs = [0.35 + 100.2 * level + 5e-3 for level in levels]
    gain, deviation = linearity.line_through_zero(levels, outputs)
    assert gain == pytest.approx(100.2)
    assert deviation == pytest.approx(0, abs=1e-12)


def test_line_through_zero_keeps_the_sign_of_the_bow():
    levels = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    for sign in (1, -1):
        outputs = [100 * level + sign * 1e4 * level ** 2 for level in levels]
        gain, deviation = linearity.line_through_zero(levels, outputs)
        assert gain == pytest.approx(100)
        assert deviation == pytest.approx(sign * 0.04, rel=1e-9)


def test_line_through_zero_needs_a_zero_level_and_numbers():
    with pytest.raises(MeasureError):
        linearity.line_through_zero([-1e-3, 1e-3, 2e-3], [-0.1, 0.1, 0.2])
    with pytest.raises(MeasureError):
        linearity.line_through_zero([-1e-3, 0.0, 1e-3], [-0.1, float("nan"), 0.1])
    with pytest.raises(MeasureError):
        linearity.line_through_zero([-1e-3, 0.0, 1e-3], [-0.1, 0.0])
