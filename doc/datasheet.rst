shrewchop datasheet
===================

shrewchop is a chopper-stabilised readout channel for the thermopile of a
duty-cycled thermal gas-flow meter, built on SKY130 (sky130A) with 1.8 V
devices. It amplifies the thermopile voltage by 100 with an input-referred
noise of 60 nV/rtHz or better, low-pass filters it at 2 kHz and delivers it
single-ended around a reference pin. A small sequencer holds the filter while
the channel wakes up and then asserts ready.

The channel ports the chopped current-feedback instrumentation amplifier and
the Gm-C filter of "Description of the differential readout chain and design
of the Gm-C filter", chapter 3 of a university thesis in Italian (title in
translation). The reference design runs on a 3.3 V process. shrewchop keeps
its architecture: transmission-gate choppers at the input and in the
feedback path, two active-load PMOS differential buffers that force the input
across R1 and the fed-back output across a matched R2, a demodulator at the
low-impedance nodes of a folded-cascode output stage, common-mode feedback
that senses the centre of R2, and a second-order Butterworth filter of
four-input transconductors whose triode pairs have their drain-source voltage
held by buffers. The filter also converts the fully differential signal to a
single-ended output, as in the reference.

Changes from the reference design
---------------------------------

Each change below follows from the 1.62 V minimum supply of the 1.8 V
devices or from the meter's duty cycle. Sections named are those of the
reference chapter, in translation.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Change
     - Reference design
     - shrewchop and the reason
   * - Input common mode
     - 2 V, lowered to 1.2 V to reach a 2.5 V supply (section "Supply
       voltage sweeps of the chopper")
     - 0.3 V. The input buffers use pfet_01v8 pairs, whose threshold reaches
       about 1.15 V at ss and -40 C. A low gate keeps the tail source
       saturated at 1.62 V, with its node near 1.47 V.
   * - Stack height
     - The top mirror of the output stage is cascoded, and the chain stops
       working below 2.9 V with the original common modes (section "Supply
       voltage sweeps of the chopper")
     - The top sources of the folded cascode are single devices, and each
       output branch holds one PMOS and one NMOS cascode. The summing nodes
       sit 0.25 V below vdd at 1.62 V, which leaves room for one source
       device and not for a cascoded mirror.
   * - Filter capacitors
     - About 100 pF of filter capacitance for a 1 kHz pole (section
       "Transconductance estimate and input range")
     - C1 and C2 of about 30 pF each, built from the kit's cap_mim_m3_1. The
       MIM capacitor is linear over the filter's swing and has no bias
       dependence, unlike a gate capacitor, and its 2 fF/um2 keeps 60 pF
       small.
   * - Chop frequency
     - 20 kHz, chosen against 80 kHz from the noise density (section
       "Baseband input-referred noise under chopping")
     - 100 kHz, from a 200 kHz pin clock divided by two. The unchopped
       amplifier's 1/f corner lies near 27 kHz in SKY130 (model bench at tt
       on ebf2b10), so a 100 kHz chop places its odd harmonics on the white
       floor. The sequencer's hold also counts chop cycles and stays short.
   * - Cutoff frequency
     - 1 kHz (section "Filter design")
     - 2 kHz, for a fast wake-up. The output must settle to 1% within 1 ms
       of power-down release. A second-order Butterworth step settles to 1%
       in about 1.1 periods of its cutoff, 0.77 ms by calculation at
       1.45 kHz, the lowest cutoff of the project's runs (ss, 85 C,
       1.62 V), so a 1 kHz filter would need about 1.1 ms alone.

