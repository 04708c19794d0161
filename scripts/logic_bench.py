#!/usr/bin/env python3
"""Sequencer logic bench."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
NETLIST = ROOT / "build" / "logic" / "sequencer.v"
NETLIST_SOURCES = [RTL, ROOT / "scripts" / "synth_sequencer.tcl"]
FUNCTION_TB = ROOT / "benches" / "logic" / "sequencer_tb.sv"
RESET_TB = ROOT / "benches" / "logic" / "sequencer_reset_tb.sv"

# Each testbench with the figure it ends on
TESTBENCHES = [
    ("function", FUNCTION_TB, "sequencer_tb", "failures"),
    ("reset", RESET_TB, "sequencer_reset_tb", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def read_count(text, name):
    """Return the count that a testbench log gives on its one 'name = N' line."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def total(counts):
    """Add the counts of the RTL and netlist runs of one testbench."""
    if not counts:
        raise BenchError("no run to add up")
    return sum(counts)


def cell_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]


def check_inputs():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    for path in [RTL, NETLIST, FUNCTION_TB, RESET_TB, *cell_models()]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    # Refuse a netlist older than its sources, because it would test a design
    # that is no longer there
    built = NETLIST.stat().st_mtime
    for source in NETLIST_SOURCES:
        if source.stat().st_mtime > built:
            raise BenchError(f"{NETLIST} is older than {source}, run make logic")


def compile_image(name, testbench, top, view, out):
    image = out / f"{name}_{view}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), str(testbench)]
    if view == "netlist":
        command[1:1] = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-DNETLIST"]
        command += [str(NETLIST)] + [str(path) for path in cell_models()]
    else:
        command += [str(RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name} ({view}):\n{result.stdout}{result.stderr}")
    return image


def run_image(image, log):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {image.name}, see {log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")))
    args = parser.parse_args(argv)

    try:
        check_inputs()
        args.out.mkdir(parents=True, exist_ok=True)
        figures = {}
        for name, testbench, top, figure in TESTBENCHES:
            counts = []
            for view in ("rtl", "netlist"):
                image = compile_image(name, testbench, top, view, args.out)
                log = args.out / f"{name}_{view}.log"
                text = run_image(image, log)

                # Pass on each miss as the testbench found it
                for line in text.splitlines():
                    if line.startswith(("FAIL", "UNKNOWN")):
                        print(f"{view}: {line}")
                count = read_count(text, figure)
                print(f"{name} testbench on the {view}: {count} {figure.replace('_', ' ')}", flush=True)
                counts.append(count)
            figures[figure] = total(counts)
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
