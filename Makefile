# hoist-pump build, benches and tests
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
export TMPDIR ?= /tmp

CONFIG = signoff/hoist_pump.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS = comparator divider phase_gen power_stage precharge
NETLISTS = $(CELLS:%=build/xschem/%.spice)

# bench conditions; empty means the corner's own value
CORNER ?= tt
VIN ?=
TEMP ?=
ILOAD ?=
AT = $(if $(VIN),--at vin=$(VIN)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(ILOAD),--at iload=$(ILOAD))
SIM = signoff sim $(CONFIG) $(1) --corner $(CORNER) $(AT)

.PHONY: all netlist rtl sim wake ripple powerdown noload test pytest pending signoff clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is searched for it
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $< 2> build/xschem/$*.log
	@! grep -i -E 'not found|error' build/xschem/$*.log
	@! grep -i 'IS MISSING' $@
	@grep -q -i '^\.subckt $* ' $@

rtl: build/rtl/sequencer.spice

build/rtl/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl rtl/to_spice.py
	@mkdir -p build/rtl
	yosys -q -c rtl/synth.tcl && python3 rtl/to_spice.py build/rtl/sequencer.v build/rtl/sequencer.spice

# whole-macro benches
# make ripple is the same regulate bench, which prints ripple, mean level and efficiency
sim ripple: all
	$(call SIM,regulate)

wake: all
	$(call SIM,wake)

powerdown: all
	$(call SIM,powerdown)

noload: all
	$(call SIM,noload)

# tests and the whole sign-off
pytest:
	python3 -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all pytest pending signoff

clean:
	rm -rf build
