#!/usr/bin/env python3
"""Plot the function bench's wake-up and step response."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from shrewchop.measure import MeasureError, load_wrdata, period_means  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="function.txt of one run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="function bench, schematic, tt")
    parser.add_argument("--period", type=float, default=10e-6)
    args = parser.parse_args(argv)

    print(f"reading {args.record}")
    try:
        time, (output, _supply) = load_wrdata(args.record, 2)
        moments, means = period_means(time, output, args.period, time[0] + args.period, time[-1])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Draw the output and its one-period mean
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time * 1e3, output * 1e3, color="0.7", linewidth=0.6, label="out - vref")
    axes.plot(moments * 1e3, means * 1e3, color="C0", linewidth=1.2, label="one-period mean")
    axes.axvline(0.02, color="C3", linewidth=0.8, linestyle="--", label="pd falls")
    axes.set_ylim(-150, 150)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("out - vref (mV)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
