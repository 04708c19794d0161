"""Residual offset and gain of the amplifier."""

import _common
from shrewchop.measure import finite, load_wrdata, window_mean

# Averaging windows, whole chop periods at the end of each run
ZERO = (40e-6, 70e-6)
STEP_WINDOW = (10e-6, 30e-6)
STEP = 1e-3


def level(folder, name, window):
    """Mean output of one run over its window."""
    path = folder / f"cfia_{name}.txt"
    print(f"reading {path}")
    time, (output,) = load_wrdata(path, 1)
    return window_mean(time, output, *window)


def measure():
    arguments = _common.parser(__doc__).parse_args()
    folder = _common.run_folder(arguments)
    zero = level(folder, "zero", ZERO)
    positive = level(folder, "positive", STEP_WINDOW)
    negative = level(folder, "negative", STEP_WINDOW)

    gain = finite("gain", (positive - negative) / (2 * STEP))
    if gain == 0:
        raise _common.MeasureError("gain is zero")

    _common.report({
        "gain": gain,
        "vos_uv": finite("vos_uv", zero / gain * 1e6),
    })


if __name__ == "__main__":
    _common.main(measure)
