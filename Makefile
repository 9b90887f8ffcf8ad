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

.PHONY: all netlist cells rtl stimulus array array-rx layout-png row clocktree clocktree-rx \
        core core-rc test check sine mismatch mismatch-inl mismatch-sine clean model seq \
        datasheet

all: netlist cells rtl stimulus model seq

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
# Behavioural model
# ------------------------------------------------------------------------------

VERILATOR  ?= verilator
MODEL      := $(BUILD)/model
MODELSRC   := rtl/kitrel_model_run.sv rtl/kitrel_model.sv

model: $(MODEL)/kitrel_model

# Test sessions can start this build at the same time, so each run builds in
# its own directory and moves the binary into place when done.
$(MODEL)/kitrel_model: $(MODELSRC)
	@mkdir -p $(@D)
	@obj=$(abspath $(MODEL))/obj.$$$$ && rm -rf $$obj && echo "verilator $(MODELSRC)" \
	    && { $(VERILATOR) --binary -j 2 -O3 -Wall -Wno-UNUSEDSIGNAL --quiet-stats -CFLAGS -O2 \
	             --top-module kitrel_model_run -Mdir $$obj -o $$obj/kitrel_model $(MODELSRC) \
	             > $$obj.log 2>&1 || { cat $$obj.log; rm -rf $$obj $$obj.log; exit 1; }; } \
	    && mv -f $$obj/kitrel_model $@ && mv -f $$obj.log $(MODEL)/verilator.log && rm -rf $$obj

# ------------------------------------------------------------------------------
# Sequencer testbenches
# ------------------------------------------------------------------------------
# Verilator runs the sequencer around the model, Icarus the reset test from
# unknown state. Both build in a scratch directory like the model.

IVERILOG   ?= iverilog
SEQ        := $(BUILD)/seq
SEQSRC     := benches/seq/kitrel_seq_bench.sv $(SEQUENCER) rtl/kitrel_model.sv
RESETSRC   := benches/seq/kitrel_seq_reset.sv $(SEQUENCER)

seq: $(SEQ)/kitrel_seq_bench $(SEQ)/kitrel_seq_reset.vvp

$(SEQ)/kitrel_seq_bench: $(SEQSRC)
	@mkdir -p $(@D)
	@obj=$(abspath $(SEQ))/obj.$$$$ && rm -rf $$obj && echo "verilator $(SEQSRC)" \
	    && { $(VERILATOR) --binary --timing --sched-zero-delay -j 2 -O3 --quiet-stats \
	             -CFLAGS -O2 --top-module kitrel_seq_bench -Mdir $$obj -o $$obj/kitrel_seq_bench \
	             $(SEQSRC) > $$obj.log 2>&1 || { cat $$obj.log; rm -rf $$obj $$obj.log; exit 1; }; } \
	    && mv -f $$obj/kitrel_seq_bench $@ && mv -f $$obj.log $(SEQ)/verilator.log && rm -rf $$obj

