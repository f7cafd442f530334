# Calibration logic for d_cosim, and its Icarus benches

IVERILOG ?= iverilog
LOGIC_SOURCES := rtl/bafsc_cal_cosim.sv rtl/bafsc_cal.sv

.PHONY: logic logic_sim logic_reset

logic: build/logic/bafsc_cal.vvp

# The wrapper is the only top level, because ivlng takes its ports from the first module it finds
build/logic/bafsc_cal.vvp: $(LOGIC_SOURCES)
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -s bafsc_cal_cosim -o $@ $(LOGIC_SOURCES)

# Run the self-checking bench and the reset test
logic_sim:
	bash rtl/run_bench.sh bafsc_cal_tb

logic_reset:
	bash rtl/run_bench.sh bafsc_cal_reset_tb