The gain is 100, set by the ratio of R2 to R1 in one common-centroid array of
twenty res_high_po units, where the reference characterises a gain
near 500 (section "Characterisation of the chopper").

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - chopper
     - Four transmission gates, clocked by the phases phi and phib. It is used
       four times: input modulator, feedback modulator, demodulator and sink
       chopper. The cell is drawn common-centroid.
   * - buffer_in
     - Two active-load pfet_01v8 OTAs, each driving an nfet_01v8_lvt pass
       device whose source is one end of R1. It forces the chopped input
       across R1 and delivers vin/R1 at the pass drains. The cell is drawn.
   * - buffer_fb
     - The same topology with a pfet_01v8_lvt pair, because its inputs sit at
       the output level. It forces the chopped output across R2. The cell is
       drawn.
   * - rarray
     - Twenty res_high_po units, common-centroid with dummies. R1 is ten in
       parallel (10 kOhm) and R2 ten in series (1 MOhm), with a centre tap
       for the common-mode feedback. The R2 units are 1.8% shorter than the
       R1 units, which centres the gain against the buffers' settling loss
       at the chop edges. The cell is drawn.
   * - fcascode and cmfb
     - Folded-cascode output stage with the demodulator at its summing nodes
       and the output sinks inside their own chopper. The common-mode
       feedback senses the centre of R2 against a divider of vdd.
   * - filter
     - A 20 MOhm RC that averages the chop square, a translator (dda) that
       refers the amplifier output to vref, and two four-input
       transconductors (gm4) with C1 and C2. The triode pairs' sources sit on
       a rail held at vref plus one triode device's gate-source voltage.
       Transmission gates hold both capacitors at vref while hold is high.
   * - bias
     - Beta multiplier of the triode devices' type, with start-up and
       power-down. The triode voltage is the drop of its current across a
       p+ poly resistor in the filter, so the cutoff tracks R and C. The p+
       poly's temperature coefficient, higher than that of the core's
       res_high_po, takes back part of the cutoff's fall with temperature.
   * - clkgen
     - sky130_fd_sc_hd cells that divide clk by two into phi and phib and
       stop them while pd is high.
   * - sequencer
     - SystemVerilog on sky130_fd_sc_hd. It holds the filter for hc0 to hc3
       chop cycles after pd falls, then asserts ready (see the sequencer's
       own document).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - Thermopile, 0.3 V common mode, +-2 mV full scale
   * - clk
     - input
     - 200 kHz clock. It is divided by two, so its duty cycle does not reach
       the choppers
   * - pd
     - input
     - Power-down, active high. It must be high while vdd ramps, because
       there is no power-on reset
   * - hc0 to hc3
     - input
     - Hold length in chop cycles after pd falls, 5 to 15. Values under 5
       hold for 5 cycles, and a change takes effect at the next phi edge (see
       the sequencer's own document). The benches use 8
   * - vref
     - input
     - Output reference, 0.34 V to 0.36 V
   * - out
     - output
     - vref + 100 (inp - inn), filtered. Load at most 5 pF, with no DC
       current
   * - ready
     - output
     - High once the filter hold has ended
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Sign-off corners
   * - Supply vdd
     - 1.62 V to 1.98 V
     - 1.62 V (ss), 1.8 V (tt), 1.98 V (ff)
   * - Temperature
     - -40 C to 85 C
     - -40 C (ss), 27 C (tt), 85 C (ff)
   * - Source resistance
     - 40 kOhm on each input
     - 40 kOhm
   * - Input common mode
     - 0.3 V
     - 0.3 V
   * - Differential input
     - +-2 mV full scale
     - +-1 mV, and +-2 mV outside sign-off
   * - clk
     - 200 kHz
     - 200 kHz, 2 ns edges
   * - vref
     - 0.34 V to 0.36 V
     - 0.35 V
   * - Load on out
     - at most 5 pF, no DC current
     - unloaded and 5 pF

The kit's resistors and cap_mim_m3_1 are at their high values at ss and at
their low values at ff.

Operation
---------

Hold pd high while vdd ramps. While pd is high, the bias, the amplifier and
the chop clock are off, out rests at vref and ready is low.

When you release pd, the bias starts within a microsecond and the chopped
amplifier settles within the hold. The sequencer keeps both filter
capacitors at vref for the number of chop cycles set on hc0 to hc3 (8 cycles
is 90 us to 100 us), then releases the filter and asserts ready. out then
settles to vref + 100 (inp - inn) within 1% in less than 1 ms of the pd
release at every corner. Take readings only after ready and the filter's
settling.

The output offset of the filter is removed by the meter's heater-off zero
measurement, so read the signal as the difference from that zero. Raising
pd at any time returns the channel to power-down, and the next release
starts a new hold.

Results
-------

The figures in this table are those of one whole run of the project's CI
in a clean clone of commit 2f5e6f9, whose sign-off of the channel ended in
SIGNOFF OPEN with two rows not met. They are the typical corner's (tt, 1.8 V, 27 C) unless the row
says otherwise. The source column
says whether a figure comes from the model, from the schematic (transistor
level, with junction areas and estimated wire loads) or from the extracted
layout. Every bench that contains the amplifier simulates its four drawn
cells from their extracted layouts and every other block from its
schematic, and the column names the extracted layout where the figure
depends on the drawn cells. Rows over a
mismatch run give the range of the mean plus or minus three sigma, or the
worst sample where every sample must hold.

.. list-table::
   :header-rows: 1
   :widths: 27 14 25 14 20

   * - Row
     - Limit
     - Figure
     - Source
     - Run
   * - Input-referred noise at 100 kHz, choppers held (.noise estimate)
     - at most 60 nV/rtHz
     - 47.1 nV/rtHz, met at every corner
     - extracted layout
     - CI, 2f5e6f9
   * - Residual input offset, 10 samples
     - within +-10 uV
     - -5.66 to 2.48 uV (-7.24 to 4.68 uV at ss)
     - extracted layout
     - CI, 2f5e6f9
   * - Residual input offset (stretch)
     - within +-3 uV
     - -5.66 to 2.48 uV, not met
     - extracted layout
     - CI, 2f5e6f9
   * - Amplifier gain from +-1 mV, 10 samples
     - 98 to 102
     - 99.96 to 101.16 (99.38 to 101.50 over all corners)
     - extracted layout
     - CI, 2f5e6f9
   * - Raw offset with the choppers held, 30 samples
     - within +-1.5 mV
     - -4.14 to 4.30 mV (4.33 mV at ss), not met
     - extracted layout
     - CI, 2f5e6f9
   * - Input buffer's gain error and feedback buffer's error across R2
       inside the amplifier, 30 samples
     - within +-0.3%, within +-75 mV
     - -0.06 to -0.02% and -36.7 to 41.1 mV (-0.18% at ff, 45.4 mV at
       ss)
     - extracted layout
     - CI, 2f5e6f9
   * - Gain drift, -40 C to 85 C (stretch)
     - at most 50 ppm/C
     - 52.6 ppm/C at tt, 53.5 at ss, 60.6 at ff, not met
     - extracted layout
     - CI, 2f5e6f9
   * - Filter -3 dB frequency, out unloaded and 5 pF
     - 1500 Hz to 2500 Hz
     - 1878 to 1882 Hz (1546.2 Hz at ss, 2422.8 Hz at ff)
     - schematic
     - CI, 2f5e6f9
   * - Filter -3 dB frequency at ss, -40 C, 1.98 V
     - 1500 Hz to 2500 Hz
     - 1602 Hz
     - schematic
     - CI, 2f5e6f9
   * - Filter -3 dB frequency at ss and ff, -40 C and 85 C, 1.62 V and
       1.98 V
     - 1500 Hz to 2500 Hz
     - 1445.1 Hz (ss, 85 C, 1.62 V) to 2594.0 Hz (ff, -40 C, 1.98 V), not
       met at ss, 85 C (1445.1 and 1482.3 Hz) and at ff, -40 C (2495.1 and
       2594.0 Hz)
     - schematic
     - CI, 2f5e6f9
   * - Chop ripple at out, worst of 8 samples
     - at most 1 mV p-p
     - 0.0071 mV p-p (0.0149 mV p-p at ff)
     - schematic
     - CI, 2f5e6f9
   * - Offset at out, 8 samples, read at 500 us
     - within +-25 mV
     - -5.25 to 7.56 mV (-7.23 to 9.07 mV at ss)
     - schematic
     - CI, 2f5e6f9
   * - Wake-up from pd release with 1 mV, to 1%
     - at most 1000 us
     - 707.4 us (771.3 us at ss)
     - schematic
     - CI, 2f5e6f9
   * - Supply current
     - at most 200 uA at tt
     - 77.5 uA
     - schematic
     - CI, 2f5e6f9
   * - Power-down current at 85 C, ff
     - at most 1 uA
     - 0.175 uA, the mean over 50 us to 100 us after a 5 us supply ramp
       with pd high and clk running, still rising at the end of that
       record
     - schematic
     - CI, 2f5e6f9
   * - Channel gain after ready
     - 96 to 104
     - 99.83 (100.02 at ss, 100.72 at ff)
     - extracted layout
     - CI, 2f5e6f9
   * - One-sided channel gains to +1 mV and to -1 mV
     - 96 to 104, within 1% of each other
     - 100.15 and 100.10, 0.04% apart (0.14% at ss)
     - extracted layout
     - CI, 2f5e6f9
   * - Phase margin of every loop
     - at least 45 degrees
     - 51.5 degrees least, buffer_in at ff
     - extracted layout
     - CI, 2f5e6f9
   * - Gain margin of every loop
     - at least 10 dB
     - 11.7 dB least, buffer_in at ff
     - extracted layout
     - CI, 2f5e6f9
   * - Bias start-up from pd release
     - at most 50 us
     - 0.27 us (0.41 us at ss)
     - schematic
     - CI, 2f5e6f9
   * - Chop phase edges lost over a supply ramp and two pd releases
     - 0
     - 0
     - schematic
     - CI, 2f5e6f9
   * - Chop phase duty error, clk at 45% and 55%
     - at most 0.1 ns
     - 0.01 ns (0.05 ns at ss)
     - schematic
     - CI, 2f5e6f9
   * - Skew between phi and phib, clk at 45% and 55%
     - at most 0.1 ns
     - 0.01 ns (0.03 ns at ss)
     - schematic
     - CI, 2f5e6f9
   * - Model gain against the transistors
     - at most 1%
     - 0.17% at tt (0.56% at ss, 0.09% at ff)
     - model, against the extracted layout
     - CI, 2f5e6f9
   * - Model gain from block runs
     - 98 to 102
     - 100.65 (100.24 at ss, 100.94 at ff)
     - model
     - CI, 2f5e6f9
   * - Sequencer bench failures and reset unknowns
     - 0
     - 0 and 0
     - RTL and synthesised netlist in Icarus
     - CI, 2f5e6f9
   * - Sequencer routing violations, setup and hold slack (slow and fast
       corners, 5% derate)
     - 0, at least 0 ns
     - 0, 999.4 ns, 0.104 ns
     - routed layout
     - CI, 2f5e6f9

Every row of the locked limits was met at tt, ss and ff in that run, and
the four planted faults were caught. Two rows that the specification also
asks for were not met: the raw offset, and the cutoff at ss with 85 C and
at ff with -40 C, which no sign-off corner runs. The cutoff follows the
kit's resistor and capacitor corners, which alone span a factor of 1.57 at
one temperature and supply against the window's 1.667. The two stretch
rows are printed and not met. The project's own open cases stand in its
pending list.

The gain drift bench runs the amplifier of the cfia_tran bench at the
corner's process and supply, once at -40 C and once at 85 C for each
polarity of a 1 mV input, and reads the mean output over the last two chop
periods of each 40 us run (tt, ss and ff in the run above). Its figure is the change of gain over the mean
gain and the 125 C span. The gain rises with temperature by about 0.66% at tt
and 0.76% at ff. The prefilter's last charge settles with about 20 us, so
the figure still creeps at 40 us. A diagnostic run at tt outside the bench,
with an 80 us record of the positive polarity, read 0.3 ppm/C more over its
last two chop periods than over those that end at 40 us, so the printed
figure reads low by about 1%. For comparison, the reference design reports a
gain that falls by about 95 ppm/C from 0 C to 80 C (section
"Characterisation of the chopper").

Plots
-----

.. figure:: filter_tt.png
   :width: 600px

   Filter response (out - vref)/(outp - outn) with out unloaded and with
   5 pF. Run of the filter_ac bench at tt in the CI run of 2f5e6f9,
   schematic filter driven by the amplifier with its drawn cells
   extracted, drawn by
   ``scripts/plot_filter.py`` from the bench's ``filter_ac_unloaded.txt``
   and ``filter_ac_5p.txt``.

.. figure:: noise_tt.png
   :width: 600px

   Input-referred noise of the amplifier. The points are the .noise
   estimate with the choppers held, the thin line the model's white and 1/f
   fit above 10 kHz, and the flat lines the model's baseband density under
   chopping at 100 kHz, without and with the thermopile's 2 x 40 kOhm. Run
   of the model bench at tt on ebf2b10, drawn by ``scripts/plot_noise.py``
   from its ``amplifier_noise.txt``. The chopped density is an estimate
   from .noise, because ngspice has no periodic noise analysis.

.. figure:: function_tt.png
   :width: 600px

   Wake-up and step response, out - vref in the function bench at tt. pd
   falls at 20 us, the filter is held at vref for eight chop cycles, then
   follows +1 mV x 100 and, from 1.3 ms, -1 mV x 100. Drawn by
   ``scripts/plot_function.py`` from the ``function.txt`` of the CI run of
   2f5e6f9, with the drawn cells extracted.

The four drawn cells are placed common-centroid with dummies. Each picture
is drawn by ``make pictures`` from the GDS that the cell's Magic script
writes, and the scripts are unchanged since the pictures were drawn at
a9b078c.

.. list-table::
   :header-rows: 0
   :widths: 25 25 25 25

   * - .. image:: layout_chopper.png
          :width: 140px
     - .. image:: layout_buffer_in.png
          :width: 140px
     - .. image:: layout_buffer_fb.png
          :width: 140px
     - .. image:: layout_rarray.png
          :width: 60px
   * - chopper
     - buffer_in
     - buffer_fb
     - R1/R2 array
