COSIM_BUILD := $(BUILD)/cosim
COSIM_VVP := $(COSIM_BUILD)/trim_search_cosim.vvp
IVERILOG ?= iverilog

BUILD_TARGETS += $(COSIM_VVP)

# the wrapper must be the only root, because ivlng binds the first top-level module
$(COSIM_VVP): cosim/trim_search_cosim.sv rtl/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_search_cosim -o $@ $^