$(SEQ)/kitrel_seq_reset.vvp: $(RESETSRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@.$$$$ -s kitrel_seq_reset $(RESETSRC) && mv -f $@.$$$$ $@

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Outside CI. Rewrites the datasheet's table from the sign-off runs in RUNS
# (LABEL=FOLDER, the first that holds a row gives it) and its curves from the
# run folder RUN and the wake run WAKERUN, with matplotlib.

RUN        ?= $(BUILD)/signoff/kitrel
WAKERUN    ?= $(RUN)
RUNS       ?= CI=$(RUN)

datasheet: $(MODEL)/kitrel_model
	$(PYTHON) -m kitrel.datasheet $(RUNS:%=--run %) doc/datasheet_figures.rst
	$(PYTHON) doc/plot_datasheet.py $(RUN) $(WAKERUN) doc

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

# Outside CI. Both targets take CELL (kitrel_core for the core) and read the
# GDS that the cell's own layout target wrote. array-rx extracts the flat cell
# with resistance and takes one operating point at tt, with VBN from a bench
# source and every other port at 1.0 V unless RXPORTS sets it. RXPORTS holds
# the core's ports (the bias bench's VCAS, one data side and one clock side
# on), which the array lacks. RXBIAS gives one schematic unit 10 uA at a drain
# of 1.0 V. The target fails on a drop over 0.1 mV.

CELL       ?= kitrel_array
CELLGDS    ?= $(firstword $(wildcard $(LAYOUT)/$(CELL).gds $(LAYOUT)/*/$(CELL).gds) \
              $(LAYOUT)/$(CELL).gds)
ARRAYRX    := $(LAYOUT)/rx
RXBIAS     := 0.9211
RXPORTS    ?= VDD=1.8 VCAS=1.3755 RCK=1.8 RCKB=0 DP*=1.8 DN*=0 OUTP=1.5 OUTN=1.5
RXLIB      := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/sky130.lib.spice
RXMAGIC    := 'gds read $(abspath $(CELLGDS))' 'load $(CELL)' 'flatten $(CELL)_rx' \
              'load $(CELL)_rx' 'select top cell' 'extract all' 'extresist tolerance 10' \
              'extresist all' \
              'ext2spice lvs' 'ext2spice extresist on' 'ext2spice cthresh infinite' \
              'ext2spice -o $(CELL)_rx.spice' 'quit -noprompt'
PYTHON_EXE ?= python3
PNGWIDTH   ?= 1200

array-rx: $(ARRAYRX)/$(CELL)_rx.log
	@cat $(ARRAYRX)/$(CELL)_rx.time
	$(PYTHON) -m kitrel.meshdrop measure $(ARRAYRX)/$(CELL)_rx.spice $(CELL)_rx \
	    $(ARRAYRX)/$(CELL)_rx.log $(ARRAYRX)/$(CELL)_rx_report.txt

$(ARRAYRX)/$(CELL)_rx.log: $(CELLGDS) kitrel/meshdrop.py
	@mkdir -p $(@D)
	cd $(@D) && rm -f $(CELL)_rx* && printf '%s\n' $(RXMAGIC) > $(CELL)_rx.tcl \
	    && start=$$(date +%s) \
	    && { magic -dnull -noconsole -rcfile $(MAGICRC) $(CELL)_rx.tcl > $(CELL)_rx_magic.log 2>&1 \
	         || { tail -30 $(CELL)_rx_magic.log; exit 1; }; } \
	    && test -s $(CELL)_rx.spice \
	    && echo "Extraction $$(($$(date +%s) - start)) s" > $(CELL)_rx.time
	$(PYTHON) -m kitrel.meshdrop deck $(@D)/$(CELL)_rx.spice $(CELL)_rx $(@D)/$(CELL)_rx.sp \
	    --library $(RXLIB) --bias $(RXBIAS) $(RXPORTS:%='--port=%')
	cd $(@D) && start=$$(date +%s) \
	    && { ngspice -b $(CELL)_rx.sp > $(CELL)_rx.tmp 2>&1 || { tail -30 $(CELL)_rx.tmp; exit 1; }; } \
	    && echo "Operating point $$(($$(date +%s) - start)) s" >> $(CELL)_rx.time \
	    && mv $(CELL)_rx.tmp $(CELL)_rx.log

layout-png: $(CELLGDS) doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $(CELLGDS) doc/$(CELL).png --cell $(CELL) --width $(PNGWIDTH)
	@size=$$(wc -c < doc/$(CELL).png) && echo "doc/$(CELL).png $$((size / 1024)) kB" \
	    && test $$size -lt 204800

# ------------------------------------------------------------------------------
# Switching row layout
# ------------------------------------------------------------------------------
# One Magic run draws the switching cells and the row, sets the row under the
# array and its channel, and checks and extracts both. netgen compares each
# cell, the row and the assembly, and KLayout repeats the DRC on both.

ROW        := $(LAYOUT)/row
ROWDEPS    := layout/kitrel_row.tcl layout/kitrel_row_lvs.tcl spice/kitrel_row.spice \
              spice/kitrel_array.spice $(BUILD)/cells/kitrel_core.spice $(LAYOUT)/kitrel_array.done
ROWCHECKS  := kitrel_switch16 kitrel_switch8 kitrel_switch4 kitrel_switch2 kitrel_switch1 \
              kitrel_leafload kitrel_row kitrel_rowchannel

row: $(ROW)/kitrel_row.done

$(ROW)/kitrel_row.done: $(ROWDEPS)
	@mkdir -p $(@D)
	cd $(@D) && rm -f *.mag *.ext *.xml && CORE_NETLIST=$(abspath $(BUILD)/cells/kitrel_core.spice) \
	    ARRAY_DIR=$(abspath $(LAYOUT)) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/kitrel_row.tcl) > magic.log 2>&1 || { cat magic.log; exit 1; }
	cat $(BUILD)/cells/kitrel_core.spice spice/kitrel_array.spice spice/kitrel_row.spice \
	    > $(@D)/kitrel_row_ref.spice
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) netgen -batch source $(abspath layout/kitrel_row_lvs.tcl) \
	    > netgen.log 2>&1
	cd $(@D) && for gds in kitrel_row kitrel_rowchannel; do \
	    klayout -b -rd input=$$gds.gds -rd report=$${gds}_klayout.xml -rd thr=1 -rd feol=1 \
	        -rd beol=1 -rd offgrid=1 -r $(KLAYOUTDRC) > $${gds}_klayout.log 2>&1 || exit 1; done
	@cd $(@D) && magic=$$(sed -n 's/^DRC errors *//p' kitrel_row_report.txt) \
	    && test -s kitrel_row_klayout.xml && test -s kitrel_rowchannel_klayout.xml \
	    && klayout=$$(cat kitrel_row_klayout.xml kitrel_rowchannel_klayout.xml | grep -c '<item>' || true) \
	    && lvs=match && for cell in $(ROWCHECKS); do \
	        grep -q 'Circuits match uniquely' $${cell}_lvs.txt \
	        && ! grep -q 'Property errors' $${cell}_lvs.txt || lvs=mismatch; done \
	    && sed -n '/^Size/,$$p' kitrel_row_report.txt \
	    && echo "Magic DRC $$magic, KLayout DRC $$klayout, LVS $$lvs" \
	    && test "$$magic" = 0 && test "$$klayout" = 0 && test $$lvs = match
	@touch $@

# ------------------------------------------------------------------------------
# Clock tree layout
# ------------------------------------------------------------------------------
# Same flow as the array, in a directory of its own.

CLOCKTREE     := $(LAYOUT)/clocktree
CLOCKTREEDEPS := layout/kitrel_clocktree.tcl layout/kitrel_clocktree_lvs.tcl \
                 spice/kitrel_clocktree.spice $(BUILD)/netlist/kitrel_tree.spice

clocktree: $(CLOCKTREE)/kitrel_clocktree.done

$(CLOCKTREE)/kitrel_clocktree.done: $(CLOCKTREEDEPS)
	@mkdir -p $(@D)
	cd $(@D) && rm -f *.mag *.ext kitrel_clocktree.spice kitrel_clocktree.gds kitrel_clocktree_*.txt \
	    kitrel_clocktree_klayout.xml && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/kitrel_clocktree.tcl) > magic.log 2>&1 || { cat magic.log; exit 1; }
	cat $(BUILD)/netlist/kitrel_tree.spice spice/kitrel_clocktree.spice > $(@D)/kitrel_clocktree_ref.spice
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) netgen -batch source $(abspath layout/kitrel_clocktree_lvs.tcl) \
	    > netgen.log 2>&1
	cd $(@D) && klayout -b -rd input=kitrel_clocktree.gds -rd report=kitrel_clocktree_klayout.xml \
	    -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 -r $(KLAYOUTDRC) > klayout.log 2>&1
	@cd $(@D) && magic=$$(sed -n 's/^DRC errors *//p' kitrel_clocktree_report.txt) \
	    && klayout=$$(grep -c '<item>' kitrel_clocktree_klayout.xml || true) \
	    && if grep -q 'Circuits match uniquely' kitrel_clocktree_lvs.txt \
	          && ! grep -q 'Property errors' kitrel_clocktree_lvs.txt; then lvs=match; else lvs=mismatch; fi \
	    && sed -n '/^Stages/,$$p' kitrel_clocktree_report.txt \
	    && echo "Magic DRC $$magic, KLayout DRC $$klayout, LVS $$lvs" \
	    && test -n "$$magic" && test "$$magic" = 0 && test "$$klayout" = 0 && test $$lvs = match
	@touch $@

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------
# The tree, the row and the array with its channel, joined and labelled, and
# compared with the core netlist without its wire estimates.

CORE     := $(LAYOUT)/core
COREDEPS := layout/kitrel_core.tcl layout/kitrel_core_lvs.tcl $(BUILD)/cells/kitrel_core.spice \
            $(ROW)/kitrel_row.done $(CLOCKTREE)/kitrel_clocktree.done

core: $(CORE)/kitrel_core.done

$(CORE)/kitrel_core.done: $(COREDEPS)
	@mkdir -p $(@D)
	cd $(@D) && rm -f *.mag *.ext *.xml && ROW_DIR=$(abspath $(ROW)) TREE_DIR=$(abspath $(CLOCKTREE)) \
	    ARRAY_DIR=$(abspath $(LAYOUT)) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/kitrel_core.tcl) > magic.log 2>&1 || { cat magic.log; exit 1; }
	cp $(BUILD)/cells/kitrel_core.spice $(@D)/kitrel_core_ref.spice
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) netgen -batch source $(abspath layout/kitrel_core_lvs.tcl) \
	    > netgen.log 2>&1
	cd $(@D) && klayout -b -rd input=kitrel_core.gds -rd report=kitrel_core_klayout.xml \
	    -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 -r $(KLAYOUTDRC) > klayout.log 2>&1
	@cd $(@D) && magic=$$(sed -n 's/^DRC errors *//p' kitrel_core_report.txt) \
	    && klayout=$$(grep -c '<item>' kitrel_core_klayout.xml || true) \
	    && if grep -q 'Circuits match uniquely' kitrel_core_lvs.txt \
	          && ! grep -q 'Property errors' kitrel_core_lvs.txt; then lvs=match; else lvs=mismatch; fi \
	    && cat kitrel_core_report.txt \
	    && echo "Magic DRC $$magic, KLayout DRC $$klayout, LVS $$lvs" \
	    && test -n "$$magic" && test "$$magic" = 0 && test "$$klayout" = 0 && test $$lvs = match
	@touch $@

