# Independent re-simulation of the committed Liberty and the post-layout function test
# (scripts/resim.tcl; written apart from char.tcl).
#
#   make resim    C=<cell> CORNER=tt|ss   every Liberty entry type of lib/exg_<corner>/<cell>.lib
#                                         against ngspice on the extracted netlist -> $(BUILD)/resim/<cell>_<corner>/report.txt
#   make function C=<cell> CORNER=tt|ss   every input vector: extracted netlist (ngspice) vs verilog/<cell>.v (iverilog)
.PHONY: resim function

resim:
	@$(KITCHECK)
	@$(MAKE) --no-print-directory $(BUILD)/$(C)/cell.done
	@echo "== resim $(C) $(CORNER): bench -> $(BUILD)/resim/$(C)_$(CORNER)/ (meas.dict, report.txt)"
	@tclsh scripts/resim.tcl check $(C) $(CORNER) lib/exg_$(CORNER)/$(C).lib \
	  -netlist $(BUILD)/$(C)/$(C)_pex.spice -dir $(BUILD)/resim/$(C)_$(CORNER)

function:
	@$(KITCHECK)
	@$(MAKE) --no-print-directory $(BUILD)/$(C)/cell.done
	@echo "== function $(C) $(CORNER): -> $(BUILD)/resim/function_$(C)_$(CORNER)/function.txt"
	@tclsh scripts/resim.tcl function $(C) $(CORNER) -netlist $(BUILD)/$(C)/$(C)_pex.spice \
	  -dir $(BUILD)/resim/function_$(C)_$(CORNER)
