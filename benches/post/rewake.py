"""Second wake-up after a power-down pulse."""

import _common
from shrewchop.measure import finite, load_wrdata, settling_time, window_mean


def measure():
    command = _common.parser(__doc__)
    command.add_argument("--period", type=float, default=10e-6, help="chop period (s)")
    command.add_argument("--sleep", type=float, default=1.2e-3, help="pd rises (s)")
    command.add_argument("--release", type=float, default=1.4e-3, help="pd falls again (s)")
    command.add_argument("--stop", type=float, default=2.4e-3, help="end of the record (s)")
    command.add_argument("--final-periods", type=int, default=4)
    arguments = command.parse_args()
    folder = _common.run_folder(arguments)
    print(f"reading {folder / 'rewake.txt'}")
    time, (output, _) = load_wrdata(folder / "rewake.txt", 2)
    span = arguments.final_periods * arguments.period

    # Output before the pulse and at the end of the run
    before = window_mean(time, output, arguments.sleep - span, arguments.sleep)
    after = window_mean(time, output, arguments.stop - span, arguments.stop)

    # Settle to 1% of the final output after the second release
    wake = settling_time(time, output, arguments.period, arguments.release,
                         arguments.stop, after, 0.01 * abs(after))

    _common.report({
        "rewake_us": finite("rewake_us", wake * 1e6),
        "before_mv": finite("before_mv", before * 1e3),
        "after_mv": finite("after_mv", after * 1e3),
    })


if __name__ == "__main__":
    _common.main(measure)
