# ------------------------------------------------------------------------------
# Makefile  ---  builds Kitrel netlists, logic and stimuli
# ------------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON     ?= python3
BUILD      := build

LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlist cells rtl stimulus test check sine clean

all: netlist cells rtl stimulus

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------
# Parallel xschem runs need their own undo store, and a HOME with .xschem.

netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Cell netlists for sign-off
# ------------------------------------------------------------------------------
# The core carries its leaf cells with it, so one file serves each listed cell.

CORE_PARTS := kitrel_unit kitrel_tree kitrel_switch16 kitrel_switch8 kitrel_switch4 \
              kitrel_switch2 kitrel_switch1
CELLS      := $(BUILD)/cells/kitrel_core.spice

cells: $(CELLS) $(NETLISTS)

$(BUILD)/cells/kitrel_core.spice: $(CORE_PARTS:%=$(BUILD)/netlist/%.spice) spice/kitrel_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# ------------------------------------------------------------------------------
# Sequencer logic
# ------------------------------------------------------------------------------

YOSYS      ?= yosys
SEQUENCER  := rtl/kitrel_sequencer.sv
COSIM      := rtl/kitrel_sequencer_cosim.sv

rtl: $(BUILD)/rtl/kitrel_sequencer_cosim.so $(BUILD)/rtl/kitrel_sequencer.check

# d_cosim loads the sequencer through Verilator. ngspice's vlnggen names its
# output after the first source ending in .v, so the sources are copied so.
# Icarus through d_cosim was dropped because its shim reports every rejected
# time step as an error.
$(BUILD)/rtl/kitrel_sequencer_cosim.so: $(COSIM) $(SEQUENCER)
	@mkdir -p $(@D)
	rm -rf $(@D)/kitrel_sequencer_cosim_obj_dir
	cp $(COSIM) $(@D)/kitrel_sequencer_cosim.v
	cp $(SEQUENCER) $(@D)/kitrel_sequencer.v
	cd $(@D) && ngspice vlnggen kitrel_sequencer_cosim.v kitrel_sequencer.v > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "no $@"; exit 1; }

# Yosys read check that fails on any latch
LATCHES    := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr
READCHECK  := hierarchy -check -top kitrel_sequencer; proc; select -assert-none $(LATCHES); check -assert

$(BUILD)/rtl/kitrel_sequencer.check: $(SEQUENCER)
	@mkdir -p $(@D)
	$(YOSYS) -q -l $@.log -p 'read_slang $<; $(READCHECK)'
	@touch $@

# ------------------------------------------------------------------------------
# Stimuli
# ------------------------------------------------------------------------------

STIMULUS   := $(BUILD)/stimulus

stimulus: $(STIMULUS)/sine.vec $(STIMULUS)/wake.vec

$(STIMULUS)/%.vec: kitrel/stimulus.py
	@mkdir -p $(@D)
	$(PYTHON) -m kitrel.stimulus $* $@

# ------------------------------------------------------------------------------
# Measurement tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
# Every configuration in signoff/ runs whole. Only SIGNOFF PASS is signed off;
# SIGNOFF OPEN means that all that failed stands in signoff/pending.

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: test all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

sine: all
	signoff sim signoff/kitrel.toml sine --corner tt

clean:
	rm -rf $(BUILD)
