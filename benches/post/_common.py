"""Shared start-up of the bench post scripts."""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from shrewchop.measure import MeasureError  # noqa: E402


def parser(description):
    """Argument parser with the run folder option."""
    result = argparse.ArgumentParser(description=description)
    result.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    return result


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number as SPICE writes it, with an optional scale suffix (2m, 1.5k)."""
    word = text.strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    return float(word)


def run_folder(arguments):
    """The run folder, or a failure when none is given."""
    if not arguments.dir:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    folder = pathlib.Path(arguments.dir)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def report(figures):
    """Print figures as name = value lines."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a measurement and turn a MeasureError into exit status 1."""
    try:
        measure()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
