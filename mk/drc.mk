# make drc C=<cell>: kit DRC on the cell + abutment array, own deck on the cell (scripts/drc.tcl)
.PHONY: drc

drc:
	@$(KITCHECK)
	@$(MAKE) --no-print-directory $(BUILD)/$(C)/cell.done
	@echo "== drc $(C): kit run_drc.py + rules/exg_rules.drc -> $(BUILD)/drc/$(C)/drc_report.txt"
	@tclsh scripts/drc.tcl $(C) $(BUILD)/drc/$(C)
