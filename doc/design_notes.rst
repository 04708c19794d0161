Design notes
============

Each entry is a failure met while the channel was built, with its cause and
the fix that the design or bench now carries. Every figure here comes from
the schematic, from the ``signoff sim`` bench and corner that it names.

Amplifier
---------

Residual offset from the folded-cascode cascodes
    cfia_tran at tt gave a residual offset of -13 to 20 uV over ten mismatch
    samples. With the mismatch of fcascode alone switched off, three of the
    samples fell from 20.1, -13.1 and 3.9 uV to under 0.3 uV, and no other
    cell moved them. The threshold mismatch of the cascodes at W = 8 um is
    outside every chopper, so it appears at the output as a baseband error.
    The cascodes are now W = 64 um in eight fingers, and the same bench gives
    about +-2.7 uV.

Gain spread from the input buffer's degenerated pair
    The 100 kOhm degeneration of buffer_in dropped 0.4 V and left the input
    device on the feedback side about 0.19 V from triode at 1 uA of bias, and
    0.06 V at 1.3 uA. The follower gain then rose above one with bias-mirror
    mismatch (1.028 in one sample, gain 101.7), and at ff, where the bias
    gives 1.5 uA, one sample reached a gain of 117.8. The tail is now 6 uA and
    the degeneration 50 kOhm. This cost noise, 40.7 to 47.1 nV/rtHz at tt.

Gain against raw offset
    The raw offset reached about three times the planned 1.5 mV at three
    sigma, and the output square reached +-0.5 V in one sample. The gain error
    grows with the square (about +0.2% at 150 mV, -3.2% at 510 mV). The
    buffer_in pairs dominate it, so they are now W = 80 um, L = 2 um. Their
    Miller capacitors had to double to 0.58 pF, because the buffer loop
    otherwise had 16 degrees of margin. The slower buffer loop lowers the
    nominal gain by 1.3%, so the R2 units are 1.8% longer than the R1 units.

A buffer loop that crossed unity three times
    The first stability bench took the phase margin at the first 0 dB
    crossing. buffer_in's loop crossed at 17.8, 25.1 and 35.5 MHz, and the
    last crossing had -2.2 degrees, so a loop reported at 81 degrees
    oscillated at 23 MHz in transient. The bench now takes the worst margin
    over every crossing of each loop.

A hidden in-phase mode of the input buffer
    cfia_tran at ss had one sample with a gain of 79.5, and the stability
    bench gave buffer_in about 3 dB of gain margin. R1 loads the two
    followers only when they move apart, so in phase their loop gain is about
    3.7 times higher. Probed on both halves at once, that mode had 32 to 44
    degrees and 3 to 5 dB of margin, which the one-sided probe hid. The pass
    current is now 5 uA, the second stage 3 uA, Rz 29 kOhm and Cc 0.97 pF,
    and the stability bench probes each buffer in both modes and prints
    every loop's gain margin. Both modes keep at least 51.8 degrees and
    12.6 dB at tt, ss and ff.

Current balance at the fold
    Seed 9 of cfia_tran at ss put outp and outn at 0.14 V. The top sources
    fell 4% short at ss because their replica diode sat at 1.1 V of vds
    against 0.23 V at the summing nodes, and the CMFB's range of +-0.5 uA
    per side saturated. A cascode from vcp now holds the replica at the
    summing nodes' vds, the replica carries 2 uA and the fixed output sink
    1.7 uA.

Feedback buffer sinks near triode
    The levels bench gave the buffer_fb sinks 16 mV of vds - vdsat at ss.
    The cascode bias resistor is now 200 kOhm, which leaves 45 mV at ss and
    66 mV at tt.

Filter
------

Holding-amplifier cascodes in triode
    The levels bench showed the folding cascodes of the drain-holding
    amplifier in triode at every corner, by 42 to 164 mV. The mirror gate
    (about 1.17 V) and two stacked PMOS cascodes did not fit under the
    resistor-loaded fold. The second cascodes are gone and the mirror is
    wider, which leaves at least 73 mV at every corner and takes the
    systematic holding error from 1.8 mV to 0.1 mV at ss.

Cascode threshold error through the fold resistor
    A threshold mismatch in the fold cascodes reached the holding loop's
    input as about dVt/(R gm), some 0.45 mV. Wider cascodes and a 930 kOhm
    load halve the loop's offset. The loop still dominates the filter
    offset, at about 0.46 mV sigma and 14 mV of output per mV.

Operating point lost at ss on a bad model bin
    In the whole sign-off run, cfia_tran at ss lost samples 3, 4 and 9,
    chain_tran at ss lost samples 3 and 4, and the function bench at ss
    stopped at its first time point, each with every node at NaN. An
    operating point of the same deck with the kit's model checks on stopped
    at the translator's cascode-bias diode MCD (W = 0.42 um, L = 20 um), whose
    model bin has a negative pclm at ss. The diode is now two W = 1 um,
    L = 20 um devices in series, whose bin keeps pclm near 0.08, and those
    samples and the function bench at ss run.

