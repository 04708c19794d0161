# shrewchop build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic signoff test clean

all: netlists logic

# Netlist leaf schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# Run sign-off on every configuration
signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Run unit tests
test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
