# ---------------------------------------------------------------------------
# mapping.mk     yosys mapping check of the written library
# ---------------------------------------------------------------------------

.PHONY: mapping

# yosys-abc hangs when TERM is unset or dumb and TMPDIR is long, so the run sets both.
mapping:
	mkdir -p $(BUILD)/mapping
	TMPDIR=/tmp TERM=xterm yosys -q -l $(BUILD)/mapping/yosys.log -c tcl/map_design.tcl -- \
	  -liberty $(LIBRARY) -verilog tests/cases/mapping/adder_select.v -top adder_select \
	  -netlist $(BUILD)/mapping/adder_select.v -report $(BUILD)/mapping/adder_select.txt
