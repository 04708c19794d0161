"""Gain drift of the amplifier from -40 C to 85 C."""

import re

import _common
from shrewchop.measure import finite, load_wrdata, window_mean

# Run order of the deck and its temperatures
RUNS = [("cold", "positive"), ("hot", "positive"), ("cold", "negative"), ("hot", "negative")]
TEMPERATURES = {"cold": -40.0, "hot": 85.0}

# Averaging window, the last two whole chop periods of each run
WINDOW = (20e-6, 40e-6)
STEP = 1e-3

ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")


def run_temperatures(log):
    """Temperatures of the analyses in the ngspice log, in run order."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise _common.MeasureError(f"cannot read {log}: {error}") from error
    temperatures = []
    for word in ANALYSIS.findall(text):
        try:
            temperatures.append(float(word))
        except ValueError as error:
            raise _common.MeasureError(f"{log}: unreadable temperature {word!r}") from error
    return temperatures


def measure():
    arguments = _common.parser(__doc__).parse_args()
    folder = _common.run_folder(arguments)

    # Check that each run was simulated at its own temperature
    log = folder / "run.log"
    print(f"reading {log}")
    expected = [TEMPERATURES[temperature] for temperature, _ in RUNS]
    found = run_temperatures(log)
    if found != expected:
        raise _common.MeasureError(
            f"{log}: analyses ran at {found} C, expected {expected} C")

    # Average each record over the window
    level = {}
    for temperature, polarity in RUNS:
        path = folder / f"drift_{temperature}_{polarity}.txt"
        print(f"reading {path}")
        time, (output,) = load_wrdata(path, 1)
        level[temperature, polarity] = window_mean(time, output, *WINDOW)

    # Gain at each temperature, then its drift about the mean
    gain = {}
    for temperature in TEMPERATURES:
        gain[temperature] = finite(
            f"gain_{temperature}",
            (level[temperature, "positive"] - level[temperature, "negative"]) / (2 * STEP))
    if gain["cold"] * gain["hot"] <= 0:
        raise _common.MeasureError(
            f"gains {gain['cold']:.6g} and {gain['hot']:.6g} differ in sign or are zero")
    mean = (gain["cold"] + gain["hot"]) / 2
    span = TEMPERATURES["hot"] - TEMPERATURES["cold"]
    drift = abs(gain["hot"] - gain["cold"]) / abs(mean) / span * 1e6

    _common.report({
        "gain_cold": gain["cold"],
        "gain_hot": gain["hot"],
        "gain_ppm_per_c": finite("gain_ppm_per_c", drift),
    })


if __name__ == "__main__":
    _common.main(measure)
