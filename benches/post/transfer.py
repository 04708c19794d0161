"""One-sided channel gains from the zero-input output."""

import _common
from shrewchop.measure import finite, load_wrdata, window_mean

RECORDS = ("zero", "pos", "neg")


def measure():
    command = _common.parser(__doc__)
    command.add_argument("--period", type=float, default=10e-6, help="chop period (s)")
    command.add_argument("--stop", type=float, default=300e-6, help="end of each record (s)")
    command.add_argument("--periods", type=int, default=4, help="chop periods averaged")
    command.add_argument("--level", type=float, default=1e-3, help="input step (V)")
    arguments = command.parse_args()
    folder = _common.run_folder(arguments)

    # Average each record over the same whole chop periods
    start = arguments.stop - arguments.periods * arguments.period
    levels = {}
    for name in RECORDS:
        path = folder / f"transfer_{name}.txt"
        print(f"reading {path}")
        time, (output,) = load_wrdata(path, 1)
        levels[name] = window_mean(time, output, start, arguments.stop)

    # Take each gain from the zero-input output
    positive = finite("gain_pos", (levels["pos"] - levels["zero"]) / arguments.level)
    negative = finite("gain_neg", (levels["zero"] - levels["neg"]) / arguments.level)
    # Report a gain of either sign, so that a channel that inverts one side
    # fails its rows instead of leaving them without a value
    asymmetry = 200 * abs(positive - negative) / (abs(positive) + abs(negative))

    _common.report({
        "gain_pos": positive,
        "gain_neg": negative,
        "gain_asymmetry_pct": asymmetry,
    })


if __name__ == "__main__":
    _common.main(measure)
