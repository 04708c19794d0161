"""Wake-up time, channel gain and supply current."""

import os

import _common
from shrewchop.measure import (MeasureError, drift, finite, load_wrdata,
                               settling_time, window_mean)


def measure():
    command = _common.parser(__doc__)
    command.add_argument("--period", type=float, default=10e-6, help="chop period (s)")
    command.add_argument("--release", type=float, default=20e-6, help="pd falls (s)")
    command.add_argument("--switch", type=float, default=1.3e-3, help="input steps to -vin (s)")
    command.add_argument("--stop", type=float, default=2.1e-3, help="end of the record (s)")
    command.add_argument("--step", type=_common.spice_number,
                         default=_common.spice_number(os.environ.get("SIGNOFF_VIN", "1e-3")),
                         help="input magnitude (V), by default the deck's vin")
    command.add_argument("--final-periods", type=int, default=4)
    arguments = command.parse_args()
    folder = _common.run_folder(arguments)
    print(f"reading {folder / 'function.txt'}")
    time, (output, supply) = load_wrdata(folder / "function.txt", 2)
    span = arguments.final_periods * arguments.period

    # Final values over whole chop periods
    positive = window_mean(time, output, arguments.switch - span, arguments.switch)
    negative = window_mean(time, output, arguments.stop - span, arguments.stop)
    gain = (positive - negative) / (2 * arguments.step)

    # Settle to 1% of the final output after pd release
    band = 0.01 * abs(positive)
    moving = drift(time, output, arguments.period, arguments.switch - span, arguments.switch)
    if abs(moving) > band / 2:
        raise MeasureError(f"output still moves by {moving:.3g} V at the end of the +{arguments.step} V step")
    wake = settling_time(time, output, arguments.period, arguments.release,
                         arguments.switch, positive, band)

    # Supply current once settled
    current = window_mean(time, supply, arguments.switch - span, arguments.switch)

    _common.report({
        "gain": finite("gain", gain),
        "wake_us": finite("wake_us", wake * 1e6),
        "idd_ua": finite("idd_ua", abs(current) * 1e6),
    })


if __name__ == "__main__":
    _common.main(measure)
