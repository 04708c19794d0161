Design review
=============

The plan was reviewed against the specification by reading alone, before any
circuit was drawn, and again later from a second set of cases. The first
transistor-level cut was then reviewed against its measured runs. Each row
gives the failing case, its severity, the fix that the design carries and the
sign-off row or recorded run that shows it fixed. No limit was eased for any
of them.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - gm4 number 2 has both pairs on (a, out), so its transconductance is
       2gm. C1 = 40 pF and C2 = 20 pF then give Q = 0.5 and a -3 dB point of
       1.72 kHz at tt and about 1.40 kHz at ss.
     - Serious
     - C1 = C2 = 30 pF with gm = 252 nS per pair, so Q = sqrt(C2/2C1) = 0.707.
     - filter_f3db at every corner, with peaking_db printed beside f3db_hz
   * - 2
     - Output sinks outside the demodulator carry their mismatch to the input
       as a baseband current times R1, about 0.35 mV at three sigma.
     - Serious
     - A fourth chopper between the sink drains and the NMOS cascode sources,
       clocked with the demodulator.
     - residual_offset over the mismatch run at every corner
   * - 3
     - Every node that the feedback modulator flips acts as a switched
       capacitor beside R2. An R2 of wide units loses 4 to 5.6% of the gain.
     - Serious
     - Twenty identical 100 kOhm units 0.35 um wide, each flipped node under
       15 fF, each R2 end under 10 fF, and the design centre set against the
       systematic terms.
     - gain at every corner over mismatch, and model_agreement
   * - 4
     - vocm taken as a resistor drop of the bias current falls to 0.34 V at
       ss and -40 C, so a full-scale output square leaves the cascoded sinks.
     - Serious
     - vocm from a res_high_po divider of vdd, 0.40 V at 1.62 V, switched off
       in power-down.
     - function and gain at ss, and the full-scale run at ss
   * - 5
     - With vref at 0.40 V the triode device gated by out runs out of
       overdrive at ss and -40 C, so the filter compresses.
     - Serious
     - vref 0.35 V (0.34 V to 0.36 V) and an out window of 0.125 V to 0.575 V.
     - function at ss, and the full-scale run with vref at both ends
   * - 6
     - The gm4 output mirror carries both pairs' current, so its mismatch
       refers to the input doubled, 29 to 39 mV at three sigma at ff.
     - Serious
     - Mirror mismatch under 0.2% and holding-loop offsets under 0.2 mV at one
       sigma, or a regulated triode source rail.
     - filter_offset over the mismatch run at every corner
   * - 7
     - buffer_in's pass device drives R1/2 with a follower gain of about 0.27,
       so a plain five-transistor OTA leaves the loop-gain mismatch above
       0.3% of gain.
     - Serious
     - About 60 dB from the OTA (cascoded load or more pass current).
     - gain at every corner, input_buffer_stability and loopgain_buffer_in_db
   * - 8
     - The kit's corners move fc by 0.810 and 1.277, so only a centre from
       1852 Hz to 1957 Hz meets both limits.
     - Minor
     - Centre 1.90 kHz, with the beta ratio, VC and Q sharing +-2.7%.
     - filter_f3db at ss and ff
   * - 9
     - A hold shorter than five cycles releases the filter before the bias
       has started.
     - Minor
     - hold_cycles 5 to 15, 8 by default.
     - function at hold_cycles 5 and 15, recorded once
   * - 10
     - With no power-on reset, the sequencer state is unknown when pd is low
       during the supply ramp.
     - Minor
     - pd must be high while vdd ramps. The startup bench ramps vdd with pd
       high, and the reset test starts from unknown state.
     - bias_startup and sequencer_reset
   * - 11
     - The plan's CI time of 35 minutes exceeded the aim of 30.
     - Minor
     - Each bench's simulated time kept to what its figure needs, CPU times
       recorded and faults aimed at short benches.
     - CI log timing in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The chop duty cycle came from the clk pin. With 1.5 mV of raw offset a
       50.5% clock leaves 15 uV of residual offset, above the 10 uV limit,
       while a bench with an exact 50% clock passes.
     - Serious
     - clk is a 200 kHz pin clock and clkgen divides it by two, so the chop
       phases have a 50% duty cycle whatever the duty cycle of clk. The
       sequencer counts chop cycles.
     - chop_duty and chop_skew (clock bench, pin clock at 45% and 55%
       duty), and residual_offset with the phases from clkgen
   * - 13
     - out is the C2 node. A 20 pF load raises Q to 0.89, moves the cutoff
       below 1.5 kHz at ss and stretches wake-up past 1 ms, while every
       unloaded bench passes.
     - Serious
     - The load on out is at most 5 pF with no DC current, stated in the
       pin table and allowed for in C2. filter_ac runs at 0 pF and 5 pF,
       chain_tran and function at 5 pF.
     - filter_f3db at both loads, wakeup and filter_ripple

