# shrewchop

shrewchop is a chopper-stabilised readout channel for the thermopile of a
duty-cycled thermal gas-flow meter, on SKY130 (sky130A, 1.8 V devices). It
amplifies the thermopile voltage by 100 with an input-referred noise of
60 nV/√Hz or better, filters it with a second-order Butterworth Gm-C low-pass
at 2 kHz and delivers it single-ended around a reference pin. It runs from
1.62 V to 1.98 V and from -40 °C to 85 °C.

The amplifier is a chopped current-feedback instrumentation amplifier (CFIA).
Transmission-gate choppers at 100 kHz modulate the input and the fed-back
output ahead of two buffers that force them across a matched R1 and R2, and
the difference of the two currents is demodulated at the low-impedance nodes
of a folded-cascode output stage. The design ports the amplifier and filter of
"Description of the differential readout chain and design of the Gm-C filter"
(chapter 3 of a university thesis in Italian, title in translation) from a
3.3 V process to the 1.8 V devices of SKY130.

```
 thermopile     ┌─────────┐   ┌───────────┐ vin/R1  ┌─────────┐   ┌───────────┐ outp  ┌──────────────┐
 inp ─40 kΩ─┬──►│ chopper ├──►│ buffer_in ├───┬────►│ chopper ├──►│ fcascode  ├──┬───►│ filter       ├──► out
 inn ─40 kΩ─┘   │  (mod)  │   │   + R1    │   │ x   │ (demod) │ s │ + chopper │  │outn│ 2 × gm4,     │
                └─────────┘   └───────────┘   │     └─────────┘   │ + cmfb    │  │    │ C1, C2 30 pF │◄── vref, hold
                ┌─────────┐   ┌───────────┐   │                   └───────────┘  │    └──────────────┘
           ┌───►│ chopper ├──►│ buffer_fb ├───┘ vout/R2                          │
           │    │  (fb)   │   │   + R2    │                                      │
           │    └─────────┘   └───────────┘                                      │
           └─────────────────────────────────────────────────────────────────────┘
 bias (beta multiplier with start-up and pd) feeds every block. clkgen divides clk by two
 into phi and phib. The sequencer holds the filter at vref after pd falls, then asserts ready.
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | Thermopile, 0.3 V common mode, ±2 mV full scale |
| clk | input | 200 kHz clock. It is divided by two, so its duty cycle does not reach the choppers |
| pd | input | Power-down, active high. It must be high while vdd ramps, because there is no power-on reset |
| hc0 to hc3 | input | Hold length in chop cycles after pd falls, 5 to 15. Values under 5 hold for 5 cycles, and a change takes effect at the next phi edge (`doc/sequencer.rst`). The benches use 8 |
| vref | input | Output reference, 0.34 V to 0.36 V |
| out | output | vref + 100 (inp - inn), filtered. Load at most 5 pF, with no DC current |
| ready | output | High once the filter hold has ended |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Results

The four drawn cells (chopper, buffer_in, buffer_fb and the R1/R2 array) are
simulated from their Magic layouts, extracted with capacitance, and every
other block from its schematic (transistor level, with junction areas and
estimated wire loads). The figures come from one whole run of `.ci/run` in a
clean clone of commit 2f5e6f9 with an empty HOME, at the typical corner (tt,
1.8 V, 27 °C) unless the row says otherwise. That run exited 0. The
channel's sign-off ended in SIGNOFF OPEN: 42 of its 44 rows passed, the two
that did not (the raw offset and the cutoff at the temperature ends) are on
the pending list, and all three planted circuit and logic faults were
caught. Each drawn cell's own configuration ended in SIGNOFF PASS. Rows over
a mismatch run give the mean plus or minus three sigma, or the worst sample
where every sample must hold. Rows marked "extracted" depend on the drawn
cells. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the same
table as a user guide.

| Row | Limit | Figure at tt | Bench | Status |
|---|---|---|---|---|
| Input-referred noise at 100 kHz, choppers held (.noise estimate) | at most 60 nV/√Hz | 47.1 nV/√Hz (extracted) | noise | met at every corner |
| Residual input offset, 10 samples | within ±10 µV | -5.66 to 2.48 µV (extracted) | cfia_tran | met at every corner (-7.24 to 4.68 µV at ss) |
| Amplifier gain from ±1 mV, 10 samples | 98 to 102 | 99.96 to 101.16 (extracted) | cfia_tran | met at every corner (99.38 to 101.50 over all three) |
| Raw offset with the choppers held, 30 samples (project row) | within ±1.5 mV | -4.14 to 4.30 mV (extracted) | held | not met (4.33 mV at ss), pending |
| Input buffer's gain error and feedback buffer's error in the whole amplifier, 30 samples (project rows) | within ±0.3%, within ±75 mV | -0.06 to -0.02%, -36.7 to 41.1 mV (extracted) | held | met at every corner (-0.18% at ff, 45.4 mV at ss) |
| Filter -3 dB frequency, out unloaded and 5 pF | 1500 Hz to 2500 Hz | 1878 to 1882 Hz | filter_ac | met at tt, ss and ff (1546.2 Hz at ss, 2422.8 Hz at ff) |
| Filter -3 dB frequency at ss, -40 °C, 1.98 V (project row) | 1500 Hz to 2500 Hz | 1602 Hz (ss, 1.98 V) | filter_ac | met |
| Filter -3 dB frequency at ss and ff, -40 °C and 85 °C, 1.62 V and 1.98 V (project row) | 1500 Hz to 2500 Hz | 1445.1 Hz (ss, 85 °C, 1.62 V) to 2594.0 Hz (ff, -40 °C, 1.98 V) | filter_ac | not met at ss, 85 °C (1445.1 and 1482.3 Hz) and at ff, -40 °C (2495.1 and 2594.0 Hz), pending |
| Chop ripple at out, worst of 8 samples | at most 1 mV p-p | 0.0071 mV p-p | chain_tran | met at every corner (0.0149 mV at ff) |
| Offset at out, 8 samples, read at 500 µs | within ±25 mV | -5.25 to 7.56 mV | chain_tran | met at every corner (-7.23 to 9.07 mV at ss) |
| Wake-up from pd release with 1 mV, to 1% | at most 1000 µs | 707.4 µs | function | met at every corner (771.3 µs at ss) |
| Supply current | at most 200 µA at tt | 77.5 µA | function | met |
| Power-down current at 85 °C, ff | at most 1 µA | 0.175 µA at ff, the mean over 50 µs to 100 µs after a 5 µs supply ramp with pd high and clk running, still rising at the end of that record | powerdown | met |
| Channel gain after ready, every corner | 96 to 104 | 99.83 (extracted) | function | met at every corner (100.02 at ss, 100.72 at ff) |
| One-sided channel gains, to +1 mV and to -1 mV (project rows) | 96 to 104, within 1% of each other | 100.15 and 100.10, 0.04% apart (extracted) | transfer | met at every corner (0.14% at ss) |
| Phase margin of every loop (CFIA, CMFB, both buffers in both modes, holding loops, translator, source rail) | at least 45° | 51.5° least, buffer_in at ff | stability | met at every corner |
| Gain margin of every loop (project rows) | at least 10 dB | 11.7 dB least, buffer_in at ff | stability | met at every corner |
| Bias start-up from pd release | at most 50 µs | 0.27 µs | startup | met at every corner (0.41 µs at ss) |
| Chop phase edges lost over a supply ramp and two pd releases (project row) | 0 | 0 | clock | met at every corner |
| Chop phase duty error, clk at 45% and 55% (project row) | at most 0.1 ns | 0.01 ns | clock | met at every corner (0.05 ns at ss) |
| Skew between phi and phib, clk at 45% and 55% (project row) | at most 0.1 ns | 0.01 ns | clock | met at every corner (0.03 ns at ss) |
| Model gain against the transistors | at most 1% | 0.17% (model against extracted) | model | met at every corner (0.56% at ss) |
| Model gain from block runs (project row) | 98 to 102 | 100.65 (model) | model | met at every corner |
| Sequencer bench failures, reset unknowns | 0 | 0 and 0 (RTL and synthesised netlist) | logic | met |
| Sequencer routing violations, setup and hold slack, slow and fast corners, 5% derate | 0, at least 0 ns | 0, 999.4 ns, 0.104 ns (routed layout) | flow | met |
| Gain drift, -40 °C to 85 °C (stretch) | at most 50 ppm/°C | 52.6 ppm/°C (extracted) | drift | not met (53.5 at ss, 60.6 at ff) |
| Residual input offset (stretch) | within ±3 µV | -5.66 to 2.48 µV (extracted) | cfia_tran | not met |

The cutoff follows the kit's resistor and capacitor corners, which alone
span a factor of 1.57 at one temperature and supply against the window's
1.667. It meets the window at the three sign-off corners, and it does not
at ss with 85 °C, where it falls to 1445.1 Hz, or at ff with -40 °C, where
it reaches 2594.0 Hz.

Per-corner values are left in `build/signoff/shrewchop/spec/values.csv`.
The project's own rows were added where a first cut passed the
specification's rows while failing in a way that they could not see: the
chop phases' duty and skew, the edge count, the one-sided gains, every
loop's gain margin, the raw offset and the buffers inside the whole
amplifier, the cutoff at the supply and temperature ends and the model's
own gain. Each drawn cell also has its own configuration
(`signoff/chopper.toml`, `buffer_in.toml`, `buffer_fb.toml`, `rarray.toml`)
with one row on that cell alone, and passes DRC and LVS there. Four planted
faults are applied to copies of the project by the sign-off's fault check
and were caught in that run: a swapped feedback-modulator phase
(`tests/faults/cfia_feedback_phase.patch`, by the model bench's agreement
row), R1 and R2 unit lengths swapped in the array's layout
(`tests/faults/rarray_swapped_lengths.patch`, by the model's gain row), an
off-by-one hold compare in the sequencer
(`tests/faults/sequencer_hold_compare.patch`, by the logic bench) and a
misjoined chopper track (`tests/faults/chopper_bp_column.patch`, by LVS).

![Wake-up and step response](doc/function_tt.png)

The plot shows out - vref in the function bench at tt: pd falls at 20 µs, the
filter is held at vref for eight chop cycles, then follows +1 mV × 100 and,
from 1.3 ms, -1 mV × 100. It is drawn by `scripts/plot_function.py` from the
`function.txt` of that CI run.

`signoff run signoff/shrewchop.toml` runs every bench at tt, ss
(1.62 V, -40 °C) and ff (1.98 V, 85 °C). Its last line is the verdict, and
only SIGNOFF PASS is signed off. The channel's configuration is open: the
rows and items that are not met stand in `signoff/pending` with their
figures, among them the raw offset, the cutoff at the temperature ends, the
CI time against its aim and circuit cases found outside the sign-off
corners.

## CI time

CI prints the core-seconds of each bench after the sign-off
(`scripts/bench_times.py`), as the wall time of each single-threaded run. In
the clean-clone run of 2f5e6f9 on 8 cores, `.ci/run` took 1989 s, and its
simulations added up to 14,117 core-seconds, twice the aim of 7,000 for a
2-core machine. On 2 cores of that host it would be about 118 minutes of
simulation, at the edge of CI's 120 minutes. That host is slower than the
one that ran 7c918b2, where the sign-off of that commit, without the held
bench, took about 9,800 core-seconds. chain_tran, whose deck and circuits
differ from 7c918b2 only in the filter's RC, averaged 181 s a run in the
CI run of 2f5e6f9 against 114 s in that of 7c918b2, and one run at tt took
197 s alone on the idle host of 2f5e6f9.

| Bench | Runs | Core-seconds |
|---|---|---|
| chain_tran | 24 | 4349 |
| cfia_tran | 30 | 2514 |
| function | 3 | 1675 |
| held | 90 | 1211 |
| transfer | 3 | 918 |
| clock | 3 | 869 |
| stability | 3 | 847 |
| model | 3 | 318 |
| drift | 3 | 222 |
| filter_ac | 12 | 134 |
| flow (2 threads) | 1 | 86 |
| noise, powerdown, startup, logic | 8 | 78 |
| planted faults (model bench twice, logic once, chopper LVS, their builds and extraction) | 20 | 657 |
| drawn cells' own configurations, extraction and DRC, and their extraction for the channel | 285 | 241 |
| Total printed by the script, from unrounded times | 488 | 14117 |

The channel benches run at reltol 1e-3. cfia_tran and clock keep 1e-4 by
their own option, because at 1e-3 single samples' residual offset moved by
up to 2 µV and the clock's duty error by 0.8 ns. The two-tolerance runs are
in `doc/design_notes.rst`.

## Setting up

The project needs these tools on the PATH: `signoff` (the project's sign-off
command), ngspice (with its XSPICE code models and the Icarus bridge
`ivlng`), xschem, Magic, netgen, Yosys (with read_slang built in), Icarus
Verilog, OpenROAD and OpenSTA (`sta`), the OpenROAD flow scripts under
`FLOW_HOME`, and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`). The function bench runs
the sequencer's synthesised netlist in Icarus beside the transistors of the
channel. Two commands install the rest:

