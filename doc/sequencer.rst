Wake-up sequencer
=================

The sequencer holds both filter capacitors at vref while the channel wakes
up, then releases the filter and asserts ready. It is clocked by the chop
phase phi (100 kHz, the 200 kHz clk pin divided by two) and is reset
asynchronously by pd. The RTL is ``rtl/sequencer.sv``, and ``make``
synthesises it onto sky130_fd_sc_hd into ``build/logic``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Chop phase phi. It is held low in power-down by the clock generator
   * - pd
     - input
     - Power-down, active high. Resets the sequencer asynchronously
   * - hold_cycles[3:0]
     - input
     - Hold length in chop cycles (pins hc0 to hc3). Values under 5 hold for 5
   * - hold
     - output
     - High while the filter capacitors are held at vref
   * - ready
     - output
     - Inverse of hold

Normal operation
----------------

While pd is high, hold is high and ready is low, whatever the clock does.
When pd falls, its release passes through a two-flop synchroniser on the
rising edges of phi, and the count then advances once per rising edge. hold
falls on the rising edge at which the count reaches the hold length N, which
is the (N + 2)th rising edge of phi after pd falls. Because pd falls between
two edges, the hold lasts between N + 1 and N + 2 chop periods. At the
default of 8 cycles that is 90 us to 100 us, which covers the bias start-up
of up to 50 us and the settling of the amplifier.

The count stops when hold falls, so ready stays high until pd is raised
again. Raising pd at any time, during the count or while ready, sets hold
and clears ready within a few gate delays, with or without a running clock,
and the next release starts the count from zero.

Short and changing hold lengths
-------------------------------

You can set hold_cycles from 5 to 15. Any value under 5 is taken as 5,
because a shorter hold would release the filter before the bias is up.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - hold_cycles
     - Hold length N, in chop cycles after the synchroniser
   * - 0 to 5
     - 5
   * - 6 to 15
     - hold_cycles

The count is compared with the live value of hold_cycles on every rising
edge, so you can change it while the sequencer counts:

- Raised above the count, it lengthens the hold to the new value.
- Lowered to or below the count, it ends the hold on the next rising edge,
  with a value under 5 taken as 5. The count never has to wrap.
- Changed after ready, it has no effect until the next release.

hold_cycles is not synchronised. A change within the setup and hold window
of a rising edge of phi can take effect one edge later than one made
between edges, so change it only between edges or while pd is high.

Power-up
--------

The sequencer has no power-on reset. pd must be high while vdd ramps, so
that the flops are reset before the filter is released.

Verification
------------

The ``logic`` bench (``scripts/logic_bench.py``) compiles two Icarus
testbenches, once with the RTL and once with the synthesised netlist
``build/logic/sequencer.v`` and the kit's functional cell models, and adds
the counts of both runs.

``benches/logic/sequencer_tb.sv`` compares hold and ready with a reference
model after every rising edge, at every falling edge and just after every
change of pd. The model counts rising edges since the release as a plain
integer. The testbench covers every hold_cycles value from 0 to 15, pd
released at eight positions between edges, pd raised in the synchroniser,
during the count, as a short pulse and while ready, a clock stopped in
power-down, hold_cycles raised and lowered while counting, and a seeded
random walk of both. It ends with ``failures = N``.

``benches/logic/sequencer_reset_tb.sv`` starts four copies from unknown
state and asserts pd in each a different way: from power-up, with the clock
stopped low, with it running and with it stopped high. It counts every
unknown hold or ready output at each check after pd is asserted, through
the release, the count and a second power-down, and ends with
``unknown_outputs = N``.

A planted fault (``tests/faults/sequencer_hold_compare.patch``) compares the
count from before the edge, which lengthens every hold by one cycle. Applied
to a copy of commit e9aaefe and rebuilt with ``make logic``, it gave 72
failures on the RTL and 72 on the netlist, against none without it.

Place and route
---------------

``scripts/flow_sequencer.sh`` (``make flow``) runs the stock OpenROAD flow on
sky130hd from the RTL, with the configuration and constraints in
``flow/sequencer``, into ``build/flow``. The flow repairs at two corners,
ss at 1.60 V and -40 C and ff at 1.95 V and -40 C, which are the slowest and
fastest sky130_fd_sc_hd views inside the supply and temperature range. The
constraints put phi at 10 us with 50 ns of setup uncertainty, derate every
path by 5% early and late, budget a fifth of the period outside the chip
for hold_cycles, hold and ready, and bound pd, which reaches only the
asynchronous resets, to 1 us with no hold check.

The script reads the routing DRC report and the antenna check of the
detailed router, then times the routed netlist with its extracted
parasitics in OpenSTA, one corner at a time. It prints ``violations = N``,
``setup_slack_ns`` and ``hold_slack_ns`` (worst over both corners), and
fails if the flow or a report fails. Note that the flow extracts one
nominal set of parasitics, which both corners use.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Result (routed layout, extracted)
     - Figure
     - Worst corner
   * - Routing DRC and antenna violations
     - 0
     -
   * - Setup slack
     - 999.409 ns
     - ss, the pd bound
   * - Hold slack
     - 0.104 ns
     - ff

These figures come from ``signoff sim signoff/shrewchop.toml logic flow
--corner tt`` on commit e9aaefe. The routed design holds 46 cells of the
flow's own synthesis, including hold buffers on the hold_cycles inputs. The
function and powerdown benches still use the netlist of
``scripts/synth_sequencer.tcl``, not the routed one.
