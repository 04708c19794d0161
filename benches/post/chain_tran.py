"""Offset and chop ripple at the filter output."""

import _common
from shrewchop.measure import finite, load_wrdata, peak_to_peak, window_mean


def measure():
    command = _common.parser(__doc__)
    command.add_argument("--period", type=float, default=10e-6, help="chop period (s)")
    command.add_argument("--stop", type=float, default=500e-6, help="end of the record (s)")
    command.add_argument("--offset-periods", type=int, default=4)
    command.add_argument("--ripple-periods", type=int, default=2)
    arguments = command.parse_args()
    folder = _common.run_folder(arguments)
    print(f"reading {folder / 'chain_tran.txt'}")
    time, (output,) = load_wrdata(folder / "chain_tran.txt", 1)

    # Offset over whole chop periods at the end
    start = arguments.stop - arguments.offset_periods * arguments.period
    offset = window_mean(time, output, start, arguments.stop)

    # Ripple over the last periods, less the remaining settling slope
    start = arguments.stop - arguments.ripple_periods * arguments.period
    ripple = peak_to_peak(time, output, start, arguments.stop, arguments.period)

    _common.report({
        "offset_mv": finite("offset_mv", offset * 1e3),
        "ripple_mvpp": finite("ripple_mvpp", ripple * 1e3),
    })


if __name__ == "__main__":
    _common.main(measure)
