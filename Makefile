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

.PHONY: all netlist cells rtl stimulus array test check sine mismatch mismatch-inl \
        mismatch-sine clean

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

stimulus: $(STIMULUS)/sine.vec $(STIMULUS)/wake.vec $(STIMULUS)/sine.pwl

$(STIMULUS)/sine.pwl: $(STIMULUS)/sine.vec

$(STIMULUS)/%.vec: kitrel/stimulus.py
	@mkdir -p $(@D)
	$(PYTHON) -m kitrel.stimulus $* $@

# ------------------------------------------------------------------------------
# Unit array layout
# ------------------------------------------------------------------------------
# One Magic run draws, checks and extracts the array in its build directory.
# netgen compares it with the core's unit groups, and KLayout repeats the DRC.

MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KLAYOUTDRC := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc
LAYOUT     := $(BUILD)/layout
ARRAYDEPS  := layout/kitrel_array.tcl layout/kitrel_array_lvs.tcl spice/kitrel_array.spice \
              $(BUILD)/cells/kitrel_core.spice

array: $(LAYOUT)/kitrel_array.done

$(LAYOUT)/kitrel_array.done: $(ARRAYDEPS)
	@mkdir -p $(@D)
	cd $(@D) && rm -f *.mag *.ext && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/kitrel_array.tcl) > magic.log 2>&1 || { cat magic.log; exit 1; }
	cat $(BUILD)/cells/kitrel_core.spice spice/kitrel_array.spice > $(@D)/kitrel_array_ref.spice
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) netgen -batch source $(abspath layout/kitrel_array_lvs.tcl) \
	    > netgen.log 2>&1
	cd $(@D) && klayout -b -rd input=kitrel_array.gds -rd report=kitrel_array_klayout.xml \
	    -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 -r $(KLAYOUTDRC) > klayout.log 2>&1
	@cd $(@D) && magic=$$(sed -n 's/^DRC errors *//p' kitrel_array_report.txt) \
	    && klayout=$$(grep -c '<item>' kitrel_array_klayout.xml || true) \
	    && if grep -q 'Circuits match uniquely' kitrel_array_lvs.txt \
	          && ! grep -q 'Property errors' kitrel_array_lvs.txt; then lvs=match; else lvs=mismatch; fi \
	    && sed -n '/^Size/,$$p' kitrel_array_report.txt \
	    && echo "Magic DRC $$magic, KLayout DRC $$klayout, LVS $$lvs" \
	    && test "$$magic" = 0 && test "$$klayout" = 0 && test $$lvs = match
	@touch $@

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

# JOBS limits the parallel runs of the sign-off (all cores when empty).

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS       ?=

check: test all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $(if $(JOBS),-j $(JOBS)) $$config || exit 1; \
	done

sine: all
	signoff sim signoff/kitrel.toml sine --corner tt

# ------------------------------------------------------------------------------
# Mismatch survey
# ------------------------------------------------------------------------------
# Outside CI. signoff sim --seed 1 draws seeds 10001 onwards, clear of the
# seeds 1 to 8 that the sign-off rows use. The sine rows have no samples of
# their own, so the sine run also repeats the nominal tt once.

MISMATCH       ?= $(BUILD)/mismatch
MISMATCH_CORES ?= 2
MISMATCH_SEED  := 1
INL_SAMPLES    := 32
SINE_SAMPLES   := 8

mismatch: mismatch-inl mismatch-sine
	$(PYTHON) -m kitrel.mismatch --inl $(MISMATCH)/inl $(INL_SAMPLES) \
	    --sine $(MISMATCH)/sine $(SINE_SAMPLES) --output doc/mismatch.rst

mismatch-inl: all
	signoff sim signoff/kitrel.toml inl --corner tt --samples $(INL_SAMPLES) \
	    --seed $(MISMATCH_SEED) -j $(MISMATCH_CORES) --out $(MISMATCH)/inl

mismatch-sine: all
	signoff sim signoff/kitrel.toml sine --corner tt --samples $(SINE_SAMPLES) \
	    --seed $(MISMATCH_SEED) -j $(MISMATCH_CORES) --out $(MISMATCH)/sine

# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------
# Outside CI. Each block's shortest bench runs once at the twelve crossed
# corners. signoff sim exits 1 on a missed row, so its output goes through tee
# and the gatherer fails on any corner that printed no figures. The benches run
# one after another, because two wake runs already hold about 4.4 GB.

CROSSED         ?= $(BUILD)/crossed
CROSSED_CORES   ?= 2
CROSSED_CONFIG  := crossed/kitrel_crossed.toml
CROSSED_BENCHES := bias window switching wake
CROSSED_CORNERS := sf_low_cold sf_low_hot sf_high_cold sf_high_hot \
                   fs_low_cold fs_low_hot fs_high_cold fs_high_hot \
                   ss_low_hot ff_high_cold ss_cold_passives_low ff_hot_passives_high

EMPTY           :=
COMMA           := ,
CROSSED_LIST    := $(subst $(EMPTY) $(EMPTY),$(COMMA),$(strip $(CROSSED_CORNERS)))

.PHONY: crossed $(CROSSED_BENCHES:%=crossed-%)
.NOTPARALLEL: crossed

crossed: $(CROSSED_BENCHES:%=crossed-%)
	$(PYTHON) -m kitrel.crossed $(CROSSED) $(CROSSED_BENCHES) --config $(CROSSED_CONFIG) \
	    --corners $(CROSSED_LIST) --output doc/crossed.rst

$(CROSSED_BENCHES:%=crossed-%): crossed-%: all
	@mkdir -p $(CROSSED)
	signoff sim $(CROSSED_CONFIG) $* --corner $(CROSSED_LIST) -j $(CROSSED_CORES) \
	    --out $(CROSSED)/$* 2>&1 | tee $(CROSSED)/$*.log

clean:
	rm -rf $(BUILD)
