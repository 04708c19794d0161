#!/usr/bin/env python3
"""Plot the model's input noise spectrum from a model bench run."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from shrewchop import blocks, model  # noqa: E402
from shrewchop.measure import MeasureError  # noqa: E402

SOURCE_RESISTANCE = 40e3


def spectra(run, chop_frequency, temperature):
    """The .noise density and the model's densities of one model bench run."""
    path = Path(run) / "amplifier" / "amplifier_noise.txt"
    print(f"reading {path}")
    frequency, density = blocks.load_noise(path)
    white, corner = model.fit_flicker(frequency, density)
    chopped = model.chopped_density(white, corner, chop_frequency)
    total = math.hypot(chopped, model.source_density(SOURCE_RESISTANCE, temperature))
    return {
        "frequency": frequency,
        "density": density,
        "fitted": np.sqrt(model.white_and_flicker(frequency, white, corner)),
        "white": white,
        "corner": corner,
        "chopped": chopped,
        "total": total,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="one corner's folder of the model bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--chop", type=float, default=100e3, help="chop frequency in Hz")
    parser.add_argument("--temperature", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--title", default="model bench, tt, .noise estimate and model")
    args = parser.parse_args(argv)

    try:
        result = spectra(args.run, args.chop, args.temperature)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"white {result['white'] * 1e9:.2f} nV/rtHz, 1/f corner {result['corner'] * 1e-3:.2f} kHz, "
          f"chopped {result['chopped'] * 1e9:.2f} nV/rtHz, with source {result['total'] * 1e9:.2f} nV/rtHz")

    # Draw the unchopped density, its fit and the chopped baseband
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    frequency = result["frequency"]
    band = [0.1, args.chop / 2]
    axes.loglog(frequency, result["density"] * 1e9, "o", color="C0", markersize=3,
                label="unchopped, .noise estimate")
    axes.loglog(frequency, result["fitted"] * 1e9, color="C0", linewidth=1.0,
                label="model fit above 10 kHz, white and 1/f")
    axes.loglog(band, [result["chopped"] * 1e9] * 2, color="C1", linewidth=1.5,
                label=f"chopped, model, {result['chopped'] * 1e9:.1f} nV/rtHz")
    axes.loglog(band, [result["total"] * 1e9] * 2, color="C2", linewidth=1.5, linestyle="--",
                label=f"chopped with 2 x 40 kOhm source, {result['total'] * 1e9:.1f} nV/rtHz")
    axes.axvline(args.chop, color="C3", linewidth=0.8, linestyle=":", label="chop frequency")
    axes.set_xlim(0.1, frequency[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
