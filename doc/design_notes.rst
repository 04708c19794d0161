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
    buffer_in pairs dominate it, so they became W = 80 um, L = 2 um (since
    resized again, under Raw offset with the choppers held). Their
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

Feedback buffer slewing at the chop edges
    The gain grew with the output square of a sample's raw offset. With a
    2.2 mV source in series with buffer_in's chopped input and no mismatch,
    the gain rose from 100.36 to 102.39 at tt and from 98.96 to 106.5 at ss.
    A 0.22 uA current between the summing nodes, which makes the same square
    without moving buffer_in, raised it by 1.5%, so the square acts after
    buffer_in. The feedback chopper steps each buffer_fb input by the whole
    output at every edge, and with 1 uA in its second stage the pass gate
    slewed (0.66 V to 1.64 V in 140 ns, with r2a overshooting to 1.03 V).
    The second-stage loads now carry 2 uA (MFA and MFB W = 16 um, MDA and
    MDB W = 4 um, each in two fingers). ``signoff sim benches/offset_gain.toml
    offset_gain --samples 0 --at vos=0,2.2m`` on the extracted layouts gives
    100.22 and 100.19 at tt, and 98.72 and 98.94 at ss.

Gain centre against the buffers' settling
    Without mismatch the amplifier gain was 98.94 at ss, 100.30 at tt and
    101.35 at ff on the schematic. After each chop edge buffer_in keeps
    0.962, 0.976 and 0.985 of its R1 voltage and buffer_fb 0.979, 0.984 and
    0.989 of its R2 voltage, and the two losses did not track. Both buffers
    are within 0.04% of settled just before each edge, and a DC run of
    rarray gives 101.815 at every corner, so neither the loop gain at DC nor
    the ratio is the cause. buffer_in cannot be made faster: its in-phase
    loop, which crosses about 2.5 times higher than its antiphase loop, sets
    its compensation. A 10 uA pass current raised the gain alike at every
    corner (100.24, 101.22 and 102.61), 15 uA starved the fold's cascodes at
    ss (96.6), and a faster first stage left the in-phase loop with 8.7 dB
    of gain margin at ff. buffer_fb is now slowed instead, so that its loss
    tracks buffer_in's: 0.49 pF Miller capacitors and a 4 uA second stage
    (MFA and MFB W = 32 um, MDA and MDB W = 8 um, each in four fingers),
    which leaves a spread of 1.09% against 2.36% without mismatch. The R2
    units are 87.26 um long (design ratio 98.2). cfia_tran on the extracted
    cells over 10 samples gives 99.57 to 100.62 at tt and 99.48 to 101.65 at
    ff as mean and three sigma, and nine samples at ss lie from 99.11 to
    99.99 (168b802). The supply current rose from 73.9 to 78.0 uA at tt.

Feedback buffer sinks near triode
    The levels bench gave the buffer_fb sinks 16 mV of vds - vdsat at ss.
    The cascode bias resistor is now 200 kOhm, which leaves 45 mV at ss and
    66 mV at tt.

Residual offset read before the prefilter settled
    cfia_tran at ss gave -12.5 uV as mean minus three sigma of 10 samples on
    the extracted cells (58f441f), and in several samples the zero reading
    was still falling (seed 7 at ss from -16.6 uV over 20 to 30 us to
    -5.5 uV over 60 to 70 us). The operating point holds the choppers still,
    so the amplifier output and the filter's 20 MOhm prefilter start at the
    static offset times 100 (0.16 V differential in seed 9 at tt). Once the
    chopping starts, the output averages to zero and the prefilter
    discharges through the amplifier output with a time constant near
    20 us, loading it by about 2% of that voltage. With the choppers held,
    an AC run shows the same load as a step in the closed-loop gain from
    102.1 at 100 Hz to 99.6 at 30 kHz, which is gone with the filter taken
    off. cfia_tran and chain_tran now start both prefilter nodes at the
    output's common mode (``.ic``), where the chopped channel settles.
    cfia_tran at ss then gives -5.79 to 4.30 uV over the same 10 samples
    (42ff42c). The same load leaves each +-1 mV reading about 0.1 to 0.3%
    low, because the level still rises by about 0.1% every 10 us at the end
    of its window.

Common-mode range and margin behind the feedback buffer
    The fixed fold sinks carried 1.5 uA against a fold current of 1.18 uA a
    side at ss, so the CMFB could lower the sink by only about 0.24 uA there,
    and one sample lost its common mode (gain 85.08 on 168b802). The CMFB
    sensed R2 through buffer_fb and crossed at 0.6 to 1.2 MHz, which gave
    pm_cmfb 47.9, 53.9 and 44.1 degrees at tt, ss and ff. Degenerating the
    sense pair alone (100 kOhm: 49.6 degrees at ff) narrowed the range, and
    gains of 78.6 and 96.8 followed in two samples. The fold sink is now
    split into a fixed 1 uA and a controlled 1 uA (MFP, MFN, MKP and MKN
    W = 8 um, L = 4 um). The sense pair has a 1 uA tail with 150 kOhm source
    degeneration, and the trim integrator carries the nominal share through
    a low-threshold device with 150 kOhm degeneration, a 1 to 2 mirror and a
    50 nA tail, so the trim sets the DC point in both directions. Without
    the degeneration of MNI the trim integrator cost about 15 degrees. The
    loop now crosses at 0.39 to 0.74 MHz. The stability bench on the
    extracted cells gives pm_cmfb 56.9, 54.4 and 56.0 degrees (gain margin
    at least 19.5 dB), and 56.0 to 57.1 degrees over four samples at ff. A
    common-mode current swept into both outputs is held from -2.0 to
    +0.25 uA at ss, against about 0 before. cfia_tran over 10 samples gives
    gains of 98.77 to 101.25 and residual offsets of -7.31 to 4.74 uV as
    mean and three sigma at every corner (9017033).

Wake-up slowed by the common-mode trim's start-up
    With the trim carrying half of the fold sink, the function bench at ss
    gave a wake-up of 1003.8 us against the 1000 us limit (803 us before).
    A probe of the same deck showed why. The trim node starts from ground at
    pd release and its 50 nA tail slews 3 pF at about 17 mV/us, so until it
    reached its 0.58 V the sinks were short, the output common mode sat at
    1.03 V and the differential output at 270 mV. The 20 MOhm prefilter
    charged to 248 mV and still held 125 mV when the hold ended at 115 us,
    and the filter overshot to 119 mV against 100 mV. The trim tail is now
    about 150 nA (MJT L = 4 um instead of 12 um), with 1 MOhm in each source
    of its pair (RJ1 and RJ2) to keep the trim's gm, and so its zero, where
    it was. A 150 nA tail without them left pm_cmfb at 42.4 degrees at ss.
    With them the stability bench gives pm_cmfb of at least 53.6 degrees at
    tt, ss and ff (schematic), and the function bench at ss a wake-up of
    791.3 us.

Raw offset with the choppers held
---------------------------------

The held bench (``signoff sim signoff/shrewchop.toml held --samples 30``)
gave the amplifier's raw offset a sigma of 1.41 mV at tt, ss and ff on
4aaa5f4, 4.33 mV at three sigma against the specification's 1.5 mV.

Each device's share was found on the schematic at tt without mismatch. A
copy of the held run folder was run once for every transistor of buffer_in,
buffer_fb, fcascode, cmfb and the bias cell, with a 1 mV source in series
with its gate, and once for every resistor, 1% longer. The change of the
raw offset is the device's slope, in mV at the input per mV of threshold or
per 1% of resistance. The kit's mismatch model varies only the threshold of
these transistors (its oxide term is commented out) and the sheet
resistance of res_high_po, so a share is the slope times the device's own
sigma from the kit's coefficients: 3.356 mV um (nfet_01v8), 5.456 mV um
(nfet_01v8_lvt), 5.856 mV um (pfet_01v8) and 10.89 mV um (pfet_01v8_lvt)
over the square root of W L, and 2.06% um over the square root of W L for
res_high_po. The shares add in root-sum-square. On 4aaa5f4 they give
1.26 mV, and 200 mismatch samples of the same schematic give 1.24 mV. The
30 locked samples read 1.41 mV, so they sit about 14% above the mean of
their own spread.

