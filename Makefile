# hoist-pump build, benches and tests
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
export TMPDIR ?= /tmp

CONFIG = signoff/hoist_pump.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS = comparator divider phase_gen power_stage precharge
NETLISTS = $(CELLS:%=build/xschem/%.spice)
LAYOUTS = comparator phase_gen power_stage
GDS = $(LAYOUTS:%=build/layout/%.gds)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
# numpy, pytest and matplotlib come from requirements.txt, in the venv that .ci/run makes under build/
PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)

# bench conditions; empty means the corner's own value
CORNER ?= tt
VIN ?=
TEMP ?=
ILOAD ?=
AT = $(if $(VIN),--at vin=$(VIN)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(ILOAD),--at iload=$(ILOAD))
SIM = signoff sim $(CONFIG) $(1) --corner $(CORNER) $(AT)

.PHONY: all netlist rtl gds layout crossings sim wake ripple powerdown noload model model_from_signoff test pytest pending signoff datasheet clean

all: netlist rtl gds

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

# drawn blocks: each script writes build/layout/NAME.gds and quits
gds: $(GDS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@

# DRC, LVS and extraction of each drawn block, then its picture
layout: all
	@for cell in $(LAYOUTS); do signoff run signoff/$$cell.toml --only drc,lvs,pex || exit 1; done
	@mkdir -p doc/img
	@for cell in $(LAYOUTS); do $(PYTHON_EXE) hoist_pump/layout_png.py build/layout/$$cell.gds doc/img/$$cell.png || exit 1; done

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

# event-driven model: block benches through signoff, then the long records from their parameters
MODEL_RUNS = build/signoff/hoist_pump.sim.model_mean/spec/model_mean

model: all
	rm -rf $(MODEL_RUNS)
	$(call SIM,model_mean)
	@test $$(ls $(MODEL_RUNS)/*/params.json | wc -l) -eq 1 || { echo "model: expected one params.json under $(MODEL_RUNS)"; exit 1; }
	$(PYTHON) -m hoist_pump.model_records $(MODEL_RUNS)/*/params.json build/model

# make test takes the parameters from the sign-off's own model_mean run at tt, which is the run
# that make model would repeat (same bench, row conditions and seed), so its records cost no simulation.
SIGNOFF_MODEL_RUNS = build/signoff/hoist_pump/spec/model_mean

model_from_signoff:
	@test $$(ls $(SIGNOFF_MODEL_RUNS)/tt_*/params.json | wc -l) -eq 1 || { echo "model: expected one tt params.json under $(SIGNOFF_MODEL_RUNS)"; exit 1; }
	$(PYTHON) -m hoist_pump.model_records $(SIGNOFF_MODEL_RUNS)/tt_*/params.json build/model

# crossings of the specification's ranges, outside CI (make -j4 crossings)
# signoff keeps one run folder for each bench, so a bench's corners run one after another.
CROSSINGS = runs/crossings.toml
CROSSING_CORNERS = ss_cold_high ff_hot_low ff_passives_high ss_passives_low
CROSSING_BENCHES = divider comparator_delay offset precharge pulse phase_gen wake regulate
CROSS_AT_offset = --samples 30
CROSS_AT_wake = --at vin=3.0 --at iload=100e-6
CROSS_AT_regulate = --at vin=3.6 --at iload=10e-6
CROSS_CORNERS_phase_gen = ff_hot_low

build/crossings/%.done: all
	@mkdir -p build/crossings
	@for corner in $(or $(CROSS_CORNERS_$*),$(CROSSING_CORNERS)); do \
	  log=build/crossings/$*.$$corner.log; \
	  signoff sim $(CROSSINGS) $* --corner $$corner $(CROSS_AT_$*) > $$log 2>&1 || { tail -5 $$log; exit 1; }; \
	done
	@touch $@

crossings: $(CROSSING_BENCHES:%=build/crossings/%.done)
	python3 runs/record_crossings.py build/crossings runs/crossings.md

# tests and the whole sign-off
pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Each run's commit, tree state and times go beside its folder for the datasheet,
# because report.json carries neither.
signoff: all
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(PYTHON) -m hoist_pump.run_record start $$name || exit 1; \
	  signoff run $$config; status=$$?; \
	  $(PYTHON) -m hoist_pump.run_record finish $$name || exit 1; \
	  [ $$status -eq 0 ] || exit 1; \
	done

# The datasheet reads the last whole signoff run and the model, and never starts either,
# because the whole run takes about 35 minutes on 8 cores.
datasheet:
	$(PYTHON) -m hoist_pump.datasheet

# The model and the datasheet run last, so that every landing shows that both work from a clean clone.
test: all pytest pending signoff model_from_signoff datasheet

clean:
	rm -rf build
