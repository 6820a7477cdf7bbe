# leaf cell netlists

PDK_ROOT ?= /opt/pdk
XSCHEM_RC := xschem/xschemrc
XSCHEM_SYMBOLS := $(wildcard xschem/*.sym)
XSCHEM_CELLS := $(foreach sch,$(wildcard xschem/*.sch),$(if $(wildcard $(sch:.sch=.sym)),$(notdir $(sch:.sch=))))
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(BUILD)/xschem/%.spice)

BUILD_TARGETS += $(XSCHEM_NETLISTS)

# xschem can exit 1 without a netlist when HOME has no .xschem folder, so the folder
# is made first, under build when HOME is unset.
# top_is_subckt takes the port order from the cell symbol, and the .end line is
# dropped so that a deck can include the file as it is.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym $(XSCHEM_SYMBOLS) $(XSCHEM_RC)
	@mkdir -p $(@D)
	home="$${HOME:-$(abspath $(BUILD))/home}"; mkdir -p "$$home/.xschem"; \
	HOME="$$home" PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 xschem -n -s -q -x \
	  --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $*.raw $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@if grep -q 'IS MISSING' $(@D)/$*.raw; then grep 'IS MISSING' $(@D)/$*.raw; exit 1; fi
	@grep -q '^\.subckt $* ' $(@D)/$*.raw || { echo "$@: no .subckt $*"; exit 1; }
	sed '/^\.end$$/d' $(@D)/$*.raw > $@
	@rm -f $(@D)/$*.raw
