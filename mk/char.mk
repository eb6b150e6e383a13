# Characterisation (scripts/char.tcl), the committed Liberty and the Verilog models.
#
#   make char C=<cell> CORNER=tt|ss      ngspice -> $(CHAR_RUN)/<cell>.lib, then compared figure by figure
#                                        with lib/exg_<corner>/<cell>.lib (scripts/libcompare.tcl: 1 %, or
#                                        0.5 ps for times); UPDATE=1 installs it there instead, only
#                                        when its inputs (scripts/char.tcl char::inputs) are committed:
#                                        the header names that commit
#   make corners C=<cell>                the same at ff, sf and fs (not in CI)
#   make verilog                         verilog/<cell>.v from lib/exg_tt/<cell>.lib for every cell of cells.tsv
CHAR_RUN ?= $(BUILD)/char/$(C)_$(CORNER)
CHAR_LIB  = lib/exg_$(CORNER)/$(C).lib

.PHONY: char corners verilog

char:
	@$(KITCHECK)
	@$(MAKE) --no-print-directory $(BUILD)/$(C)/cell.done
	@echo "== char $(C) $(CORNER): ngspice -> $(CHAR_RUN)/$(C).lib (points.tsv, ngspice.log beside it)"
	@tclsh scripts/char.tcl $(C) $(CORNER) -rundir $(CHAR_RUN) -netlist $(BUILD)/$(C)/$(C)_pex.spice
	@if [ -n "$(UPDATE)" ]; then \
	  tclsh scripts/char.tcl -check-inputs $(CHAR_RUN)/$(C).lib $(C) || \
	    { echo "char: not installed: commit the inputs first, then run make char C=$(C) CORNER=$(CORNER) UPDATE=1 again"; exit 1; }; \
	  mkdir -p lib/exg_$(CORNER) && cp $(CHAR_RUN)/$(C).lib $(CHAR_LIB) && echo "char: $(CHAR_LIB) updated"; \
	elif [ ! -f $(CHAR_LIB) ]; then \
	  echo "char: $(CHAR_LIB) is missing; run make char C=$(C) CORNER=$(CORNER) UPDATE=1 and commit it"; exit 1; \
	else \
	  tclsh scripts/libcompare.tcl $(CHAR_LIB) $(CHAR_RUN)/$(C).lib; \
	fi

corners:
	@$(KITCHECK)
	@for k in ff sf fs; do $(MAKE) --no-print-directory char C=$(C) CORNER=$$k || exit 1; done

verilog:
	@$(KITCHECK)
	@for c in $$(grep -v '^#' netlist/cells.tsv | cut -f1); do \
	  tclsh scripts/verilog.tcl $$c || exit 1; done
