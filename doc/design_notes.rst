Design notes
============

Each entry is a failure met while the channel was built, with its cause and
the fix that the design or bench now carries. Figures name the run that made
them, and all of them come from the schematic.

Failures met
------------

Channel benches ran past the 30-minute limit
    The first function bench (2.1 ms of the whole channel) had not finished
    after 30 minutes at tt. Its ``tran`` step of 20 ns also set the largest
    time step, so ngspice took at least 105,000 steps even where nothing
    moved. The channel benches now give a step of 100 ns and leave the
    chopping edges to the simulator's error control.

Sequencer netlist failed Yosys's check
    ``check -assert`` reported ``hold`` and ``ready`` as undriven, because the
    mapped cells were unknown modules whose pin directions Yosys could not
    see. The synthesis script now reads the cell library with
    ``read_liberty -lib`` first.

Bench figures from the supply parameter
    ``{vdd}`` is replaced in the netlist but not inside ``.control``, so a
    threshold written as ``{vdd}/2`` there fails. Benches take the supply
    from ``v(vdd)`` instead.
