# make drc          every cell of layout/ in one run: one GDS with each cell alone and its
#                   abutment array, one kit run_drc.py, one own-deck run, the kit XOR
#                   -> $(BUILD)/drc/library/drc_report.txt (a verdict line per cell)
# make drc C=<cell> the same for one cell -> $(BUILD)/drc/<cell>/drc_report.txt
# (scripts/drc.tcl). "No C": C not set on the command line or in the environment, or set empty
# (C= forces the library run whatever a calling make passed down).
.PHONY: drc

DRC_LIBRARY = $(if $(filter file,$(origin C)),1,$(if $(strip $(C)),,1))
DRC_CELLS   = $(if $(DRC_LIBRARY),$(CELLS),$(C))
DRC_RUN     = $(BUILD)/drc/$(if $(DRC_LIBRARY),library,$(C))

drc:
	@$(KITCHECK)
	@test -n "$(DRC_CELLS)" || { echo "drc: no cell in $(LAYOUT)"; exit 1; }
	@$(MAKE) --no-print-directory $(foreach c,$(DRC_CELLS),$(BUILD)/$(c)/cell.done)
	@echo "== drc $(DRC_CELLS): kit run_drc.py + rules/exg_rules.drc + kit XOR -> $(DRC_RUN)/drc_report.txt"
	@tclsh scripts/drc.tcl "$(DRC_CELLS)" $(DRC_RUN) -build $(BUILD)
