#!/usr/bin/env python3
"""Plot the filter response of the filter_ac bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from shrewchop.measure import MeasureError, load_wrdata  # noqa: E402


def cutoff(frequency, gain_db):
    """Frequency where the gain first falls 3.0103 dB under its lowest-frequency value.

    The interpolation is linear in frequency, as in the bench's own measure.
    """
    drop = gain_db - gain_db[0] + 3.0103
    below = np.nonzero(drop <= 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB")
    index = below[0]
    fraction = drop[index - 1] / (drop[index - 1] - drop[index])
    return float(frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("records", nargs="+", metavar="LABEL=FILE",
                        help="wrdata file of the response in dB, with its legend label")
    parser.add_argument("--title", default="filter_ac bench, schematic, tt")
    args = parser.parse_args(argv)

    # Read each response
    curves = []
    try:
        for item in args.records:
            label, separator, path = item.partition("=")
            if not separator or not label or not path:
                raise MeasureError(f"{item}: expected LABEL=FILE")
            print(f"reading {path}")
            frequency, (gain_db,) = load_wrdata(path, 1)
            if np.any(frequency <= 0):
                raise MeasureError(f"{path}: frequencies must be positive")
            corner = cutoff(frequency, gain_db)
            print(f"{label}: -3 dB at {corner:.1f} Hz")
            curves.append((label, frequency, gain_db, corner))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Draw the responses and their -3 dB points
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for index, (label, frequency, gain_db, corner) in enumerate(curves):
        color = f"C{index}"
        axes.semilogx(frequency, gain_db, color=color, linewidth=1.2,
                      label=f"{label}, -3 dB at {corner:.0f} Hz")
        axes.axvline(corner, color=color, linewidth=0.6, linestyle="--")
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("(out - vref) / (outp - outn) (dB)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