Each group below is a matched set of devices (both halves of both buffers
where the cell has them). Sigma is that of one device, and the group share
is the root-sum-square of its devices' shares.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 10 12 12

   * - Group
     - Devices on 4aaa5f4, then 7e9e5d8
     - Sigma, 4aaa5f4
     - Slope
     - Share, 4aaa5f4 (mV)
     - Share, 7e9e5d8 (mV)
   * - buffer_in input pairs
     - MIA1 to MIB2, pfet_01v8 80/2, then 160/4
     - 0.463 mV
     - 1.00
     - 0.926
     - 0.463
   * - buffer_in loads
     - MLA1 to MLB2, nfet_01v8 4/2, then 24/6
     - 1.254 mV
     - 0.25, then 0.19
     - 0.621
     - 0.104
   * - buffer_in load degeneration
     - RLA1 to RLB2, 45 kOhm 0.35 um wide, then 67 kOhm 1.41 um wide
     - 0.523%
     - 0.41, then 0.47 mV/%
     - 0.428
     - 0.097
   * - fcascode top sources
     - MTP, MTN, pfet_01v8 34/4, then 102/12
     - 0.502 mV
     - 0.39
     - 0.279
     - 0.094
   * - buffer_fb input pairs
     - MIA1 to MIB2, pfet_01v8_lvt 0.5/2, then 2/1
     - 10.89 mV
     - 0.010
     - 0.221
     - 0.157
   * - buffer_in R1-end sinks
     - MSA, MSB, nfet_01v8 10/8
     - 0.371 mV
     - 0.22
     - 0.116
     - 0.116
   * - fcascode output sinks
     - MFP, MFN, MKP, MKN, nfet_01v8 8/4
     - 0.596 mV
     - 0.09
     - 0.111
     - 0.108
   * - buffer_fb loads
     - MLA1 to MLB2, nfet_01v8 2/4
     - 1.308 mV
     - 0.028, then 0.013
     - 0.074
     - 0.033
   * - buffer_fb R2-end sinks
     - MSA, MSB, nfet_01v8 6/8
     - 0.487 mV
     - 0.086
     - 0.059
     - 0.059
   * - Every other device
     - tails, second stages, pass devices, cascodes, CMFB, bias cell
     -
     - under 0.007
     - 0.008
     - 0.006
   * - Total
     -
     -
     -
     - 1.26
     - 0.545

Widths and lengths are W/L in um. The input pairs' slope of one holds
whatever their size, because each pair's offset stands in series with the
input, and four such devices give 11.7 mV um over the square root of each
one's area. Meeting 1.5 mV at three sigma with the rest at 0.23 mV needs
about 800 um2 per input device, and 1.2 mV needs about 1,300 um2. The
loads refer to the input through the ratio of their degenerated
transconductance to the pair's, so a larger drop across the degeneration
lowers their slope, while the resistors' own share falls with their area.
Headroom at ff sets the drop: 90 kOhm left the mirror-side input devices
37 mV from triode there, and 67 kOhm with loads of 12/6 gave an input
buffer gain error of -0.31% at ff (held, three sigma, limit 0.3%). Loads
of 24/6 lower the mirror node, keep those devices 248 mV from triode at ff
and bring the error back to -0.16%.

Larger input pairs slow the input buffer. Their gates load the R1 ends and
couple the tails into the 40 kOhm inputs, so with 1,280 um2 per device the
in-phase loop had -1.1 degrees and -0.4 dB of margin at tt. The Miller
capacitors must then grow, and the amplifier's gain falls with the
buffer's settling after each chop edge, unless the feedback buffer is
slowed by the same fraction at every corner. Its pairs at 0.5/2 run in
strong inversion, so its speed moves less with the bias current than the
input buffer's, whose pairs run in weak inversion. The short 2/1 pairs
track better. Three sizings were tried, each on the schematic with
``signoff sim`` at tt, ss and ff (stability and cfia_tran without
mismatch, held over the 30 locked samples), in copies of the run folders
for the first two.

.. list-table::
   :header-rows: 1
   :widths: 20 44 36

   * - Attempt
     - Change
     - Figures
   * - 1, pairs of 1,280 um2
     - MIA1 to MIB2 320/4, loads 8/4, degeneration 67 kOhm, Miller
       capacitors 3.9 pF with 40 kOhm, buffer_fb pairs 1/2 and 0.98 pF,
       top sources 68/8
     - In-phase loop of buffer_in 51.1 degrees and 11.0 dB at ff. Gain
       92.6, 96.2 and 98.7 at ss, tt and ff (100.16, 100.50 and 100.84 on
       4aaa5f4), so the gain row would fail. Raw offset about 1.4 mV at
       three sigma from the table, after the degeneration is made wide.
       Not kept
   * - 2, pairs of 960 um2
     - MIA1 to MIB2 240/4, loads 12/6, Miller capacitors 2.9 pF with
       40 kOhm, buffer_fb pairs 1.5/2 and 0.98 pF, top sources 102/12
     - Gain 94.9, 97.5 and 99.3 at ss, tt and ff. buffer_fb gain margin
       9.3 dB at ff. Raw offset about 1.37 mV at three sigma from the
       table. Not kept
   * - 3, pairs of 640 um2 (7e9e5d8, fafc362)
     - MIA1 to MIB2 160/4, loads 24/6, degeneration 67 kOhm 1.41 um wide,
       Miller capacitors 2.4 pF with 49 kOhm; buffer_fb pairs 2/1, Miller
       capacitors 1.77 pF (16.5 um by 53.5 um) with 63 kOhm; top sources
       102/12 with their diode 24/12
     - Gain 99.24, 100.07 and 101.16 at ss, tt and ff without mismatch.
       Raw offset 1.64 mV at three sigma from the table, 1.57 mV from 200
       samples; the locked 30 samples give the figures below. Drawn and
       run in CI, then taken back (see below)

Output sinks at 16/8 and R1-end sinks at 20/16 were tried as well. The
output sinks' controlled half then loaded the CMFB's gate node fourfold and
took its phase margin at tt from 55.7 to 31.3 degrees, and the R1-end sinks
at a length of 16 um no longer fit the sink block's shared gate stripes
with the bias diodes, so both stay at their old sizes.

The held bench on fafc362 with both buffers extracted (30 locked samples,
every other block schematic) gives the raw offset as mean and three sigma:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Mean and three sigma (mV)
     - Input buffer in situ (%)
     - Feedback buffer in situ (mV)
   * - tt
     - 0.557
     - -1.82 to 1.52
     - -0.045 to -0.019
     - -39.9 to 42.6
   * - ss
     - 0.548
     - -1.78 to 1.51
     - -0.012 to -0.003
     - -41.2 to 43.8
   * - ff
     - 0.563
     - -1.84 to 1.53
     - -0.172 to -0.076
     - -37.3 to 42.2

On the schematic the same samples give a sigma of 0.64, 0.62 and 0.66 mV
(-2.07 to 1.87 mV at ff). The raw-offset row stays in ``signoff/pending``
at 1.84 mV. The chop square at the amplifier output falls from about
+-0.43 V to +-0.18 V at three sigma.