Review of the first cut
-----------------------

Each case was measured on the whole sign-off run of the first cut, at the
corner that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The chop clock stopped in the function bench at ss under reltol 1e-3
       (gain 0.0004), and its output collapsed near 1.95 ms at tt under
       1e-4.
     - Serious
     - The divider keeps its states on 0.2 pF MIM nodes written by tristate
       inverters, a mux picks the phases, and pd is sampled onto MIM nodes so
       that the clock gate moves only while clk is low (Chop clock in the
       design notes).
     - chop_edges (clock bench: phase edges counted over a supply ramp and
       two pd releases, error 0 at tt, ss and ff), chop_duty and chop_skew
   * - 15
     - The channel gain was 106.0 at ff, because the filter's first pair sat
       at the amplifier's output common mode and its DC gain moved with that
       level, and the second pair's common mode moved with out.
     - Serious
     - A DDA translator shifts the amplifier's output to vref ahead of the
       first pair, behind a 20 MOhm RC that averages the chop square.
     - gain_positive, gain_negative and gain_symmetry (transfer bench), and
       function at every corner. filter_ac prints its DC gain at the
       amplifier's own output common mode.
   * - 16
     - cfia_tran at ss had a sample with a gain of 79.5, and buffer_in kept
       3 dB of gain margin.
     - Serious
     - The input buffer's in-phase mode, which a one-sided probe hid, now
       has its own margin (pass current 5 uA, second stage 3 uA, Rz and Cc
       resized), and the stability bench probes each buffer in both modes.
     - input_buffer_gain_margin and the other gain-margin rows (stability
       bench, at least 10 dB), and gain at ss
   * - 17
     - filter_offset was 25.47 mV at ss, from the holding loops' offset
       times a sensitivity of about 14.
     - Serious
     - Wider fold cascodes and a 930 kOhm fold load halve the loops' own
       offset.
     - filter_offset over 8 samples at tt, ss and ff (chain_tran)
   * - 18
     - The levels bench showed the buffer_fb sinks 16 mV from triode at ss,
       VC 16% under plan at ss, and the output common mode 47 to 98 mV
       above vocm.
     - Minor
     - The buffer_fb cascode bias resistor is 200 kOhm, VC is recentred in
       the bias cell, and the fold's current balance is mended with a
       replica cascode.
     - make levels at ss, tt and ff, recorded in the design notes
   * - 19
     - The noise and stability benches fed the amplifier from ideal 1 uA
       sources and a 0.2 pF load, and filter_ac drove the filter from ideal
       sources at a fixed 0.4 V.
     - Serious
     - Both benches take their currents from the bias cell and load the
       amplifier with the filter's own input, and filter_ac drives the
       filter from the amplifier.
     - noise_density and every stability row at tt, ss and ff, filter_f3db

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The raw offset with the choppers held had a sigma of 1.41 mV at tt,
       ss and ff, 4.33 mV at three sigma against 1.5 mV, which also made the
       chop square at the amplifier output about +-0.43 V.
     - Serious
     - Open. A sensitivity run per device gave each group's share. The
       third sizing (input pairs of 640 um2, loads of 144 um2 under
       1.41 um wide degeneration, top sources of 1224 um2, short feedback
       pairs) reached 1.84 mV but moved the gain at ss to 97.31 at three
       sigma in CI, so it was taken back (three attempts recorded in the
       design notes).
     - raw_offset over the 30 locked samples at tt, ss and ff (held bench),
       pending
   * - 21
     - The cutoff read 1346 Hz at ss, 85 C and 2774 Hz at ff, -40 C, where
       no sign-off corner ran.
     - Serious
     - Open. RC is p+ poly, which gives 1445 Hz to 2594 Hz (four attempts in
       the design notes).
     - filter_f3db_temperature_ends (filter_ac), pending
