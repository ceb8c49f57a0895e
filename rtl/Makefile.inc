RTL_SOURCES := rtl/cal_engine.sv rtl/cal_engine_cosim.sv
RTL_COSIM := build/rtl/cal_engine_cosim.vvp

.PHONY: rtl
rtl: $(RTL_COSIM)

# The d_cosim model loads this file by its path from the repository root.
$(RTL_COSIM): $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s cal_engine_cosim -o $@ $(RTL_SOURCES)