The other figures of fafc362, with both buffers extracted, are these.
cfia_tran at tt over 10 samples gives a gain of 99.24 to 101.20 and a
residual offset of -5.91 to 3.21 uV (mean and three sigma). The noise at
100 kHz is 39.2 nV/rtHz at tt, against 47.2 before, because of the larger
input pairs and top sources. The stability bench at tt, ss and ff gives
the input buffer at least 53.3 degrees and 11.0 dB (ff), the feedback
buffer 108.4 degrees and 12.3 dB, and the CMFB 48.3 degrees at ff against
54.3 on the schematic of 4aaa5f4, since its loop senses R2 through the now
slower feedback buffer. The levels bench at tt (schematic) keeps the input devices 407 mV and the
top sources 185 mV from triode. The held bench's operating point on the
schematic keeps the mirror-side input devices 248 mV and the drive-side
loads 170 mV from triode at ff, and the tails 124 mV and the top sources
121 mV at ss. The input buffer's cell was 164 um by 155 um, and the
feedback buffer's 55 um by 108 um.

The clean-clone CI run of 09432b2, with these sizes drawn and extracted,
failed two rows that the runs above did not cover. The amplifier's gain
over cfia_tran's 10 samples read 97.31 to 101.62 at ss and 100.58 to 102.03
at ff (mean and three sigma, limit 98 to 102), since the larger input gates
add switched capacitance at the chopped nodes (review finding 3) and its
share moves with the corner. The planted feedback-phase fault drove the
model bench's transistor gain to -123 at ss, which that bench refuses as
not positive, so the fault check saw an error and not a failing row. The
sizes were taken back in af19845, so the design stands at those of
4aaa5f4, with the raw offset at 4.33 mV and its row in
``signoff/pending``. Three sizings are recorded above; a fourth needs the
gain's corner spread held (for example smaller input gates with more load
degeneration, whose share the table gives) before the pairs grow again.

Filter
------

Filter gain following the amplifier's common mode
    The channel gain was 106.0 at ff while cfia_tran gave about 101, because
    the triode devices' transconductance moves with their gate voltage. The
    first pair sat at the amplifier's output common mode, 0.35 V to 0.6 V
    over the corners, and the second pair's common mode moved with out, so
    the transfer curve also bent. A DDA translator (dda) now sets the first
    pair's input to vref plus the amplifier's differential output, behind a
    20 MOhm RC that averages the chop square, so both pairs sit near vref.
    The transfer bench prints both one-sided gains, 99.87 and 99.58 at tt
    and 101.24 and 100.71 at ff.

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

Start-up pull-up in a model bin with a negative pclm
    The same model check stopped at the bias start-up pull-up (pfet_01v8,
    W = 0.42 um, L = 20 um, pclm -0.001 at ss). The 1 um bin gives the same
    fault at every L from 8 to 20 um. The pull-up is now three W = 0.8 um,
    L = 20 um devices in series, which carry 0.30, 0.16 and 0.45 uA at tt,
    ss and ff against 0.27, 0.16 and 0.42 uA before. The check then finds
    no fatal model error at tt, ss or ff, nor at ss over seeds 1 to 9.

Cutoff centred between the corners
    filter_ac gave 1910, 1503 and 2397 Hz at tt, ss and ff, within 0.2% of
    the lower limit at ss. RC in the bias cell is now 117.6 um long instead
    of 115.1 um, which raises VC by 2.2% and gives 1948, 1532 and 2443 Hz
    with 5 pF on out, 2.1% inside each limit, with peaking under 0.08 dB.

Cutoff falling with the supply
    filter_ac at ss gave 1534 Hz at 1.62 V and 1361.5 Hz at 1.98 V, and ff
    at 85 C and 1.8 V gave 2545 Hz, over the limit at a point inside the
    specification's ranges that no sign-off corner reached. The triode
    pairs' sources sat at vdd and their gates near vref, so ``|vgs|`` followed
    vdd. In a lone stack at ss, gm per volt of VC fell 14% from 1.27 V to
    1.63 V of ``|vgs|`` through mobility degradation, which the beta multiplier
    does not see. At ss above 1.9 V the start-up pull-up also outran MS3 and
    fed the core, raising VC by 14% and every bias current by about 12%.
    The triode sources and wells now sit on a rail (vtr) held by a flipped
    voltage follower at vref plus the ``|vgs|`` of one replica device at a fixed
    share of the bias current, RC is referred to that rail, and MS3 is four
    times wider. filter_ac then gives 1507.5, 1535.2 and 1562.0 Hz at ss for
    1.62, 1.8 and 1.98 V, 1901 Hz at tt, and 2357.4, 2435.8 and 2480.2 Hz at
    ff (5502efc). The passives' corners alone spread the cutoff from 0.81 to
    1.28 times its typical value, so the margins at ss and 1.62 V (0.5%) and
    at ff and 1.98 V (0.8%) cannot both grow by centring.

Source rail loop oscillating
    chain_tran at tt gave 1.35 mV p-p of chop ripple at out with no
    mismatch, against 0.012 mV before the source rail. In the same deck vtr
    oscillated at 4.3 MHz with 112 mV p-p, which also raised vtr by 14 mV.
    Opened between the replica's drain and the pass gate, the rail loop had
    54 dB of gain, two poles near 250 kHz, and -19 degrees and -7 dB of
    margin at tt. A 0.6 pF Miller capacitor from the replica's drain to vtr
    splits the poles. The stability bench now probes the rail and gives at
    least 89.7 degrees and 54.2 dB at tt, ss, ff, ss_hv, tt_rhigh and
    tt_rlow, and chain_tran gives at most 0.0084 mV p-p over 8 samples at
    tt and ss (9f5ad71).

Bias core supply dependence
    VC still rises 3.4% at ss and 1.9% at ff from 1.62 V to 1.98 V, mostly
    through the vds of MN1. Low-threshold cascodes on MN1, MN2 and MN3 cut
    this to 1.0% and 0.3%, but widened the ff-to-ss cutoff ratio at 1.8 V
    from 1.587 to 1.617 and lowered the amplifier's bias currents by 2%, so
    they were not kept.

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
    and its edge error is 0 at tt, ss and ff under both tolerances.

Divider at mid rail with the clock stopped
    In CI on 84fac67 and 12e56ea, mismatch sample 8 at ss found no operating
    point in cfia_tran or chain_tran, and ngspice's transient fallback had
    not finished after 15 and 25 minutes. A copy of the run folder ran a
    transient from zero (``uic``) normally, and its operating point converged
    at once with phi and phib driven from sources at either phase, so the
    clock generator was the cause. With clk stopped low, the divider's
    state_b is held only by its own tristate, whose input is state_b itself
    through two inversions, and the tristate's leakage drives the node
    towards its own inverse. The only DC solution is the inverter's trip
    point, with phi and phib both half on and the mux and clkbuf_16 drivers
    at mid rail. Newton reached it in the other 29 samples but not in this
    one.
    With clk stopped high the same holds for state_a. A resistive keeper (an
    inverter and about 100 kOhm, as on the sampled pd node) now holds each
    divider node at a rail, so a stopped clock leaves defined phases and no
    crowbar current. The operating point of the failing deck then converged
    in 4 s, and cfia_tran at ss (10 samples, 00bb81f) found every operating
    point, with gains of 98.30 to 100.85 and residual offsets of -7.36 to
    4.79 uV as mean and three sigma. The keeper's 20 ns time constant cannot
    flip a node within one time step, and the clock bench still counts no
    lost edge at tt, ss and ff, with a duty error of at most 0.05 ns and a
    skew of at most 0.03 ns.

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

Function bench at two tolerances
    The function bench on 42ff42c, run once at the project's reltol = 1e-4
    by ``signoff sim`` and once from a copy of each run folder at 1e-3,
    agrees well within 0.5% in gain and 5% in wake-up at every corner.

    .. list-table::
       :header-rows: 1

       * - Corner
         - Gain at 1e-4
         - Gain at 1e-3
         - Wake-up at 1e-4 (us)
         - Wake-up at 1e-3 (us)
       * - tt
         - 99.876
         - 99.864
         - 647.1
         - 647.5
       * - ss
         - 99.519
         - 99.528
         - 822.5
         - 822.5
       * - ff
         - 101.327
         - 101.307
         - 526.5
         - 526.1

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