# Outside CI. Extracts the tree with resistance and runs one transient at tt
# for the leaf skew. ngspice reads no variables in paths, so the deck is copied
# with them written out.

CLOCKTREERX := $(CLOCKTREE)/rx

clocktree-rx: $(CLOCKTREE)/kitrel_clocktree.done layout/kitrel_clocktree_rx.tcl \
              benches/blocks/clocktree_rx.sp $(BUILD)/cells/kitrel_core.spice
	@mkdir -p $(CLOCKTREERX)
	cd $(CLOCKTREERX) && rm -f *.ext *.sim *.nodes *.spice *.txt *.sp *.log \
	    && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/kitrel_clocktree_rx.tcl) \
	    > magic.log 2>&1 || { cat magic.log; exit 1; }
	sed -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|\$$ROOT|$(CURDIR)|g' benches/blocks/clocktree_rx.sp \
	    > $(CLOCKTREERX)/clocktree_rx.sp
	cd $(CLOCKTREERX) && ngspice -b clocktree_rx.sp > ngspice.log 2>&1 \
	    || { tail -30 ngspice.log; exit 1; }
	@cd $(CLOCKTREERX) && grep -q '^Leaf nets' kitrel_clocktree_rx_report.txt \
	    && cat kitrel_clocktree_rx_report.txt && grep '^skew' ngspice.log \
	    && test $$(grep -cE '^skew ckb? (rise|fall) [0-9.e+-]+ ps' ngspice.log) = 4 \
	    && ! grep -q '^skew failed' ngspice.log

