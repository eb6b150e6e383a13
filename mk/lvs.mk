# make lvs C=<cell>: kit LVS and netgen against netlist/<cell>.cdl (scripts/lvs.tcl)
.PHONY: lvs

lvs:
	@$(KITCHECK)
	@$(MAKE) --no-print-directory $(BUILD)/$(C)/cell.done
	@echo "== lvs $(C): kit run_lvs.py + netgen -> $(BUILD)/lvs/$(C)/lvs_report.txt"
	@tclsh scripts/lvs.tcl $(C) $(BUILD)/lvs/$(C) -gds $(BUILD)/$(C)/$(C).gds -spice $(BUILD)/$(C)/$(C)_lvs.spice