These stand in ``signoff/pending`` and are not mended yet.

Common-mode range at ss
    At ss the fold carries only 1.18 uA a side, so with 0.62 uA in the fixed
    sinks the CMFB can remove at most 0.55 uA and holds the common mode for
    about 0.25 to 0.45 uA of extra sink current per side (a swept
    common-mode current into both outputs, schematic cells). A smaller fixed
    share would use up the trim's headroom at ff, where its gate tops out
    near 0.6 V. The fold current spreads 1 to 2.9 from ss to ff because the
    top sources less the buffer currents track the bias poorly.

Raw offset above the specification
    The held bench gives 1.84 mV at three sigma at ff with both buffers
    extracted, against 1.5 mV. Three sizings are recorded under Raw offset
    with the choppers held. Larger input pairs than 640 um2 slow the input
    buffer further, and the amplifier's gain then spreads over the corners
    by more than the gain row allows.

Feedback buffer sinks at a large square
    The R2 ends carry the amplified raw offset as DC, so one end of a
    sample with a large square sits near 0.26 V, where the cascoded sink runs
    out of vds (70 mV on the cascode at tt with 3.5 mV injected, gain 99.0
    against 100.3). Less raw offset or a sink that needs less headroom would
    mend it.

Source rail in dropout at 1.62 V
    At ff, 85 C and 1.62 V the rail sits 58 mV under vdd, the pass device is
    in triode and the rail loop's gain is -11 dB, so the stability bench
    finds no crossing and fails there. The cutoff at ff rises 3.3% from
    1.62 V to 1.8 V, partly because the pairs' ``|vgs|`` falls in dropout. A
    replica of W = 2 um leaves 0.22 V to 0.27 V of headroom at 1.62 V and
    narrows the ss-to-ff cutoff ratio from 1.645 to 1.578, but needs RC
    about 13.5% longer and leaves about 30 mV of triode margin at ff at the
    top of the window. It is not made yet.

    A second attempt (branch rail5 from 00bb81f, commit 188430a, schematic
    runs) made the replica W = 2 um, the pass W = 3 um, RC 136.7 um and the
    holding loops' C1 9.8 pF, because the lower triode overdrive sped those
    loops up to 44.9 degrees at ff. It kept 208 to 276 mV of headroom and 71
    to 141 mV of pass margin at 1.62 V at tt, ss and ff from -40 C to 85 C,
    and the rail loop 78.6 degrees and 53.6 dB at ff_lv. The cutoff spanned
    1519.7 Hz (tt_rhigh) to 2473.6 Hz (ff). It was not merged, because the
    lower rail takes vcref at ff from 1.451 V to 1.207 V, and ``make levels``
    at ff then put the holding amplifiers' output cascodes 202 mV and
    281 mV into triode. At tt with low passives, 85 C and 1.62 V the pass
    kept only 2 mV of margin, and the replica at ff and 1.98 V sat 150 mV
    in triode. A wider MPA and MPB in the holding amplifier, to raise their
    outputs, is the next attempt.

Cutoff outside the window at the temperature ends
    The sign-off corners pair ss with -40 C and ff with 85 C, where the
    cutoff's fall with temperature pulls each back toward the centre. Run
    at both temperature ends and both supply ends (filter_ac, row
    filter_f3db_temperature_ends), the design of 0a612be, with RC of
    res_high_po, gave 1346.4 Hz at ss, 85 C and 1.62 V and 2774.3 Hz at
    ff, -40 C and 1.98 V. Four factors make up the spread, each from
    filter_ac on 0a612be with out unloaded and the rest held.

    .. list-table::
       :header-rows: 1
       :widths: 50 30 20

       * - Factor
         - Cutoff
         - Ratio
       * - Passives at tt transistors, 27 C, 1.8 V, res and cap high
           against low
         - 1536.4 to 2411.2 Hz
         - 1.569
       * - Transistors at nominal passives, 27 C, 1.8 V, ss against ff
         - 1749.5 to 1993.4 Hz
         - 1.139
       * - Temperature at tt, 1.8 V, 85 C against -40 C
         - 1804.9 to 2016.1 Hz
         - 1.117
       * - Supply at ss and ff, 1.62 V against 1.98 V
         - 2.5% to 4.9% higher at 1.98 V
         - 1.025 to 1.049

    The window allows 1.667 in all, so the passives leave about 6% for the
    other three, which took about 31% on 0a612be. The transistor factor is
    the triode pairs' gm per volt of VC, which falls 6.0% at ss and rises
    1.4% at ff against tt, and VC itself, which falls 2.1% at ss and rises
    3.2% at ff with the core's current. The temperature
    factor is res_high_po's own coefficient, which the cutoff follows as
    1/R, and about 4% more from the triode pairs.

    Four changes were tried on 0a612be with the deck of filter_ac.

    1. Low-threshold cascodes (nfet_01v8_lvt, W = 8 um, L = 1 um) over MN1,
       MN2 and MN3 of the bias core, gated from MN2's diode. The transistor
       factor fell from 1.139 to 1.125 and the fall with temperature at tt
       from 10.5% to 9.0% (1921.9 Hz to 1749.0 Hz). Not taken, because the
       spread stays far outside the window and every bias current of the
       amplifier moves.
    2. The core and its output mirrors built from the triode devices' bin
       (L = 20 um with six fingers of 1 um in MP1 and each mirror, 24 in
       MP2), with R1 at 106.4 um a unit to keep the current, and the
       cascodes of change 1. The transistor factor rose to 1.214 (1722.5 Hz
       to 2091.3 Hz). Not taken.
    3. RC of p+ diffusion (res_generic_pd, 1.26 per mille/C). At
       W = 1 um, L = 600 um no run at tt, ss or ff reached an operating
       point, and narrower ones gave VC of 0.8 V or a few mV. ngspice
       disabled the resistor's junction models for too small an IKR, and
       gmin and source stepping failed. Not taken.
    4. RC of p+ poly (res_generic_po, 0.89 per mille/C), taken at
       W = 1 um. At L = 2360 um, tt and 1.62 V it gave 1951.5 Hz at
       -40 C and 1833.6 Hz at 85 C, a fall of 6.0%, and L = 2295 um
       centres the row's sixteen values between 1445.1 Hz (ss, 85 C, 1.62 V) and 2594.0 Hz
       (ff, -40 C, 1.98 V), with six outside. The sign-off corners give
       1546.2 Hz at ss and 2422.8 Hz at ff. Narrower p+ poly reads better
       in the kit: at W = 2, 1, 0.5 and 0.33 um the row's highest value over
       its lowest was 1.832, 1.793, 1.710 and 1.618. That gain comes from the
       kit's poly-CD term, which makes res_generic_po narrower at ss while
       the same term lengthens the gates and widens res_high_po, so a
       window reached at 0.33 um would rest on the sign of that term, and
       1 um was kept.

    The row stays open. The supply factor, the transistor factor and the
    rest of the fall with temperature must together lose about 7.5% before
    it can be met. Low-threshold cascodes on the core's NMOS mirror took
    about 2.4% off VC's rise with supply at ss (Bias core supply
    dependence), which alone is not enough.