# ------------------------------------------------------------------------------
# Core with resistance
# ------------------------------------------------------------------------------
# Outside CI. The INL sweep (the sign-off's 8 seeds) and the leaf skew run on
# the core extracted with resistance, at tt. Their figures are recorded in
# doc/layout.rst together with the mesh drops of array-rx.

CORERC       ?= $(BUILD)/rc
CORERC_CORES ?= 4

core-rc: all core
	signoff sim rc/kitrel_rc.toml core --corner tt --out $(CORERC)/core
	signoff sim rc/kitrel_rc.toml inl --corner tt --samples 8 -j $(CORERC_CORES) \
	    --out $(CORERC)/inl

# ------------------------------------------------------------------------------
# Measurement tests
# ------------------------------------------------------------------------------

# One BLAS thread: the fit's tests spend several times the CPU on more.
test:
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
# Every configuration in signoff/ runs whole. Only SIGNOFF PASS is signed off;
# SIGNOFF OPEN means that all that failed stands in signoff/pending.

# JOBS limits the parallel runs of the sign-off (all cores when empty).

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS       ?=

check: test all core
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
# seeds 1 to 8 that the sign-off rows use. The sine rows of the sign-off have
# no samples, so the sine run uses the sampled row of seeds/kitrel_seeds.toml
# and also repeats the nominal tt once.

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
	signoff sim seeds/kitrel_seeds.toml sine --corner tt --samples $(SINE_SAMPLES) \
	    --seed $(MISMATCH_SEED) -j $(MISMATCH_CORES) --out $(MISMATCH)/sine

# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------
# Outside CI. Each target runs the model bench through signoff sim and writes
# its own document from the run folder. The model bench's figures that no row
# of the target's run uses are missing there, so signoff sim may exit 1 and
# its output goes through tee; the generator fails on a missing file.
#   model-nyquist  63 cycles in 128 samples at ss_cold, model and transistors
#   model-seeds    SFDR to Nyquist with the mismatch survey's seeds (tones only)
#   model-rc       SFDR to Nyquist with the leaf timing under resistance, at tt

MODELRUNS   ?= $(BUILD)/modelruns
MODEL_CORES ?= 4
MODELSEEDS  := 8

.PHONY: model-nyquist model-seeds model-rc

model-nyquist: all $(STIMULUS)/sine63.vec
	@mkdir -p $(MODELRUNS)
	KITREL_MODEL_STIMULUS=sine63 signoff sim signoff/kitrel.toml model --corner ss_cold \
	    --out $(MODELRUNS)/nyquist 2>&1 | tee $(MODELRUNS)/nyquist.log
	$(PYTHON) -m kitrel.modelrecord nyquist $(MODELRUNS)/nyquist/spec/model/ss_cold \
	    --run "signoff sim of the model bench with KITREL_MODEL_STIMULUS=sine63" \
	    --output doc/model_nyquist.rst

model-seeds: all
	@mkdir -p $(MODELRUNS)
	KITREL_MODEL_TONES_ONLY=1 signoff sim seeds/kitrel_seeds.toml model --corner tt \
	    --samples $(MODELSEEDS) --seed $(MISMATCH_SEED) -j $(MODEL_CORES) \
	    --out $(MODELRUNS)/seeds 2>&1 | tee $(MODELRUNS)/seeds.log
	$(PYTHON) -m kitrel.modelrecord seeds $(MODELRUNS)/seeds --row sfdr_model_seeds \
	    --run "signoff sim seeds/kitrel_seeds.toml model --samples $(MODELSEEDS) --seed $(MISMATCH_SEED)" \
	    --output doc/model_seeds.rst

model-rc: all core
	@mkdir -p $(MODELRUNS)
	signoff sim signoff/kitrel_core.toml core --corner tt --out $(MODELRUNS)/rc_c
	signoff sim rc/kitrel_rc.toml core --corner tt --out $(MODELRUNS)/rc_r 2>&1 \
	    | tee $(MODELRUNS)/rc_r.log
	KITREL_MODEL_TONES_ONLY=1 signoff sim signoff/kitrel.toml model --corner tt \
	    --out $(MODELRUNS)/rc_model 2>&1 | tee $(MODELRUNS)/rc_model.log
	$(PYTHON) -m kitrel.modelrecord rc $(MODELRUNS)/rc_model/spec/model/tt/model.params \
	    $(MODELRUNS)/rc_c/spec/core/tt/leaves.txt $(MODELRUNS)/rc_r/spec/core/tt/leaves.txt \
	    --workdir $(MODELRUNS)/rc --output doc/model_rc.rst \
	    --run "signoff sim of the core bench (signoff/kitrel_core.toml, rc/kitrel_rc.toml) and of the model bench at tt"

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
CROSSED_FILE    := crossed/kitrel_corners.toml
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
	$(PYTHON) -m kitrel.crossed $(CROSSED) $(CROSSED_BENCHES) --config $(CROSSED_FILE) \
	    --corners $(CROSSED_LIST) --output doc/crossed.rst

$(CROSSED_BENCHES:%=crossed-%): crossed-%: all
	@mkdir -p $(CROSSED)
	signoff sim $(CROSSED_CONFIG) $* --corner $(CROSSED_LIST) -j $(CROSSED_CORES) \
	    --out $(CROSSED)/$* 2>&1 | tee $(CROSSED)/$*.log

clean:
	rm -rf $(BUILD)
