RTL_ENGINE := rtl/cal_engine.sv
RTL_COSIM := build/rtl/cal_engine_cosim.vvp build/rtl/cal_engine_pair_cosim.vvp build/rtl/cal_engine_array_cosim.vvp

.PHONY: rtl
rtl: $(RTL_COSIM)

# The d_cosim models load these files by their paths from the repository root.
build/rtl/%.vvp: rtl/%.sv $(RTL_ENGINE)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s $* -o $@ $(RTL_ENGINE) $<