One-sided gains still settling at 300 us
    The transfer bench's three runs each start from an operating point with
    the choppers held, whose gain differs from the chopped one, and the
    filter has not settled by the end of the 300 us record. Read over the
    last four chop periods before 200, 250 and 300 us on 58f441f, gain_pos
    is 99.44, 99.58 and 99.85 at tt and 99.17, 100.36 and 101.23 at ff,
    while the asymmetry moves by at most 0.3 points. An 800 us run of the
    +1 mV record at tt on 00bb81f, with the amplifier and filter nodes
    probed, shows the cause: the amplifier's output common mode, the CMFB's
    trim node and the prefilter's difference settle within 150 us, while out
    rises from 98.1 mV to a peak of 100.37 mV at 450 us and ends at 100.22 mV,
    the filter's own Butterworth step response to a 2.3% difference between
    the static and the chopped gain. At 300 us it reads 0.16% low at tt. A
    run of 700 us a record would settle it and add about 7 minutes to CI, so
    the one-sided gains carry this error and the asymmetry row is the firmer
    figure.

Corner crossings and modes
--------------------------

``make crossings`` runs, outside CI, each block's short benches at the four
crossings that the specification's ranges allow beside the sign-off corners
(ss at -40 C and 1.98 V, ff at 85 C and 1.62 V, and tt with the passives at
their high and at their low corner), cfia_tran and chain_tran there without
mismatch, and the channel's modes: the function bench at hold_cycles 5 and
15 at ss, the channel at +-2 mV full scale with vref at 0.34 V and 0.36 V
at ss and ff, and a second wake-up (rewake bench: pd raised from 1.2 to
1.4 ms). Every run below is on the schematic with the drawn cells
extracted. Those marked 4047152 have the filter's source rail and the
earlier feedback buffer; the others are on 2178f52, the design as signed
off here.

.. list-table::
   :header-rows: 1
   :widths: 34 10 22 14 20

   * - Run
     - Corner
     - Gain
     - Wake-up
     - Result
   * - function, hold_cycles 5 (4047152)
     - ss
     - 99.60
     - 974 us
     - met, 2.6% under the limit
   * - function, hold_cycles 15 (4047152)
     - ss
     - 99.41
     - 948 us
     - met
   * - +-2 mV, vref 0.34 V (4047152)
     - ss
     - 99.39
     - 901 us
     - met
   * - +-2 mV, vref 0.36 V (4047152)
     - ss
     - 99.54
     - 903 us
     - met
   * - +-2 mV, vref 0.34 V (4047152)
     - ff
     - 99.96
     - 591 us
     - met
   * - +-2 mV, vref 0.36 V (4047152)
     - ff
     - 100.72
     - 592 us
     - met
   * - rewake, second wake-up
     - tt
     - 100.24 mV before, 99.94 mV after
     - 714 us
     - met
   * - rewake, second wake-up (4047152)
     - ss
     - 98.84 mV before, 98.82 mV after
     - 874 us
     - met
   * - rewake, second wake-up
     - ff
     - 100.59 mV before, 100.61 mV after
     - 560 us
     - met

The full-scale gain at ss read 102.3 and 102.5 on de723d8, about 2.5%
above its gain from +-1 mV, with the triode pairs' sources still on vdd.
With the source rail it reads 99.39 and 99.54 against 99.52. With
hold_cycles 5 the filter is released while the amplifier is still
settling, so the wake-up is longer than with 15. Before the sequencer's
nets were loaded (5ccfd1f) the sequencer reset itself at ss and the gain
read 68.7 with hold_cycles 15.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - ss_hv
     - ff_lv
     - tt_rhigh
     - tt_rlow
   * - Noise at 100 kHz (nV/rtHz)
     - 44.5
     - 47.5
     - 50.7
     - 43.2
   * - Filter -3 dB, 5 pF (Hz)
     - 1562
     - 2357
     - 1536
     - 2403
   * - Least phase margin, loop (deg)
     - 46.3, cmfb
     - 49.7, cmfb, rail not crossing
     - 49.6, cmfb
     - 45.4, cmfb
   * - Least gain margin, loop (dB)
     - 12.2, buffer_in
     - 11.8, buffer_in
     - 12.4, buffer_in
     - 11.9, buffer_in
   * - Bias start-up (us)
     - 0.22
     - 0.37
     - 0.29
     - 0.29
   * - Chop edge error, duty, skew (ns)
     - 0, 0.015, 0.01
     - 0, 0.03, 0.03
     - 0, 0.015, 0.01
     - 0, 0.02, 0.01
   * - Power-down current (uA)
     - 0.014
     - 0.103
     - 0.030
     - 0.029
   * - One-sided gains, asymmetry
     - 99.43, 99.28, 0.15%
     - 99.71, 99.99, 0.28%
     - 99.14, 99.26, 0.13%
     - 99.81, 99.74, 0.07%
   * - cfia_tran gain, offset (uV), no mismatch
     - 99.58, -1.69
     - 100.25, -1.41
     - 100.16, -1.58
     - 99.96, -1.54
   * - chain_tran offset (mV), ripple (mV p-p), no mismatch
     - -0.02, 0.00001
     - -0.48, 0.00001
     - -0.15, 0.00000
     - -0.10, 0.00001

The chop clock ran on 42ff42c, whose clock generator is that of 2178f52.
At ff_lv the stability run fails: the filter's source rail is in dropout
there, its loop gain stays under 0 dB and no margin exists to print, so
the case stands in ``signoff/pending``. On 68384a0, before the source rail,
the cutoff at ss_hv was 1363 Hz, under the 1500 Hz limit.

Benches and build
-----------------