Chop clock
----------

Chop clock lost edges inside single time steps
    In the function bench at ss, phi stopped from 40 us and the channel
    never left hold. A short deck of clkgen, the sequencer and four chopper
    loads, from the same supply ramp at reltol = 1e-3, showed why. At the clk
    edge at 25 us one accepted step ran from 25.00125 to 25.00200 us. Inside
    it the divider's master latch fell from 1.61 V to 0.11 V while its D
    input read the same at both ends of the step, so the divider missed the
    edge, and so did one retiming flop. With the divider's feedback held for
    20 ns by an RC it still missed every edge, so hold margin was not the
    cause. The cells keep their state on femtofarad nodes whose charge is
    below ngspice's chgtol, and step control never shortened a step across
    their switching. The old circuit also lost edges at tt under 1e-3 and at
    ff under 1e-4. The divider now keeps its two states as charge on 0.2 pF
    MIM nodes written by tristate inverters, a mux picks the phases on the
    rising edge, and pd is sampled onto MIM nodes so that the clock gate
    changes only while clk is low and no runt pulse is possible. A nor2_1
    with tied inputs balances the mux's edges. The clock bench counts phase
    edges over a supply ramp and two pd releases, one 1 ns from a clk edge,
    and its edge error is 0 at tt, ss and ff under both tolerances. Because
    the divider nodes are dynamic, clk must keep running while pd is low.

Sequencer reset inside one time step
    At ss the channel went back to hold while pd stayed low: in the function
    bench at hold_cycles 15 at 2.075 ms, at +2 mV full scale at 0.55 ms and
    0.78 ms, and after the second wake-up of the rewake bench at 2.2 ms.
    A probe of the sequencer showed every flop fall to its reset state within
    one accepted step of 0.65 ns at a clk edge, before phi had moved and with
    no input of the sequencer changing, so no race or reset explains it. The
    nets carried 2 fF, so the charge that a flop moves was under ngspice's
    chgtol, and step control did not see it. With 20 fF on each net the
    same +2 mV deck held its state to its end, and the converter now loads
    every sequencer net with 20 fF. The routed sequencer's extraction will
    replace these loads.

Layout
------

Resistor length in Magic's extraction
    The first rarray extraction gave every unit 0.16 um more than drawn,
    because Magic counts 0.08 um of each contact head into the body. The
    script now draws each body 0.16 um short, and the extracted lengths
    equal the schematic's (88.83 and 90.46 um).

Latch-up distance in a widened input pair
    With the buffer_in pairs tried at W = 120 um in two rows, Magic reported
    52 LU.3 errors, because taps sat only above and below the rows. Each
    input well now has a tap ring, whose side contacts stop 0.3 um short of
    the strips to keep licon.2.

Finger counts that do not tile
    W = 100 um in ten fingers gives ten fingers a row, which the ABBA
    pattern cannot tile, and the drawing joined the wrong strips (LVS
    failed). The buffer_in script now stops on such counts.

Open failures
-------------

These were met in the whole run of ``signoff run signoff/shrewchop.toml``
and are not mended yet. Each stands in ``signoff/pending``. The filter
offset at ss (25.47 mV) is covered under Filter above.

Chop clock stops in the function bench
    In the function bench at ss, out stays at vref for the whole 2.1 ms and
    the channel gain reads 0.0004. A probe run of the same deck showed phi
    stuck high from 40 us, so the sequencer never counts. clkgen and the
    sequencer alone, from the same supply ramp at ss, release hold at 115 us
    under the project's reltol of 1e-4 and never release it under the
    function bench's 1e-3. The function bench at 1e-4 (run once outside CI)
    then works at ss (gain 97.3, wake-up 846 us) and gives 106.1 at ff, but
    at tt its output collapses near 1.95 ms (gain 63.9). The fault therefore
    follows the simulator's steps rather than one corner. The retiming flops
    of clkgen sample the divider on the same clock edge that moves it, and
    that race is the first suspect. It is not mended yet, so the recorded
    run stays the one at 1e-3.

Amplifier outliers at ss
    cfia_tran at ss has one sample with a gain of 79.5 and another with a
    residual offset of -18.5 uV, while the other samples stay near the tt
    figures. buffer_in has only about 3 dB of gain margin near 25 to 28 MHz
    at ss, which is the first suspect.

Channel gain at ff
    The function bench gives a channel gain of 106.0 at ff, while cfia_tran
    gives 100.4 to 101.2 there, so about 5% comes from the filter or from the
    output common mode, which sits 98 mV above vocm at ff.

Benches and build
-----------------

