# shrewchop build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic layout pictures signoff test levels crossings clean

all: netlists logic layout

# Netlist leaf schematics
netlists: $(NETLISTS)

# A schematic may instantiate another, so every netlist depends on all of them
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# Draw the core cells in Magic
LAYOUT_SCRIPTS := $(filter-out layout/primitives.tcl,$(wildcard layout/*.tcl))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(LAYOUT_SCRIPTS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@

# Draw the layout pictures of doc/ from the built GDS
PYTHON_EXE ?= python3
PICTURES := $(patsubst layout/%.tcl,doc/layout_%.png,$(LAYOUT_SCRIPTS))

pictures: $(PICTURES)

doc/layout_%.png: build/layout/%.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# Synthesise the sequencer and netlist it for ngspice
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

logic: build/logic/sequencer.spice build/logic/sequencer.vvp

build/logic/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth_sequencer.tcl -- $@

build/logic/sequencer.spice: build/logic/sequencer.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(CELL_SPICE) $@

# Compile the netlist with the kit's cell models for the function bench
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/logic/sequencer.vvp: benches/sequencer_cosim.v build/logic/sequencer.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sequencer_cosim -o $@ $^ \
	  $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v

# Run sign-off on every configuration
signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Print the channel's operating point at one corner, outside CI
# The bench probes devices by their schematic names, which the extracted
# netlists of the drawn cells do not keep.
LEVELS_CORNER ?= ss
levels: all
	signoff sim benches/levels.toml levels --corner $(LEVELS_CORNER) --schematic

# Run unit tests
test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# Run the corner crossings and modes once, outside CI
CROSSINGS := ss_hv,ff_lv,tt_rhigh,tt_rlow
crossings: all
	@mkdir -p build/crossings
	-signoff sim benches/crossings.toml noise stability filter_ac startup clock transfer powerdown --corner $(CROSSINGS) -j 4 --out build/crossings/blocks | tee build/crossings/blocks.log
	-signoff sim benches/crossings.toml cfia_tran chain_tran --samples 0 --corner $(CROSSINGS) -j 4 --out build/crossings/channel | tee build/crossings/channel.log
	-signoff sim benches/crossings.toml function --corner ss --at hold_cycles=5,15 -j 2 --out build/crossings/hold | tee build/crossings/hold.log
	-signoff sim benches/crossings.toml function --corner ss,ff --at vin=2m --at vref_level=0.34,0.36 -j 4 --out build/crossings/full_scale | tee build/crossings/full_scale.log
	-signoff sim benches/crossings.toml rewake --corner tt,ss,ff -j 3 --out build/crossings/rewake | tee build/crossings/rewake.log

# Place and route the sequencer into build/flow, outside make all
.PHONY: flow
flow:
	bash scripts/flow_sequencer.sh

# Run the model's records outside CI
# The transfer curve runs nine levels of the channel on transistors, about
# 20 minutes a corner, and the model's tables go to build/model-records.
.PHONY: model-records
model-records: all
	@mkdir -p build/model-records
	-signoff sim benches/model_records.toml transfer_curve --corner tt,ss,ff -j 2 --out build/model-records/transfer | tee build/model-records/transfer.log
	signoff sim signoff/shrewchop.toml model --corner tt,ss,ff -j 2 --out build/model-records/model | tee build/model-records/model.log
	$(PYTHON) benches/model_records.py build/model-records/model/spec/model --out build/model-records
