"""Channel gain and bow over the transfer curve from -2 mV to +2 mV."""

import _common
from shrewchop import linearity
from shrewchop.measure import load_wrdata, window_mean

LEVELS = [-2e-3, -1.5e-3, -1e-3, -0.5e-3, 0.0, 0.5e-3, 1e-3, 1.5e-3, 2e-3]


def measure():
    command = _common.parser(__doc__)
    command.add_argument("--period", type=float, default=10e-6, help="chop period (s)")
    command.add_argument("--stop", type=float, default=300e-6, help="end of each record (s)")
    command.add_argument("--periods", type=int, default=4, help="chop periods averaged")
    arguments = command.parse_args()
    folder = _common.run_folder(arguments)

    # Average each record over the same whole chop periods
    start = arguments.stop - arguments.periods * arguments.period
    outputs = []
    for index in range(len(LEVELS)):
        path = folder / f"transfer_curve_{index}.txt"
        print(f"reading {path}")
        time, (output,) = load_wrdata(path, 1)
        outputs.append(window_mean(time, output, start, arguments.stop))

    # Fit the line through the zero-input point
    gain, deviation = linearity.line_through_zero(LEVELS, outputs)
    _common.report({
        "curve_gain": gain,
        "bow_uv": deviation / gain * 1e6,
        "bow_pct_fs": deviation / (gain * max(abs(level) for level in LEVELS)) * 100,
    })


if __name__ == "__main__":
    _common.main(measure)
