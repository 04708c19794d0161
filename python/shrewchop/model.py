"""Channel model of shrewchop."""

import math

import numpy as np

from shrewchop.measure import MeasureError

BOLTZMANN = 1.380649e-23


# Amplifier gain

def resistor_ratio(r1, r2):
    """Gain set by the array, R2 over R1."""
    if r1 <= 0 or r2 <= 0:
        raise MeasureError("resistances must be positive")
    return r2 / r1


def source_settling(chop_frequency, source_resistance, input_capacitance):
    """Share of the thermopile voltage that reaches buffer_in, averaged over each half period.

    Every chop edge reverses the charge on the chopped input capacitance,
    which then settles through both source resistors.
    """
    if input_capacitance <= 0:
        return 1.0
    tau = 2 * source_resistance * input_capacitance
    half_period = 1 / (2 * chop_frequency)
    return 1 - 2 * tau / half_period * (1 - math.exp(-half_period / tau))


def follower_ratio(input_follower_gain, feedback_follower_gain):
    """Gain change from the two buffers' chopped follower gains.

    Each follower gain holds the loss to finite loop gain and the settling
    after every chop edge, so only their ratio reaches the amplifier gain.
    """
    if feedback_follower_gain <= 0:
        raise MeasureError("feedback follower gain must be positive")
    return input_follower_gain / feedback_follower_gain


def switched_capacitance(chop_frequency, resistance, capacitance):
    """Current gain of a chopped resistor whose ends carry capacitance.

    The pass devices recharge the ends at every edge, which adds
    2 f C to the resistor's conductance.
    """
    return 1 + 2 * chop_frequency * resistance * capacitance


def output_load(chop_frequency, feedback_resistance, input_capacitance):
    """Share of the feedback conductance that the feedback chopper's load adds.

    The amplifier output recharges the chopped buffer_fb inputs at every edge,
    a conductance of 4 f C beside the feedback through R2.
    """
    return 4 * chop_frequency * feedback_resistance * input_capacitance


def loop_gain_factor(loop_gain):
    """Closed-loop share left by the current-feedback loop gain."""
    if loop_gain <= 0:
        raise MeasureError("loop gain must be positive")
    return loop_gain / (1 + loop_gain)


def amplifier_gain(parameters):
    """Amplifier gain from the block parameters, as a dictionary of its factors."""
    frequency = parameters["chop_frequency"]
    feedback_gain = parameters["feedback_follower_gain"]
    factors = {
        "resistor_ratio": resistor_ratio(parameters["r1"], parameters["r2"]),
        "source_settling": source_settling(
            frequency, parameters["source_resistance"], parameters["input_capacitance"]),
        "follower_ratio": follower_ratio(parameters["input_follower_gain"], feedback_gain),
        "r1_switched": switched_capacitance(
            frequency, parameters["r1"], parameters["r1_capacitance"]),
        "r2_switched": 1 / (
            switched_capacitance(frequency, parameters["r2"], parameters["r2_capacitance"])
            + output_load(frequency, parameters["r2"], parameters["feedback_capacitance"])
            / feedback_gain),
        "loop_gain": loop_gain_factor(parameters["loop_gain"]),
    }
    return math.prod(factors.values()), factors


# Residual offset

def residual_offset(chop_frequency, charge_mismatch, source_resistance):
    """Input-referred offset from the charge that the input chopper injects.

    A charge difference dq between the inputs at every edge is a DC current
    2 f dq through the source resistance.
    """
    return -2 * chop_frequency * charge_mismatch * source_resistance


# Noise

def white_and_flicker(frequency, white_density, corner):
    """Noise power density with a white floor and a 1/f corner."""
    frequency = np.asarray(frequency, dtype=float)
    return white_density ** 2 * (1 + corner / frequency)


def chopped_density(white_density, corner, chop_frequency, harmonics=999):
    """Baseband density after chopping, from the density at the odd chop harmonics.

    The modulator moves the input noise at n f to the baseband with weight
    8/(pi n)^2, and the weights of all odd n add up to one.
    """
    order = np.arange(1, harmonics + 1, 2)
    weights = 8 / (math.pi * order) ** 2
    weights /= weights.sum()
    power = np.sum(weights * white_and_flicker(order * chop_frequency, white_density, corner))
    return math.sqrt(power)


def source_density(source_resistance, temperature_c):
    """Thermal noise density of both thermopile resistors."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * 2 * source_resistance)


def fit_flicker(frequency, density, lowest=1e4):
    """White density and 1/f corner fitted above the lowest frequency.

    Only the region around the chop harmonics decides the chopped density,
    so the fit leaves out the lower frequencies.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    chosen = frequency >= lowest
    if np.count_nonzero(chosen) < 2 or not np.all(np.isfinite(density[chosen])):
        raise MeasureError("too few noise points to fit")
    power = density[chosen] ** 2
    matrix = np.column_stack([np.ones(np.count_nonzero(chosen)), 1 / frequency[chosen]])
    matrix /= power[:, None]
    white_power, flicker = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)[0]
    if white_power <= 0:
        raise MeasureError("fitted white noise is not positive")
    return math.sqrt(white_power), flicker / white_power


