"""Model parameters from block simulations."""

import re

import numpy as np

from shrewchop.measure import MeasureError, finite, load_wrdata, window_mean

PHASE_THRESHOLD = 0.5


def chop_sign(phase):
    """+1 while phi is high and -1 while it is low, from phi over vdd."""
    if not np.any(phase > PHASE_THRESHOLD) or not np.any(phase < PHASE_THRESHOLD):
        raise MeasureError("phi never switches")
    return np.where(phase > PHASE_THRESHOLD, 1.0, -1.0)


def chop_period(time, phase):
    """Mean time between rising edges of phi, given as a share of vdd."""
    high = phase > PHASE_THRESHOLD
    rising = time[1:][high[1:] & ~high[:-1]]
    if len(rising) < 2:
        raise MeasureError("fewer than two rising phi edges")
    return float(np.mean(np.diff(rising)))


def demodulated_mean(time, value, phase, start, stop):
    """Mean of value times the chop sign over [start, stop]."""
    return window_mean(time, value * chop_sign(phase), start, stop)


def read_printed(path, name):
    """A value that ngspice printed as 'name = number'."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{path}: {name} was not printed")
    try:
        return finite(name, float(found[-1]))
    except ValueError as error:
        raise MeasureError(f"{path}: {name} is not a number") from error


def load_pair(folder, stem, columns, vdd):
    """The +1 mV and -1 mV records of a block, with phi as a share of vdd."""
    records = {}
    for polarity in ("pos", "neg"):
        path = folder / f"{stem}_{polarity}.txt"
        time, values = load_wrdata(path, columns)
        records[polarity] = (time, values[0] / vdd, values[1:])
    return records


def buffer_parameters(folder, vdd, level, source_resistance, window):
    """Chopped follower gains, switched capacitances and injected charge of both buffers.

    The columns are those of benches/model/buffers.sp. Every figure is the
    difference of the +level and -level runs, so the offsets drop out, apart
    from the injected charge, which is their mean.
    """
    records = load_pair(folder, "buffers", 13, vdd)
    start, stop = window
    output_level = 100 * level
    means = {}
    for polarity, (time, phase, values) in records.items():
        demodulated = [demodulated_mean(time, column, phase, start, stop) for column in values]
        plain = [window_mean(time, column, start, stop) for column in values]
        means[polarity] = (demodulated, plain)
    period = chop_period(*records["pos"][:2])
    frequency = 1 / period

    def change(kind, index):
        return (means["pos"][kind][index] - means["neg"][kind][index]) / 2

    def common(kind, index):
        return (means["pos"][kind][index] + means["neg"][kind][index]) / 2

    # Columns: tp-inp, inn-tn, bip-bin, r1a-r1b, ia, ib, op current, on current,
    # fbp-fbn, r2a-r2b, fa, fb
    gate_in = change(0, 2)
    across_r1 = change(0, 3)
    drain_in = (change(0, 4) - change(0, 5)) / 2
    source_current = (change(1, 0) + change(1, 1)) / 2 / source_resistance
    gate_fb = change(0, 8)
    across_r2 = change(0, 9)
    drain_fb = (change(0, 10) - change(0, 11)) / 2
    load_current = (change(1, 6) - change(1, 7)) / 2
    charge_current = (common(1, 0) + common(1, 1)) / source_resistance
    if min(abs(gate_in), abs(across_r1), abs(gate_fb), abs(across_r2)) < 1e-3 * abs(level):
        raise MeasureError("a chopped buffer does not follow its input")
    return {
        "chop_frequency": frequency,
        "gate_share": gate_in / level,
        "input_capacitance": source_current / (4 * frequency * level),
        "input_follower_gain": across_r1 / gate_in,
        "input_drain_current": drain_in,
        "across_r1": across_r1,
        "feedback_follower_gain": across_r2 / output_level,
        "feedback_capacitance": load_current / (4 * frequency * output_level),
        "feedback_drain_current": drain_fb,
        "across_r2": across_r2,
        "charge_mismatch": charge_current / (2 * frequency),
    }


def switched_capacitances(buffers, r1, r2):
    """Capacitance at the R1 and R2 ends, from the pass current beyond each resistor's own."""
    frequency = buffers["chop_frequency"]
    return {
        "r1_capacitance": (buffers["input_drain_current"] - buffers["across_r1"] / r1)
        / (2 * frequency * buffers["across_r1"]),
        "r2_capacitance": (buffers["feedback_drain_current"] - buffers["across_r2"] / r2)
        / (2 * frequency * buffers["across_r2"]),
    }


def load_ac(path):
    """Frequency and the amplifier and filter responses from benches/model/amplifier.sp."""
    frequency, values = load_wrdata(path, 4)
    if np.any(frequency <= 0):
        raise MeasureError(f"{path}: frequencies must be positive")
    amplifier = values[0] + 1j * values[1]
    response = values[2] + 1j * values[3]
    if np.any(np.abs(response) == 0):
        raise MeasureError(f"{path}: filter response is zero")
    return frequency, amplifier, response


def load_noise(path):
    """Frequency and input-referred noise density."""
    frequency, (density,) = load_wrdata(path, 1)
    if np.any(density <= 0):
        raise MeasureError(f"{path}: noise density must be positive")
    return frequency, density


def transistor_gain(folder, vdd, level, window):
    """Gain and chop square of the amplifier from its +level and -level runs."""
    records = load_pair(folder, "gain", 2, vdd)
    start, stop = window
    outputs = {}
    squares = []
    for polarity, (time, phase, (output,)) in records.items():
        outputs[polarity] = window_mean(time, output, start, stop)
        squares.append(demodulated_mean(time, output - outputs[polarity], phase, start, stop))
    gain = finite("gain", (outputs["pos"] - outputs["neg"]) / (2 * level))
    if gain <= 0:
        raise MeasureError(f"transistor gain {gain:.4g} is not positive")
    return {
        "gain": gain,
        "output_offset": (outputs["pos"] + outputs["neg"]) / 2,
        "square_amplitude": float(np.mean(squares)),
    }
