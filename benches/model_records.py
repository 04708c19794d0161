"""Long model spectra and noise records from finished model bench runs."""

import argparse
import csv
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from shrewchop import blocks, model  # noqa: E402
from shrewchop.measure import MeasureError  # noqa: E402

SOURCE_RESISTANCE = 40e3
TEMPERATURES = {"tt": 27.0, "ss": -40.0, "ff": 85.0}


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}")


def corner_records(folder, corner, output):
    """Spectra, offset sweep and noise record of one corner's model run."""
    vdd = {"tt": 1.8, "ss": 1.62, "ff": 1.98}[corner]
    buffers = blocks.buffer_parameters(folder / "buffers", vdd, 1e-3, SOURCE_RESISTANCE,
                                       (10e-6, 20e-6))
    chop = buffers["chop_frequency"]
    noise_frequency, density = blocks.load_noise(folder / "amplifier" / "amplifier_noise.txt")
    frequency, _, response = blocks.load_ac(folder / "amplifier" / "amplifier_ac.txt")
    white, corner_frequency = model.fit_flicker(noise_frequency, density)

    # Noise density before and after chopping
    rows = []
    for point, value in zip(noise_frequency, density):
        fitted = math.sqrt(model.white_and_flicker(point, white, corner_frequency))
        rows.append([f"{point:.6g}", f"{value * 1e9:.5g}", f"{fitted * 1e9:.5g}"])
    write_table(output / f"noise_{corner}.csv",
                ["frequency_hz", "noise_nv", "white_and_flicker_nv"], rows)

    # Chopped density and residual offset against chop frequency
    rows = []
    for rate in np.logspace(4, 6, 21):
        rows.append([f"{rate:.6g}",
                     f"{model.chopped_density(white, corner_frequency, rate) * 1e9:.5g}",
                     f"{model.residual_offset(rate, buffers['charge_mismatch'], SOURCE_RESISTANCE) * 1e6:.5g}"])
    write_table(output / f"chop_sweep_{corner}.csv",
                ["chop_hz", "chopped_noise_nv", "residual_offset_uv"], rows)

    # Filter response
    rows = [[f"{point:.6g}", f"{20 * math.log10(abs(value)):.5g}",
             f"{math.degrees(np.angle(value)):.5g}"] for point, value in zip(frequency, response)]
    write_table(output / f"filter_{corner}.csv", ["frequency_hz", "gain_db", "phase_deg"], rows)

    # One-second records of the total input noise
    total = math.hypot(model.chopped_density(white, corner_frequency, chop),
                       model.source_density(SOURCE_RESISTANCE, TEMPERATURES[corner]))
    record, rate = model.noise_record(total, seconds=1000)
    band = model.band_noise(record, rate)
    spectrum = np.fft.rfft(record)
    bins = np.fft.rfftfreq(len(record), 1 / rate)
    spectrum[(bins < 0.1) | (bins > 10)] = 0
    filtered = np.fft.irfft(spectrum, len(record)).reshape(-1, int(rate))
    spans = np.ptp(filtered, axis=1)
    print(f"{corner}: total density {total * 1e9:.2f} nV/rtHz, 0.1-10 Hz {band * 1e9:.1f} nV rms, "
          f"one-second peak to peak {np.mean(spans) * 1e9:.0f} nV mean, {np.max(spans) * 1e9:.0f} nV worst")
    return {
        "corner": corner,
        "total_nv": total * 1e9,
        "band_nv": band * 1e9,
        "mean_pp_nv": float(np.mean(spans)) * 1e9,
        "worst_pp_nv": float(np.max(spans)) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the model bench's corner folders")
    parser.add_argument("--out", default="build/model-records", help="folder for the tables")
    arguments = parser.parse_args()
    runs = pathlib.Path(arguments.runs)
    output = pathlib.Path(arguments.out)
    output.mkdir(parents=True, exist_ok=True)
    summary = []
    for corner in ("tt", "ss", "ff"):
        folder = runs / corner
        if not folder.is_dir():
            raise MeasureError(f"no model run at {folder}")
        summary.append(corner_records(folder, corner, output))
    write_table(output / "noise_records.csv", list(summary[0]),
                [[f"{value:.5g}" if isinstance(value, float) else value
                  for value in row.values()] for row in summary])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
