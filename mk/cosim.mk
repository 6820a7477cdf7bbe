COSIM_BUILD := $(BUILD)/cosim
COSIM_VVP := $(COSIM_BUILD)/gouge_trim_cosim.vvp
IVERILOG ?= iverilog

BUILD_TARGETS += $(COSIM_VVP)

# the wrapper must be the only root, because ivlng binds the first top-level module
$(COSIM_VVP): cosim/gouge_trim_cosim.sv rtl/gouge_trim.sv rtl/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s gouge_trim_cosim -o $@ $^
