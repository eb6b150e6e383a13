# extraguard -- guard-ringed logic cells for IHP SG13G2 (see README.md)
#
#   make cell C=exg_inv_2          layout -> GDS, LEF, LVS and parasitic netlists (build/<cell>/)
#   make drc  C=exg_inv_2          kit DRC (cell + abutment array) and the own deck (rules/)
#   make lvs  C=exg_inv_2          kit LVS and netgen against netlist/<cell>.cdl
#   make char C=exg_inv_2 CORNER=tt|ss   Liberty from ngspice into lib/exg_<corner>/
#   make verilog                   verilog/<cell>.v from the tt Liberty (specify delays)
#   make function C=exg_inv_2 CORNER=tt|ss   post-layout function: extracted netlist vs Verilog
#   make resim C=exg_inv_2 CORNER=tt|ss      independent re-simulation of the committed Liberty
#   make upset C=exg_inv_2         Qcrit per sensitive node, ours beside the kit's cell
#   make datasheet C=exg_inv_2     the one-page datasheet doc/<cell>.md
#   make block                     Yosys + OpenROAD block with the cells, kit DRC/LVS, STA
#   make corners                   Liberty at the other cornerMOSlv.lib corners (ff, sf, fs)
#   make signoff                   all of the above for every cell, the main job
#   make test                      the test suite (tests/run.tcl); T='glob' runs some tests only
#   make bench                     wall time of each step for exg_inv_2 -> doc/bench.md

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
TOP         := $(abspath .)
KIT         ?= ihp-sg13g2
PDK_ROOT    ?= /opt/pdk
PYTHON_EXE  ?= /opt/eda/bin/python3
BUILD       ?= $(TOP)/build
C           ?= exg_inv_2
LAYOUT      ?= $(TOP)/layout
CORNER      ?= tt
CELLS       := $(sort $(basename $(notdir $(wildcard $(LAYOUT)/*.mag))))
# The kit's own ngspice/KLayout set-up reads PDK; on this machine PDK names another kit.
PDK         := $(KIT)
export KIT PDK PDK_ROOT PYTHON_EXE

# Every recipe starts here: an unknown or missing kit stops with "nokit" before anything is written.
KITCHECK = tclsh $(TOP)/scripts/kit.tcl check
KITPATH  = $(shell tclsh $(TOP)/scripts/kit.tcl path $(1) 2>/dev/null)

.PHONY: cell signoff test bench

# The cell's build views; other steps depend on $(BUILD)/<cell>/cell.done.
cell:
	@$(KITCHECK)
	@$(MAKE) --no-print-directory $(BUILD)/$(C)/cell.done
	@tclsh scripts/views.tcl lef $(C) $(BUILD)/$(C)/$(C).lef $(if $(UPDATE),update)
	@klayout -b -r scripts/lef_check.py -rd lef=lef/$(C).lef -rd gds=$(BUILD)/$(C)/$(C).gds \
	  -rd cdl=netlist/$(C).cdl -rd cell=$(C) -rd report=$(BUILD)/$(C)/lef_check.txt

$(BUILD)/%/cell.done: $(LAYOUT)/%.mag scripts/cell.tcl scripts/lvs_marks.py
	@$(KITCHECK)
	@echo "== cell $*: Magic -> $(BUILD)/$*/"
	@rm -rf $(BUILD)/$* && mkdir -p $(BUILD)/$*
	@cd $(BUILD)/$* && EXG_CELL=$* EXG_OUT=$(BUILD)/$* EXG_TOP=$(TOP) EXG_LAYOUT=$(LAYOUT) \
	  magic -dnull -noconsole -rcfile $(call KITPATH,magicrc) $(TOP)/scripts/cell.tcl \
	  > $(BUILD)/$*/magic.log 2>&1 || { tail -20 $(BUILD)/$*/magic.log; exit 1; }
	@grep '^cell.tcl:' $(BUILD)/$*/magic.log
	@klayout -b -r scripts/lvs_marks.py -rd src=$(BUILD)/$*/$*.magic.gds -rd dst=$(BUILD)/$*/$*.gds
	@touch $@
	@echo "== cell $*: done; GDS $(BUILD)/$*/$*.gds, netlists $(BUILD)/$*/$*_{lvs,pex}.spice"

# The main job: every cell through every sign-off step, then the block. Each step compares what
# it regenerates with the committed view and stops on a difference or a failed check.
signoff:
	@bash scripts/setup.sh
	@$(KITCHECK)
	@for c in $(CELLS); do \
	  echo "==== signoff $$c"; \
	  $(MAKE) --no-print-directory cell C=$$c && \
	  $(MAKE) --no-print-directory drc C=$$c && \
	  $(MAKE) --no-print-directory lvs C=$$c && \
	  $(MAKE) --no-print-directory char C=$$c CORNER=tt && \
	  $(MAKE) --no-print-directory char C=$$c CORNER=ss && \
	  tclsh scripts/verilog.tcl -check $$c verilog/$$c.v && \
	  $(MAKE) --no-print-directory function C=$$c CORNER=tt && \
	  $(MAKE) --no-print-directory function C=$$c CORNER=ss && \
	  $(MAKE) --no-print-directory upset C=$$c && \
	  $(MAKE) --no-print-directory datasheet C=$$c || exit 1; \
	done
	@echo "==== signoff block"
	@$(MAKE) --no-print-directory block
	@echo "==== signoff: every cell and the block passed (reports under $(BUILD)/)"

# The test suite; its first test runs the main job (make signoff).
test:
	@bash scripts/setup.sh
	@tclsh tests/run.tcl $(T)

# Each area of the flow adds its targets in a fragment of its own.
-include mk/*.mk

# A benchmark, not a test: wall time of each step for one cell -> doc/bench.md
bench:
	@$(KITCHECK)
	@tclsh scripts/bench.tcl $(C) doc/bench.md