Channel benches ran past the 30-minute limit
    The first function bench (2.1 ms of the whole channel, started from a DC
    operating point with pd high, where the amplifier's nodes float) had not
    finished after 30 minutes at tt, nor after 20 minutes with a print step
    of 100 ns instead of 20 ns. It now starts from zero on every node with a
    supply ramp and pd high (``uic``), as the chip powers up. It first ran
    at reltol = 1e-3, about 20 minutes at tt, and now runs at the project's
    1e-4 with the KLU sparse solver, which took 970 s at tt on a loaded
    machine against 1720 s without KLU. The share of each change was not
    measured apart. The powerdown bench starts the same way.

Sequencer cells as transistors in the function bench
    With the 35 sequencer cells as transistors, the function bench took
    about 1350 s a corner in CI (58f441f), and 96 s for its first 150 us
    against 39 s with hold driven from a source. The sequencer's
    synthesised netlist now runs in Icarus through ngspice's d_cosim, with
    the kit's functional cell models, and drives hold and ready through
    1 kOhm. XSPICE cut trtol from 7 to 1 once an A device was present, which
    doubled the time points, so the bench sets xtrtol = 7. At tt the run
    took 573 s (42ff42c). Gain and wake-up agree with the transistor cells
    on 58f441f: 99.876, 99.519 and 101.327 against 99.876, 99.523 and
    101.323, and 647.1, 822.5 and 526.5 us against 647.2, 822.5 and
    526.4 us at tt, ss and ff. idd is 0.01 uA lower, the logic's own
    current. The powerdown bench keeps the transistor cells, so the
    top-level netlist still runs in CI.

Drawn cells simulated finger by finger
    The extracted netlists hold one device for each finger and dummy
    (buffer_in has 116 devices against 29 in its schematic, buffer_fb 77
    against 30), which made cfia_tran 43% slower at tt (91 s against 64 s
    for one run on a loaded machine). CI on 58f441f took 3498 s, 3068 s of
    them in the channel's benches: cfia_tran ran 30 runs of 150 to 230 s,
    chain_tran 24 runs of 310 to 470 s, and signoff started the function
    bench only once every cfia_tran and chain_tran run had started. The
    channel benches now run on KLU (cfia_tran 83 s against 114 s for one
    run at tt, with the same gain and offset to 0.01%), chain_tran releases
    hold at 20 us and stops at 700 us, and the function bench co-simulates
    the logic.

Sign-off too long for a 2-core machine
    The clean-clone CI run of 0c06f09 spent about 14,200 core-seconds in
    simulation, two hours on 2 cores. Nearly all of it was the transient
    benches, whose time goes into model evaluation: at tt one cfia_tran run
    spent 38 of its 51 s loading the matrix, over 20,700 Newton iterations
    on 3,100 accepted and 600 rejected time points, most of them at the
    edges of the 200 kHz clock in clkgen. The channel's configuration now
    runs at reltol = 1e-3 in place of 1e-4, which was taken while the old
    clock lost edges, and cfia_tran's step limit is 200 ns in place of
    20 ns. No record is shorter. Two benches keep 1e-4 by their own option,
    because their figures moved at 1e-3:

    - clock, whose duty error read 0.79 ns and skew 0.4 ns at 1e-3 against
      0.01 ns at 1e-4, with the edge count 0 at both;
    - cfia_tran, whose residual offset moved by 2.1 uV in ss sample 2 (3.85
      against 1.77 uV) and by 0.26 uV in ss sample 8, while its gain moved by
      under 0.005%. At reltol = 3e-4 sample 8 moved by 0.84 uV. At 1e-4 the
      200 ns step limit gives the old figures to 0.005 uV.

    A charge tolerance of 1e-13 C (chgtol) was tried as well. It cut
    cfia_tran's iterations from 20,700 to 12,500, but it moved ss sample 8
    from -1.62 to -8.61 uV and its gain from 99.18 to 99.68, and it pushed
    the residual offset row at ss to -11.1 uV. A probe of the chop phases in
    that sample found the same 39 edges of phi and phib with and without it,
    so the clock was not the cause. 0.1 fC is of the order of the charge
    mismatch of the input chopper that the model bench reads (0.17 to
    0.20 fC), which sets the residual offset, so no bench loosens chgtol.

    Each bench ran once at both settings (``signoff sim``, drawn cells
    extracted, other blocks schematic). The ss samples are the first two of
    the locked mismatch run.

    .. list-table::
       :header-rows: 1

       * - Bench and corner
         - Figure
         - reltol 1e-4, old deck
         - New settings
       * - cfia_tran, ss samples 1, 2 and 8
         - gain
         - 99.523, 99.874, 99.176
         - 99.523, 99.874, 99.178 (1e-4, 200 ns step)
       * - cfia_tran, ss samples 1, 2 and 8
         - vos_uv
         - -3.148, 1.771, -1.617
         - 1.773 and -1.621 for samples 2 and 8 (1e-4, 200 ns step)
       * - chain_tran, tt nominal
         - offset_mv, ripple_mvpp
         - -0.1394, 6.54e-5
         - -0.1437, 6.66e-5
       * - chain_tran, ss samples 1 and 2
         - offset_mv
         - -1.808, 4.009
         - -1.781, 4.227
       * - chain_tran, ss samples 1 and 2
         - ripple_mvpp
         - 0.00114, 0.00183
         - 0.00114, 0.00176
       * - transfer, tt
         - gain_pos, gain_neg, asymmetry
         - 100.18, 100.13, 0.05% (CI on 52a1251)
         - 100.16, 100.12, 0.046%
       * - function, tt
         - gain, wake_us
         - 99.86, 699.3 (CI on 52a1251)
         - 99.847, 699.89
       * - stability, noise, filter_ac, tt
         - every printed figure
         - as at 1e-3
         - identical to the printed digits
       * - startup, powerdown, tt
         - bias_us, ipd_ua
         - 0.293, 0.0292
         - 0.272, 0.0285

    The chain_tran offsets moved by up to 0.22 mV against a 25 mV limit,
    which is the amplifier's 2 uV times 100. The time of one run on a
    machine shared with other jobs fell from 189 to about 95 s (chain_tran
    at tt), 746 to 416 s (function at tt), 349 to 187 s (transfer at tt)
    and 136 to 153 s to 82 to 103 s (cfia_tran at ss). The feedback-phase
    fault now reruns the short model bench in place of the transfer bench.
    On a patched copy at tt, ss and ff the transistor gain of that bench
    read 1169, 1192 and 1086 against the model's 100.7, 100.2 and 100.9, so
    model_agreement fails by about 91% at each corner.

cfia_tran read the gain on the prefilter's tail
    The one-period means of cfia_tran's record still moved at the end of
    each window. After each 1 mV step they approached their final value by a
    factor of 0.64 per chop period at tt and 0.69 at ss, a single exponential
    of 22 us and 27 us. It is the prefilter's 20 MOhm and 0.7 pF charging
    through the amplifier's output, and the same run without the filter's
    transconductors gave 20 us and the same final value. The windows 35 us
    after each step caught the output 0.4% below its final value at tt and
    0.6% at ss, so the gain read low by as much, while the residual offset
    moved by under 0.2 uV. The zero-input window carries a tail of its own
    (up to 300 uV at the output at ss, in the samples with the largest raw
    offset), from the prefilter's start against the chopped square.

    The bench now runs the zero input, +1 mV and -1 mV as three transients,
    each starting the prefilter at the operating point's output common mode,
    50 times the input apart on each side. The steps then settle within one
    chop period, and their windows are 10 to 30 us. The zero-input run keeps
    its 70 us and its window of 40 to 70 us. Starting the prefilter a tenth
    of the held output off its mean removed that tail in nine of ten ss
    samples but doubled it in the tenth (sample 2), so it was not taken.

    The old and new decks ran the locked 10-sample mismatch run at tt, ss and
    ff (``signoff sim signoff/shrewchop.toml cfia_tran``, drawn cells
    extracted, other blocks schematic). The gain of every sample rose by
    0.41 to 0.42% at tt, 0.60 to 0.63% at ss and 0.24 to 0.25% at ff. The
    final values that the old records tend to, taken from their last three
    period means, were 100.51 at tt nominal and 100.94 in ss sample 3,
    against 100.50 and 100.90 from the new deck. The residual offset moved by
    at most 0.054 uV at tt, 0.077 uV at ss and 0.008 uV at ff. The gain row
    reads 99.96 to 101.16 at tt, 99.40 to 101.21 at ss and 100.20 to 101.50
    at ff (mean and three sigma) against 98 to 102. One run at tt without
    mismatch took 53 s of wall time against 72 s, and ss sample 1 took 55 s
    of CPU time against 74 s.

Clock generator's share of the channel benches
    One cfia_tran run at tt spent 70 s with the clock generator on
    transistors and 11 s with phi and phib from two pulse sources of 100 ps
    edges. With the generator the run took 42,000 Newton iterations over
    8,800 time points, 2,100 of them rejected, against 7,700 iterations and
    100 rejected points without it.
    Keeping the output drivers (mux2_1, inv_1, nor2_1 and clkbuf_16) behind
    an ideal divider took 42 s, and clock pin edges of 0.2 ns in place of
    2 ns took 68 s. The ideal phases moved the ss samples by up to 5.6 uV of
    residual offset and 0.43% of gain, because the generator's phases
    overlap by about 50 ps at ss against 10 ps at tt and its edges take 70 to
    120 ps. The channel benches keep the generator on transistors, as the
    specification requires between the IP's blocks.

chain_tran started at the filter's operating point
    chain_tran holds the filter at vref until 20 us and stops at 500 us,
    where its offset still moves by about 0.2 mV per 100 us. A shorter
    record was tried on a scratch copy of the deck, with hold low from the
    start, so that the operating point carries the filter's own offset, and
    the prefilter started at the operating point's output common mode. At
    ss (8 samples, ``signoff sim``, schematic) the reading moved by up to
    1.7 mV in the first 200 us. A probe of sample 4 showed why: the first
    chop phase lasted a whole half period at the static output of -139 mV,
    so the prefilter ran 12 mV off its steady triangle, and the filter
    integrated that for 50 us. With the pin clock starting high, its first
    rising edge and the first phase edge come at 2.5 us, a quarter period,
    and the prefilter then starts on its triangle. At 300 us six of the
    eight samples read within 0.10 mV of a 1 ms record of the present deck,
    against up to 0.25 mV for the present deck at 500 us. Samples 6 and 8
    read 0.83 and 0.71 mV off (0.21 and 0.52 mV for the present deck). A
    probe of sample 8 found its operating point with the output common mode
    near 1.55 V, past the CMFB's range at ss with the choppers still, which
    the chopped loop takes 30 us to pull back; sample 6 was not probed. The record was not shortened. It can
    be retried once the raw offset is within its row, since a smaller
    static offset also keeps the held common mode in range.

Transfer records started at the chopped level
    The transfer bench starts each of its three records from the static
    operating point and reads them over 260 to 300 us. The same deck run to
    1 ms at tt and ss without mismatch (``signoff sim``, scratch copy, drawn
    cells extracted) read the one-sided gains 100.338 and 100.185 at tt and
    99.867 and 99.606 at ss, against 100.163 and 100.117 at tt and 99.329 and
    99.198 at ss at 300 us, so the present records read up to 0.17% low at
    tt and 0.54% at ss, and the asymmetry 0.15% at tt and 0.26% at ss at
    1 ms against 0.05% and 0.13% at 300 us.

    A scratch deck started each record twice: a 30 us run for the
    amplifier's chopped output, then the record with the prefilter preset
    to that output and the pin clock starting high, so that the prefilter
    starts on its steady triangle. At tt the amplifier's mean then sat at
    its final value from 10 us on, but the first run had read it 1% low,
    because its prefilter started from zero and drew charging current
    through the amplifier's output (as cfia_tran found), so the record
    still moved by 1.1 mV over 300 us. At ss every record started with out
    at 1.26 mV whatever the level: the static operating point holds the
    amplifier's output common mode near 1.6 V, past the CMFB's range with
    the choppers still (pending row cmfb_range_ss), so the preset put the
    prefilter and the translator's input there. The deck was not taken. A
    preset taken from the chopped run's common mode as well, once the raw
    offset is within its row, is the next attempt.

Stability bench's operating points
    The stability bench runs 24 AC analyses, and ngspice finds a new
    operating point for each. At ss each took 2,671 Newton iterations of
    gmin stepping, about 8 s, so a run took 232 s of CPU. Nodesets on every
    node from one solution brought the operating point in 16 iterations.
    Nodesets on the clock generator, the amplifier's named nets and the
    filter's did not, and a search over subsets needed the extracted input
    buffer's inner nets, whose names the extraction makes up, so no nodeset
    was committed.

Drawn cells' own benches with an ideal bias and load
    buffer_in_follow and buffer_fb_follow, the rows of the drawn cells' own
    configurations, feed the buffer from an ideal 1 uA source, load it with
    a fixed summing node, and hold R2's low end at 0.35 V, while at ss it
    sits near 0.30 V without mismatch and lower with it, so those rows can
    not see the buffers' headroom. Decks that run the whole amplifier were
    tried as those rows' benches, but a drawn cell's own configuration
    needs every cell of its deck drawn, and the bias cell, the fold and the
    CMFB are schematics only, so ``signoff run`` failed the configuration.
    The cells' own benches are left as they were (pending row
    follow_bench_loads), and ``benches/held.sp`` carries the in-situ rows in
    shrewchop.toml instead, where the four drawn cells are taken from their
    layouts and the rest from schematics.

    The held bench has the bias cell, the clock generator with its pin
    clock stopped and its power-down pin high, which forces phi low and
    phib high, and the whole amplifier without the filter, whose prefilter
    draws no DC current. One DC sweep from +2 mV to -2 mV in 0.5 mV steps
    gives the raw offset (output at zero input over the static gain from
    -0.5 to +0.5 mV), the input buffer's gain over full scale, and the
    feedback buffer's error across R2 at the end of the sweep where R2
    carries full scale plus the sample's own raw offset, with R2's low end
    there as ``r2_low_v``. Each run takes 2 to 3.5 s of CPU.

    ``signoff sim signoff/shrewchop.toml held --samples 30`` on the
    schematic at tt, ss and ff: the input buffer's gain error is -0.057 to
    -0.012% at tt, -0.021 to 0.072% at ss and -0.157 to -0.070% at ff
    (three sigma -0.175% at ff, limit +-0.3%); the feedback buffer's error
    across R2 three sigma 45.4 mV at ss (limit +-75 mV), with R2's low end
    as low as 0.251, 0.198 and 0.304 V; the raw offset's sigma is 1.41 mV
    at every corner, 4.33 mV at three sigma against 1.5 mV. These are the
    figures of 4aaa5f4. The resized buffers give those under Raw offset
    with the choppers held.

