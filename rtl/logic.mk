# Calibration logic for d_cosim

IVERILOG ?= iverilog
LOGIC_SOURCES := rtl/bafsc_cal_cosim.sv rtl/bafsc_cal.sv

.PHONY: logic

logic: build/logic/bafsc_cal.vvp

# The wrapper is the only top level, because ivlng takes its ports from the first module it finds
build/logic/bafsc_cal.vvp: $(LOGIC_SOURCES)
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -s bafsc_cal_cosim -o $@ $(LOGIC_SOURCES)
