# extraguard -- guard-ringed logic cells for IHP SG13G2 (see README.md)
#
#   make cell C=exg_inv_2          layout -> GDS, LEF, LVS and parasitic netlists (build/<cell>/);
#                                  gates: LEF check, parasitics against a C-only extraction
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
#   make signoff [J=n]             all of the above for every cell (J cells at once), the main job
#   make test [TJ=n]               the test suite (tests/run.tcl); T='glob' runs some tests only;
#                                  after the main job, TJ test files at once (default: the usable cores)
#   make bench                     main job wall time vs cells (1 and 4) and J (1, 2) -> doc/bench.md

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
TOP         := $(abspath .)
KIT         ?= ihp-sg13g2
PDK_ROOT    ?= /opt/pdk
PYTHON_EXE  ?= /opt/eda/bin/python3
FLOW_HOME   ?= /opt/orfs/flow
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
# The project's KLayout Python scripts run in $(PYTHON_EXE) with the klayout module (no 2 s
# application start a call): scripts/klayout_py.py SCRIPT -rd NAME=VALUE ...
KPY      = $(PYTHON_EXE) $(TOP)/scripts/klayout_py.py
KITPATH  = $(shell tclsh $(TOP)/scripts/kit.tcl path $(1) 2>/dev/null)

.PHONY: cell signoff test bench

# The cell's build views; other steps depend on $(BUILD)/<cell>/cell.done.
cell:
	@$(KITCHECK)
	@$(MAKE) --no-print-directory $(BUILD)/$(C)/cell.done
	@tclsh scripts/views.tcl lef $(C) $(BUILD)/$(C)/$(C).lef $(if $(UPDATE),update)
	@$(KPY) scripts/lef_check.py -rd lef=lef/$(C).lef -rd gds=$(BUILD)/$(C)/$(C).gds \
	  -rd cdl=netlist/$(C).cdl -rd cell=$(C) -rd report=$(BUILD)/$(C)/lef_check.txt \
	  -rd techlef=$(call KITPATH,techlef) -rd librelane_tracks=$(call KITPATH,tracks) \
	  -rd orfs_tracks=$(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
	@tclsh scripts/library.tcl width $(C) lef/$(C).lef
	@tclsh scripts/pex_check.tcl $(C) -pex $(BUILD)/$(C)/$(C)_pex.spice -conly $(BUILD)/$(C)/$(C)_conly.spice \
	  -lvs $(BUILD)/$(C)/$(C)_lvs.spice -report $(BUILD)/$(C)/pex_check.txt > $(BUILD)/$(C)/pex_check.log 2>&1 \
	  || { cat $(BUILD)/$(C)/pex_check.log; exit 1; }
	@tail -1 $(BUILD)/$(C)/pex_check.txt

$(BUILD)/%/cell.done: $(LAYOUT)/%.mag scripts/cell.tcl scripts/lvs_marks.py scripts/library.tcl netlist/cells.tsv
	@$(KITCHECK)
	@echo "== cell $*: Magic -> $(BUILD)/$*/"
	@rm -rf $(BUILD)/$* && mkdir -p $(BUILD)/$*
	@cd $(BUILD)/$* && EXG_CELL=$* EXG_OUT=$(BUILD)/$* EXG_TOP=$(TOP) EXG_LAYOUT=$(LAYOUT) \
	  magic -dnull -noconsole -rcfile $(call KITPATH,magicrc) $(TOP)/scripts/cell.tcl \
	  > $(BUILD)/$*/magic.log 2>&1 || { tail -20 $(BUILD)/$*/magic.log; exit 1; }
	@grep '^cell.tcl:' $(BUILD)/$*/magic.log
	@$(KPY) scripts/lvs_marks.py -rd src=$(BUILD)/$*/$*.magic.gds -rd dst=$(BUILD)/$*/$*.gds
	@if [ -f $(BUILD)/$*/$*_lvs_bench.magic.gds ]; then $(KPY) scripts/lvs_marks.py \
	  -rd src=$(BUILD)/$*/$*_lvs_bench.magic.gds -rd dst=$(BUILD)/$*/$*_lvs_bench.gds; fi
	@touch $@
	@echo "== cell $*: done; GDS $(BUILD)/$*/$*.gds, netlists $(BUILD)/$*/$*_{lvs,pex}.spice"

# The main job: every cell through every sign-off step, cells side by side (J at once; default the
# cores this job may run on; J=1 is serial), then the library DRC and the block (scripts/signoff.tcl).
# Each step compares what it regenerates with the committed view and fails on a difference or a
# failed check. One log per cell under $(BUILD)/signoff/, a summary table at the end.
signoff:
	@bash scripts/setup.sh
	@$(KITCHECK)
	@tclsh scripts/signoff.tcl -j "$(J)" -build $(BUILD) -layout $(LAYOUT)

# The test suite; its first test runs the main job (make signoff).
test:
	@bash scripts/setup.sh
	@tclsh tests/run.tcl $(if $(TJ),-j $(TJ)) $(T)

# Each area of the flow adds its targets in a fragment of its own.
-include mk/*.mk

# A benchmark, not a test: make signoff for the library and for it plus copies of exg_inv_2, at
# J=1 and J=2, in scratch copies under build/bench -> doc/bench.md (see scripts/bench.tcl)
bench:
	@$(KITCHECK)
	@tclsh scripts/bench.tcl doc/bench.md