Held bench's operating point at ss
    The first held deck set nodesets on the amplifier only. At ss every
    sweep point then needed dynamic gmin stepping, about 8,000 Newton
    iterations and 10 s a run against 1.4 s at tt and ff, and the same
    mismatch sample gave a raw output of +34 mV under ``signoff sim`` and
    -116 mV when the deck was rerun by hand. Probe: the two solutions were
    dumped node by node. They differed in the bias cell (its pfet gate 22 mV
    apart, 19% in current) and everything it feeds. Rerun at reltol 1e-6
    from either solution as a nodeset, the operating point went to the
    +34 mV state in under 25 iterations, and from the -116 mV state even at
    reltol 1e-3; so -116 mV was where the gmin-stepping path stopped at
    reltol 1e-3, not a second state of the circuit. The bias cell's own
    loop, broken at the gate of its resistor-degenerated pfet and swept, has
    one crossing at each corner with a loop gain of 0.58 (tt), 0.59 (ss) and
    0.58 (ff), so it is not marginal. The Newton iteration's trouble was the
    clock generator: its state nodes are held by keepers, so each is
    bistable, and started from zero the iteration took over 100 steps at
    ss and fell back to gmin stepping. Fix: nodesets on the clock
    generator's nodes at its power-down state, the state its forced pins
    give in the circuit. The run then converges directly in 65 iterations,
    2 s, and gives +34 mV with and without OMP_NUM_THREADS=1, the setting in
    which the two earlier runs differed.

Planted fault left without a value at ss
    In CI on 0b6c53d the swapped feedback-modulator phase drove gain_pos to
    884 at tt and 362 at ff, but at ss the one-sided gains were 973 and
    -279, and the transfer post refused gains that were not both positive.
    The row then had no value at ss, and the fault check did not count the
    fault as caught. The post now reports gains of either sign, with the
    asymmetry taken over their magnitudes, so an inverted side fails its row.
    In CI on 52a1251 the fault check catches it.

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

Channel model
-------------