def noise_record(density, seconds=100, rate=1000.0, seed=1):
    """Seeded white noise record of whole one-second records at a given density."""
    generator = np.random.default_rng(seed)
    samples = int(round(seconds * rate))
    return generator.normal(0.0, density * math.sqrt(rate / 2), samples), rate


def band_noise(record, rate, low=0.1, high=10.0):
    """RMS of a record within a frequency band."""
    spectrum = np.fft.rfft(record)
    frequency = np.fft.rfftfreq(len(record), 1 / rate)
    if frequency[1] > low:
        raise MeasureError(f"record too short to resolve {low} Hz")
    spectrum[(frequency < low) | (frequency > high)] = 0
    return float(np.sqrt(np.mean(np.fft.irfft(spectrum, len(record)) ** 2)))


# Filter

def butterworth_response(frequency, cutoff):
    """Second-order Butterworth low-pass at its -3 dB frequency."""
    ratio = 1j * np.asarray(frequency, dtype=float) / cutoff
    return 1 / (1 + math.sqrt(2) * ratio + ratio ** 2)


def cutoff(frequency, response):
    """-3 dB frequency of a sampled low-pass response, from its lowest point."""
    magnitude = np.abs(np.asarray(response)) / abs(response[0])
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("response never falls 3 dB")
    index = below[0]
    logs = np.log(frequency[index - 1:index + 1])
    levels = np.log(magnitude[index - 1:index + 1])
    target = math.log(1 / math.sqrt(2))
    return float(math.exp(np.interp(target, levels[::-1], logs[::-1])))


def interpolate_response(frequency, response, points):
    """Response at new frequencies, log magnitude and unwrapped phase against log frequency.

    Below the first sample the phase falls in proportion to frequency, as it
    does near DC.
    """
    frequency = np.asarray(frequency, dtype=float)
    points = np.asarray(points, dtype=float)
    magnitude = np.log(np.abs(response))
    phase = np.unwrap(np.angle(response))
    logs = np.log(frequency)
    level = np.interp(np.log(points), logs, magnitude)
    angle = np.where(points < frequency[0], phase[0] * points / frequency[0],
                     np.interp(np.log(points), logs, phase))
    return np.exp(level + 1j * angle)


def step_response(frequency, response, times, resolution=5.0, highest=1e5):
    """Step response from a sampled frequency response.

    s(t) = (2/pi) integral of Re H(w) sin(w t)/w dw, on a linear grid up to
    the highest frequency, where the response must already be negligible.
    """
    grid = np.arange(resolution / 2, highest, resolution)
    values = interpolate_response(frequency, response, grid).real
    omega = 2 * math.pi * grid
    weight = values / omega * 2 * math.pi * resolution * 2 / math.pi
    times = np.asarray(times, dtype=float)
    return np.array([np.sum(weight * np.sin(omega * moment)) for moment in times])


def settling_after(times, step, band=0.01):
    """Time at which a step response stays within band of its final value.

    The last tenth of the record must lie within the band, or the response
    has not settled.
    """
    step = np.asarray(step, dtype=float)
    final = step[-1]
    outside = np.abs(step - final) > band * abs(final)
    if np.any(outside[-max(len(step) // 10, 1):]):
        raise MeasureError("step response not settled at its end")
    if not np.any(outside):
        return float(times[0])
    return float(times[np.nonzero(outside)[0][-1] + 1])


def chop_ripple(square_amplitude, chop_frequency, frequency, response, harmonics=99):
    """Peak-to-peak ripple at the filter output from the amplifier's chop square."""
    order = np.arange(1, harmonics + 1, 2)
    gains = interpolate_response(frequency, response, order * chop_frequency)
    phase = np.linspace(0, 2 * math.pi, 2000, endpoint=False)
    waveform = np.zeros_like(phase)
    for number, gain in zip(order, gains):
        waveform += 4 * square_amplitude / (math.pi * number) * np.imag(
            gain * np.exp(1j * number * phase))
    return float(np.max(waveform) - np.min(waveform))


# Wake-up

def wakeup(chop_frequency, hold_cycles, filter_settling):
    """Time from pd release until the output is within 1% of its final value.

    The sequencer waits for two phase edges through its synchroniser and then
    counts hold_cycles more, and the first edge comes up to one chop period
    after release. The filter then settles from vref.
    """
    return (hold_cycles + 2) / chop_frequency + filter_settling
