"""Channel model from block simulations, compared with the amplifier on transistors."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from shrewchop import blocks, model  # noqa: E402
from shrewchop.measure import MeasureError  # noqa: E402

DECKS = ROOT / "benches" / "model"
SOURCE_RESISTANCE = 40e3
LEVEL = 1e-3
HOLD_CYCLES = 8
BUFFER_WINDOW = (10e-6, 20e-6)
GAIN_WINDOW = (20e-6, 30e-6)
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
setcs sourcepath = ( $sourcepath '{root}' )
"""
FAILURE = re.compile(r"^\s*error\b|\berror:|timestep too small|simulation interrupted",
                     re.IGNORECASE | re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set; run this through signoff")
    return value


def simulate(name, folder, header, netlist):
    """Run one deck of benches/model in its own folder and return its CPU seconds."""
    deck = (DECKS / f"{name}.sp").read_text().splitlines()
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    text = "\n".join([deck[0], f".include {header}", f".include {netlist}"] + deck[1:]) + "\n"
    (run / "run.sp").write_text(text)
    print(f"running {name} in {run}", flush=True)
    started = os.times()
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    finished = os.times()
    seconds = (finished.children_user - started.children_user
               + finished.children_system - started.children_system)
    output = (run / "run.log").read_text(errors="replace")
    if result.returncode != 0 or FAILURE.search(output):
        raise MeasureError(f"{name} failed, see {run / 'run.log'}")
    print(f"{name} took {seconds:.1f} CPU seconds", flush=True)
    return run, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decks", default="rarray,buffers,amplifier,gain",
                        help="decks to run (default: all)")
    arguments = parser.parse_args()
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))

    # Simulate the blocks and the amplifier
    runs = {}
    total = 0.0
    for name in arguments.decks.split(","):
        runs[name], seconds = simulate(name, folder, header, netlist)
        total += seconds

    # Take the parameters
    r1 = blocks.read_printed(runs["rarray"] / "run.log", "r1_ohm")
    r2 = blocks.read_printed(runs["rarray"] / "run.log", "r2_ohm")
    buffers = blocks.buffer_parameters(runs["buffers"], vdd, LEVEL, SOURCE_RESISTANCE,
                                       BUFFER_WINDOW)
    capacitances = blocks.switched_capacitances(buffers, r1, r2)
    loop_gain = blocks.read_printed(runs["amplifier"] / "run.log", "loop_gain")
    frequency, _, response = blocks.load_ac(runs["amplifier"] / "amplifier_ac.txt")
    noise_frequency, noise_density = blocks.load_noise(runs["amplifier"] / "amplifier_noise.txt")
    transistors = blocks.transistor_gain(runs["gain"], vdd, LEVEL, GAIN_WINDOW)
    chop = buffers["chop_frequency"]

    # Amplifier gain
    parameters = dict(buffers, **capacitances, r1=r1, r2=r2, loop_gain=loop_gain,
                      source_resistance=SOURCE_RESISTANCE)
    gain, factors = model.amplifier_gain(parameters)
    error = abs(gain / transistors["gain"] - 1) * 100

    # Offset, noise and ripple
    offset = model.residual_offset(chop, buffers["charge_mismatch"], SOURCE_RESISTANCE)
    white, corner = model.fit_flicker(noise_frequency, noise_density)
    amplifier_density = model.chopped_density(white, corner, chop)
    total_density = math.hypot(amplifier_density,
                               model.source_density(SOURCE_RESISTANCE, temperature))
    record, rate = model.noise_record(total_density)
    band = model.band_noise(record, rate)
    ripple = model.chop_ripple(abs(transistors["square_amplitude"]), chop, frequency, response)

    # Filter and wake-up
    f3db = model.cutoff(frequency, response)
    times = [step * 1e-6 for step in range(0, 1500)]
    step = model.step_response(frequency, response, times)
    settling = model.settling_after(times, step)
    wake = model.wakeup(chop, HOLD_CYCLES, settling)

    figures = {
        "gain_error_pct": error,
        "model_gain": gain,
        "transistor_gain": transistors["gain"],
        "channel_gain": gain * abs(response[0]),
        "resistor_ratio": factors["resistor_ratio"],
        "input_follower_gain": buffers["input_follower_gain"],
        "feedback_follower_gain": buffers["feedback_follower_gain"],
        "source_settling": factors["source_settling"],
        "input_capacitance_ff": buffers["input_capacitance"] * 1e15,
        "r1_capacitance_ff": capacitances["r1_capacitance"] * 1e15,
        "r2_capacitance_ff": capacitances["r2_capacitance"] * 1e15,
        "feedback_capacitance_ff": buffers["feedback_capacitance"] * 1e15,
        "loop_gain": loop_gain,
        "chop_khz": chop * 1e-3,
        "charge_mismatch_fc": buffers["charge_mismatch"] * 1e15,
        "residual_offset_uv": offset * 1e6,
        "white_noise_nv": white * 1e9,
        "flicker_corner_khz": corner * 1e-3,
        "chopped_noise_nv": amplifier_density * 1e9,
        "noise_0p1_10_nv": band * 1e9,
        "ripple_mvpp": ripple * 1e3,
        "f3db_hz": f3db,
        "wake_us": wake * 1e6,
        "cpu_s": total,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