The model bench (``signoff sim signoff/shrewchop.toml model``) runs four
decks of ``benches/model/`` at the corner it is given and feeds their
results to the equations in ``python/shrewchop/model.py``. Every parameter
comes from those decks. ``rarray`` gives R1 and R2 at the amplifier's levels.
``buffers`` chops both buffers with their own choppers, the bias cell and the
clock generator, buffer_in from the 40 kOhm thermopile at +-1 mV and
buffer_fb from the output levels at +-100 mV, with ammeters on the pass
drains. From the demodulated means over one chop period it takes each
buffer's chopped follower gain, the capacitance recharged at the R1 and R2
ends (the pass current beyond each resistor's own), the chopped input
capacitance (the mean thermopile current), the capacitance that the
feedback chopper's load puts on the output, and the charge difference that
the input chopper injects. ``amplifier`` holds the choppers and gives the
current-feedback loop gain by Tian's method, the input-referred .noise
density from 1 Hz to 1 MHz, and the filter's AC response. ``gain`` runs the
whole channel on transistors at +1 mV and -1 mV for 30 us each, with the
prefilter started at its settled level, and averages the last chop period.

The amplifier gain is the product of the factors below. The chopped noise
is the input-referred density at the odd chop harmonics, weighted by
8/(pi n)^2, from a white floor and a 1/f corner fitted above 10 kHz, so it is
an estimate from .noise. The thermopile's 80 kOhm is added for the 0.1 Hz to
10 Hz noise, taken over a seeded record of one hundred one-second records.
The ripple is the amplifier's chop square through the sampled filter
response at the odd harmonics, and the wake-up is hold_cycles plus two chop
periods and the 1% settling of the filter's step response, computed from
its AC response.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Factor
     - Equation
     - Parameters from
   * - Array
     - R2/R1
     - rarray
   * - Input chopping settling
     - 1 - 4 f tau (1 - exp(-1/(2 f tau))), tau = 2 Rs Cin
     - buffers, thermopile current
   * - Buffers' chopped follower gains
     - k_in/k_fb
     - buffers
   * - Switched capacitance at the R1 ends
     - 1 + 2 f R1 C1
     - buffers, pass currents
   * - Switched capacitance at the R2 ends and the output load
     - 1/(1 + 2 f R2 C2 + 4 f R2 Cfb/k_fb)
     - buffers, pass and output currents
   * - Current-feedback loop gain
     - T/(1 + T)
     - amplifier, Tian probe

The table gives the bench at the three corners (5441929, drawn cells
extracted, every other block schematic). The model gain stays within
0.55% of the transistors. At 1e-3 the gain errors were 0.165%, 0.563% and
0.093%, within 0.03% of those at the project's 1e-4. The CPU seconds are
those of the four ngspice runs. ss and ff ran two at a time beside other
jobs, and the 1e-3 runs took 79, 70 and 64 s on a loaded machine, so the
tolerance's own saving was not measured.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model unless named)
     - tt
     - ss
     - ff
   * - Gain, transistors
     - 100.50
     - 99.68
     - 100.87
   * - Gain, model
     - 100.64
     - 100.23
     - 100.96
   * - Gain error
     - 0.139%
     - 0.548%
     - 0.088%
   * - R2/R1
     - 98.252
     - 98.252
     - 98.251
   * - Follower gains, buffer_in and buffer_fb
     - 0.9755, 0.9483
     - 0.9601, 0.9351
     - 0.9848, 0.9591
   * - Capacitance at R1 ends, R2 ends, feedback load (fF)
     - 1166, 14.1, 4.9
     - 443, 15.5, 5.7
     - 4176, 14.7, 4.9
   * - Current-feedback loop gain
     - 632
     - 589
     - 628
   * - Residual offset, no mismatch (uV)
     - -1.43
     - -1.28
     - -1.56
   * - White noise and 1/f corner (nV/rtHz, kHz)
     - 41.5, 26.7
     - 40.3, 30.8
     - 41.4, 24.7
   * - Chopped amplifier noise (nV/rtHz, .noise estimate)
     - 46.0
     - 45.2
     - 45.5
   * - Noise 0.1 Hz to 10 Hz with the thermopile (nV rms)
     - 179
     - 169
     - 185
   * - Filter -3 dB, 5 pF (Hz)
     - 1895
     - 1503
     - 2471
   * - Wake-up, hold_cycles 8 (us)
     - 709
     - 864
     - 570
   * - CPU seconds, reltol 1e-4
     - 69
     - 99
     - 74

Read these beside the transistor benches. cfia_tran without mismatch gives
a residual offset of -1.56 uV at tt, where the model's injected charge
difference of 0.18 fC gives -1.43 uV. The function bench gives a wake-up of
699.3 us at tt and 791.3 us at ss, so the model reads 1.4% and 9% long
there. The ripple of a run without mismatch is below 1e-5 mV and says
nothing about the mismatch run. The gain error at ss, 0.55% against 0.14%
and 0.09%, was not traced to one factor. The effective capacitance at the R1
ends moves from 0.44 pF to 4.2 pF over the corners. It is what the pass
devices deliver beyond R1's own current, so it also holds the charge of
buffer_in's feedback gates through their tail, and it moves the gain by
0.1% to 0.6%.

Planted fault in the array
    ``tests/faults/rarray_swapped_lengths.patch`` swaps the R1 and R2 unit
    lengths in the array's Magic script, so the trim shortens R1 instead of
    R2. In a patched copy the model bench gave a model gain of 104.20,
    103.77 and 104.54 at tt, ss and ff (transistors 104.02, 103.56 and
    104.42), so the model_gain row (98 to 102) fails while model_agreement
    still passes, at 0.17%, 0.20% and 0.11%. The clean design gives 100.64,
    100.23 and 100.96.

Model records
    ``make model-records`` runs, outside CI, the channel's transfer curve on
    transistors from -2 mV to +2 mV in nine steps at tt, ss and ff
    (``benches/model/transfer_curve.sp``, 300 us a level with the prefilter
    and both filter capacitors started at a gain of 100), the model bench
    again, and ``benches/model_records.py``, which writes the noise spectra,
    the chopped noise and residual offset against chop frequency, the filter
    response and a 1000 s noise record of one-second records into
    ``build/model-records``. The curve's gain is the least-squares line
    through the zero-input point, because the meter subtracts its heater-off
    zero, and its bow is the largest distance from that line, referred to
    the input.

    The curve ran once, at tt on 8487615 (drawn cells extracted), and took
    1053 CPU seconds. It gives a gain of 99.94 and a bow of 16.7 uV, 0.83%
    of the 2 mV full scale. The bow sits at -2 mV alone. Taken
    from the zero-input reading, the one-sided gains are 99.10 at -2 mV and
    99.97, 100.14, 100.20, 100.27, 100.30, 100.33 and 100.35 from -1.5 mV to
    +2 mV. At -2 mV out sits at 0.15 V, under the filter's output floor near
    0.18 V (review finding 18), so the curve shows that floor, and the
    channel does not reach -2 mV with vref at 0.35 V. The levels still
    moved by about 0.07% between the means over 220 to 260 us and 260 to
    300 us, so the gains carry a settling error of that order, as the
    transfer bench's do. ss and ff were not run.

    From the model runs above, the noise record gives the following, over
    the 0.1 Hz to 10 Hz band of the thermopile and the chopped amplifier.

    .. list-table::
       :header-rows: 1

       * - Corner
         - Total density (nV/rtHz)
         - RMS over 1000 s (nV)
         - One-second peak to peak, mean and worst (nV)
       * - tt
         - 58.7
         - 185.0
         - 787, 1645
       * - ss
         - 55.5
         - 174.9
         - 744, 1556
       * - ff
         - 60.4
         - 190.6
         - 811, 1695

Operating point at ss, -40 C, 1.62 V
------------------------------------

``make levels`` (``signoff sim benches/levels.toml levels --corner ss``)
runs the channel with +2 mV across the thermopile, pd and hold low and the
clock stopped with phi low, and prints each level of the plan and the
vds - vdsat margin of every device that must stay saturated. The table gives
that run at ss, and for comparison at tt and ff (``LEVELS_CORNER=tt`` and
``ff``), before the translator was added. The rows of vocm, the buffer_fb
sinks and VC give the run on the present design (``make levels`` with
``--schematic``, since the probes name schematic devices). The plan's
levels are those of ss.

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
   * - vocm, R2 centre tap - vocm
     - 0.40 V
     - 0.436 V, -9.7 mV
     - 0.485 V, +0.4 mV
     - 0.533 V, +1.9 mV
     - yes, vocm is now 0.27 vdd and the translator removes its effect on the filter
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
     - 45.5 mV
     - 66.3 mV
     - 86.0 mV
     - yes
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
     - 0.087 V
     - 0.124 V
     - 0.163 V
     - yes
   * - triode margin
     - above 30 mV
     - 329 mV or more
     - 661 mV or more
     - 919 mV or more
     - yes

Every level now fits. The first run of this bench, before the amplifier
changes above, found the amplifier latched at ff (outp and outn at 1.848 V,
R1 ends near 0 V). The present design no longer latches there.