Channel benches ran past the 30-minute limit
    The first function bench (2.1 ms of the whole channel, started from a DC
    operating point with pd high, where the amplifier's nodes float) had not
    finished after 30 minutes at tt, nor after 20 minutes with a print step
    of 100 ns instead of 20 ns. It now starts from zero on every node with a
    supply ramp and pd high (``uic``), as the chip powers up, and runs at
    reltol = 1e-3, which brings it to about 20 minutes at tt. The share of
    each change was not measured apart. The powerdown bench starts the same
    way.

Trapezoidal ringing in long settling runs
    A 1.5 ms settling transient left a 0.5 mV step-to-step ringing on the
    buffer nodes under trapezoidal integration, which corrupted a last-point
    sample. The levels bench uses Gear integration.

Sequencer netlist failed Yosys's check
    ``check -assert`` reported ``hold`` and ``ready`` as undriven, because the
    mapped cells were unknown modules whose pin directions Yosys could not
    see. The synthesis script now reads the cell library with
    ``read_liberty -lib`` first.

Supply parameter inside ``.control``
    ``{vdd}`` is replaced in the netlist but not inside ``.control``, so a
    threshold written as ``{vdd}/2`` there fails. Benches take the supply
    from ``v(vdd)`` instead.

Operating point at ss, -40 C, 1.62 V
------------------------------------

``make levels`` (``signoff sim benches/levels.toml levels --corner ss``)
runs the channel with +2 mV across the thermopile, pd and hold low and the
clock stopped with phi low, and prints each level of the plan and the
vds - vdsat margin of every device that must stay saturated. The table gives
that run on the present design at ss, and for comparison at tt and ff
(``LEVELS_CORNER=tt`` and ``ff``). The plan's levels are those of ss.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Node
     - Plan at ss
     - ss
     - tt
     - ff
     - Fits
   * - inp, inn
     - 0.30 V
     - 0.301, 0.299 V
     - 0.301, 0.299 V
     - 0.301, 0.299 V
     - yes
   * - R1 ends (sink margin)
     - 0.30 V, saturated
     - 0.299, 0.301 V (175 mV)
     - 0.298, 0.300 V (118 mV)
     - 0.298, 0.300 V (58 mV)
     - yes
   * - buffer_in tails (margin)
     - about 1.47 V, 0.15 V kept
     - 1.420 V (131 mV)
     - 1.309 V (396 mV)
     - 1.219 V (641 mV)
     - yes, 19 mV short of 0.15 V at ss
   * - buffer_in pass gates
     - about 0.9 V
     - 0.862, 0.874 V
     - 0.811, 0.821 V
     - 0.771, 0.780 V
     - yes
   * - summing nodes x (top sources)
     - vdd - 0.25 V
     - 1.393 V (110 mV)
     - 1.459 V (178 mV)
     - 1.525 V (246 mV)
     - yes, 23 mV above the plan at ss
   * - outp, outn
     - vocm +- 0.175 V
     - 0.505, 0.303 V
     - 0.597, 0.395 V
     - 0.694, 0.490 V
     - yes
   * - vocm, R2 centre tap
     - 0.40 V
     - 0.404, 0.404 V
     - 0.449, 0.496 V
     - 0.494, 0.592 V
     - no, the common mode sits 47 mV above vocm at tt and 98 mV at ff
   * - output sinks, cascode
     - saturated
     - 110 mV, 106 mV
     - 134 mV, 129 mV
     - 158 mV, 153 mV
     - yes
   * - buffer_fb tails
     - up to 1.47 V
     - 1.239, 1.438 V
     - 1.247, 1.446 V
     - 1.286, 1.485 V
     - yes
   * - buffer_fb sinks
     - saturated
     - 16 mV
     - 22 mV
     - 28 mV
     - no, too thin
   * - filter gates
     - 0.125 V to 0.575 V
     - 0.303 V to 0.556 V
     - 0.350 V to 0.597 V
     - 0.490 V to 0.694 V
     - yes at ss, where the window is set
   * - out (mirror margin)
     - up to 0.575 V
     - 0.556 V (76 mV)
     - 0.552 V (93 mV)
     - 0.555 V (112 mV)
     - yes
   * - triode drains - vcref
     - 0
     - 0.1 mV
     - 0.0 mV
     - -0.3 mV
     - yes
   * - VC
     - about 0.086 V
     - 0.073 V
     - 0.104 V
     - 0.136 V
     - no, 16% low at ss
   * - triode margin
     - above 30 mV
     - 329 mV or more
     - 661 mV or more
     - 919 mV or more
     - yes

Three levels do not fit, and each stands in ``signoff/pending`` until it is
mended: the output common mode drifts above vocm towards ff, the buffer_fb
sinks keep too little vds - vdsat, and VC is 16% low at ss. The first run
of this bench, before the amplifier changes above, found the amplifier
latched at ff (outp and outn at 1.848 V, R1 ends near 0 V). The present
design no longer latches there.
