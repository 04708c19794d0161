"""Residual offset and gain of the amplifier."""

import _common
from shrewchop.measure import finite, load_wrdata, window_mean

# Averaging windows, three whole chop periods at the end of each input step
ZERO = (40e-6, 70e-6)
POSITIVE = (105e-6, 135e-6)
NEGATIVE = (170e-6, 200e-6)
STEP = 1e-3


def measure():
    arguments = _common.parser(__doc__).parse_args()
    folder = _common.run_folder(arguments)
    print(f"reading {folder / 'cfia_tran.txt'}")
    time, (output,) = load_wrdata(folder / "cfia_tran.txt", 1)

    zero = window_mean(time, output, *ZERO)
    positive = window_mean(time, output, *POSITIVE)
    negative = window_mean(time, output, *NEGATIVE)
    gain = finite("gain", (positive - negative) / (2 * STEP))
    if gain == 0:
        raise _common.MeasureError("gain is zero")

    _common.report({
        "gain": gain,
        "vos_uv": finite("vos_uv", zero / gain * 1e6),
    })


if __name__ == "__main__":
    _common.main(measure)
