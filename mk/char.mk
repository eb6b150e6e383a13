# Characterisation (scripts/char.tcl), the committed Liberty and the Verilog models.
#
#   make char C=<cell> CORNER=tt|ss      ngspice -> $(CHAR_RUN)/<cell>.lib, then compared figure by figure
#                                        with lib/exg_<corner>/<cell>.lib (scripts/libcompare.tcl: 1 %, or
#                                        0.5 ps for times); UPDATE=1 installs it there instead, only
#                                        when its inputs (scripts/char.tcl char::inputs) are committed:
#                                        the header names that commit
#   make char C=<kit cell> CORNER=tt|ss  (sg13g2_*) the same method on the kit cell's own schematic
#                                        netlist, in place: full tables (POINTS= / CPOINTS= take part
#                                        of them), then every table set beside the kit's Liberty
#                                        (scripts/kit_proof.tcl) -> $(BUILD)/kitproof/<cell>_<corner>.md,
#                                        which must equal doc/kitproof/<cell>_<corner>.md (UPDATE=1
#                                        writes it). Not in CI (tests/test_char_seq.tcl takes a sub-grid)
#   make corners C=<cell>                the same at ff, sf and fs (not in CI)
#   make verilog                         verilog/<cell>.v from lib/exg_tt/<cell>.lib for every cell of cells.tsv,
#                                        each then held to its Liberty by scripts/specify_check.tcl
CHAR_RUN ?= $(BUILD)/char/$(C)_$(CORNER)
CHAR_LIB  = lib/exg_$(CORNER)/$(C).lib

.PHONY: char corners verilog

KIT_CELL = $(filter sg13g2_%,$(C))

char:
	@$(KITCHECK)
ifneq ($(KIT_CELL),)
	@echo "== char $(C) $(CORNER) (a kit cell, its own netlist): ngspice -> $(CHAR_RUN)/$(C).lib"
	@tclsh scripts/char.tcl $(C) $(CORNER) -rundir $(CHAR_RUN) $(if $(POINTS),-points "$(POINTS)") $(if $(CPOINTS),-cpoints "$(CPOINTS)")
	@mkdir -p $(BUILD)/kitproof
	@tclsh scripts/kit_proof.tcl $(CHAR_RUN)/$(C).lib $(call KITPATH,lib$(CORNER)) $(C) -run $(CHAR_RUN) \
	  -report $(BUILD)/kitproof/$(C)_$(CORNER).md -points $(BUILD)/kitproof/$(C)_$(CORNER).tsv
	@if [ -n "$(UPDATE)" ]; then mkdir -p doc/kitproof && cp $(BUILD)/kitproof/$(C)_$(CORNER).md doc/kitproof/ && \
	  echo "char: doc/kitproof/$(C)_$(CORNER).md updated"; \
	elif ! cmp -s $(BUILD)/kitproof/$(C)_$(CORNER).md doc/kitproof/$(C)_$(CORNER).md; then \
	  diff doc/kitproof/$(C)_$(CORNER).md $(BUILD)/kitproof/$(C)_$(CORNER).md | head -20; \
	  echo "char: doc/kitproof/$(C)_$(CORNER).md differs from the regenerated report; make char C=$(C) CORNER=$(CORNER) UPDATE=1 if meant"; exit 1; \
	else echo "char: doc/kitproof/$(C)_$(CORNER).md equals the regenerated report"; fi
else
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
endif

corners:
	@$(KITCHECK)
	@for k in ff sf fs; do $(MAKE) --no-print-directory char C=$(C) CORNER=$$k || exit 1; done

verilog:
	@$(KITCHECK)
	@for c in $$(grep -v '^#' netlist/cells.tsv | cut -f1); do \
	  tclsh scripts/verilog.tcl $$c || exit 1; \
	  tclsh scripts/specify_check.tcl $$c verilog/$$c.v lib/exg_tt/$$c.lib || exit 1; done
