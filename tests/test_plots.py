"""Filter and noise plots on synthetic records."""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_script(name, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / name), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


def butterworth_db(frequency, cutoff):
    ratio = 1j * frequency / cutoff
    return 20 * np.log10(np.abs(1 / (1 + math.sqrt(2) * ratio + ratio ** 2)))


def write_response(path, cutoff):
    frequency = np.logspace(1, 5, 161)
    np.savetxt(path, np.column_stack([frequency, butterworth_db(frequency, cutoff)]))


@pytest.mark.parametrize("first, second", [(2000.0, 1500.0), (1500.0, 2000.0)])
def test_filter_plot_known_cutoffs(tmp_path, first, second):
    write_response(tmp_path / "a.txt", first)
    write_response(tmp_path / "b.txt", second)
    result = run_script("plot_filter.py", tmp_path / "plot.png",
                        f"a={tmp_path / 'a.txt'}", f"b={tmp_path / 'b.txt'}")
    assert result.returncode == 0, result.stderr
    found = [float(value) for value in re.findall(r"-3 dB at (\S+) Hz", result.stdout)]
    assert found == pytest.approx([first, second], rel=0.01)
    assert (tmp_path / "plot.png").stat().st_size > 0


def test_filter_plot_flat_response_fails(tmp_path):
    frequency = np.logspace(1, 5, 161)
    np.savetxt(tmp_path / "a.txt", np.column_stack([frequency, np.zeros_like(frequency)]))
    result = run_script("plot_filter.py", tmp_path / "plot.png", f"a={tmp_path / 'a.txt'}")
    assert result.returncode != 0


def test_filter_plot_garbled_or_missing_input_fails(tmp_path):
    (tmp_path / "a.txt").write_text("frequency gain\n10 x\n")
    assert run_script("plot_filter.py", tmp_path / "plot.png", f"a={tmp_path / 'a.txt'}").returncode != 0
    assert run_script("plot_filter.py", tmp_path / "plot.png", f"a={tmp_path / 'none.txt'}").returncode != 0
    assert run_script("plot_filter.py", tmp_path / "plot.png", str(tmp_path / "a.txt")).returncode != 0


def write_noise(folder, white, corner):
    (folder / "amplifier").mkdir()
    frequency = np.logspace(0, 6, 31)
    density = white * np.sqrt(1 + corner / frequency)
    np.savetxt(folder / "amplifier" / "amplifier_noise.txt", np.column_stack([frequency, density]))


def test_noise_plot_known_answer(tmp_path):
    write_noise(tmp_path, 40e-9, 20e3)
    result = run_script("plot_noise.py", tmp_path, tmp_path / "noise.png")
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"(white|chopped|with source) (\S+) nV/rtHz", result.stdout))
    assert float(figures["white"]) == pytest.approx(40.0, rel=1e-3)

    # Chopped density from the odd harmonics of 100 kHz
    order = np.arange(1, 1000, 2)
    weights = 8 / (math.pi * order) ** 2
    expected = 40.0 * math.sqrt(np.sum(weights * (1 + 20e3 / (order * 100e3))) / weights.sum())
    assert float(figures["chopped"]) == pytest.approx(expected, rel=1e-3)
    source = math.sqrt(4 * 1.380649e-23 * 300.15 * 80e3) * 1e9
    assert float(figures["with source"]) == pytest.approx(math.hypot(expected, source), rel=1e-3)
    assert (tmp_path / "noise.png").stat().st_size > 0


def test_noise_plot_garbled_or_missing_input_fails(tmp_path):
    assert run_script("plot_noise.py", tmp_path, tmp_path / "noise.png").returncode != 0
    (tmp_path / "amplifier").mkdir()
    (tmp_path / "amplifier" / "amplifier_noise.txt").write_text("1 x\n2 y\n")
    assert run_script("plot_noise.py", tmp_path, tmp_path / "noise.png").returncode != 0