```
apt-get install -y make patch
python3 -m pip install -r requirements.txt
```

## Building and checking

| Command | What it does |
|---|---|
| `make` | Netlists the leaf schematics into `build/xschem`, synthesises the sequencer onto sky130_fd_sc_hd into `build/logic` (as a SPICE netlist and as an Icarus image with the kit's cell models) and draws the core cells |
| `make test` | Runs the unit tests of the measurement scripts and the model (`python3 -m pytest -q tests`) |
| `make pictures` | Draws the layout pictures `doc/layout_*.png` from the built GDS |
| `make flow` | Places and routes the sequencer with the stock OpenROAD flow into `build/flow` (the `flow` bench runs the same script) |
| `make model-records` | Runs the channel's transfer curve from -2 mV to +2 mV on transistors at tt, ss and ff and writes the model's long spectra and one-second noise records into `build/model-records`, outside CI |
| `make signoff` | Runs `signoff run` on every configuration in `signoff/` |
| `make levels` | Prints the channel's operating point at ss, outside CI (`LEVELS_CORNER=tt` for another corner) |
| `make crossings` | Runs the block benches at the four corner crossings, the function bench at hold_cycles 5 and 15, the channel at ±2 mV full scale with vref at both ends, and a second wake-up, outside CI |
| `make layout` | Draws chopper, buffer_in, buffer_fb and the R1/R2 array in Magic from `layout/*.tcl` into `build/layout` |

While you work on a block, `signoff sim signoff/shrewchop.toml BENCH --corner tt`
runs one bench at one corner.

`.ci/run` installs what the project uses, builds everything from source,
passes the tests and runs the sign-off, printing the time of each stage and
each bench's core-seconds.
On 8 cores the CI run of commit 2f5e6f9 took 1989 s, over the 30-minute
aim. The extracted drawn cells simulate finger by finger, and the mismatch
runs of chain_tran (24 runs) and cfia_tran (30 runs) take most of the time
(see CI time above). The function bench co-simulates the sequencer's netlist
in Icarus.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: chopper, buffer_in, buffer_fb, rarray, fcascode, cmfb, gm4 (gm4core and two vdsbuf), dda, bias |
| `layout/` | Magic scripts of the drawn cells, with their plots in `doc/layout_*.png` |
| `spice/` | Hand-written levels: clkgen, cfia, filter, channel, shrewchop |
| `rtl/` | The wake-up sequencer in SystemVerilog |
| `flow/` | OpenROAD flow configuration and constraints of the sequencer |
| `benches/` | ngspice testbenches, with their Python post scripts in `benches/post/`, the model's block decks in `benches/model/` and the sequencer's Icarus testbenches in `benches/logic/` |
| `python/shrewchop/` | The channel model and the waveform measurements used by the post scripts |
| `scripts/` | Sequencer synthesis, its conversion to a SPICE netlist, and the plots |
| `tests/` | Unit tests of the scripts, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, sequencer guide, design review and design notes |
