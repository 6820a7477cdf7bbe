# ftda_core layout and the netlist that LVS compares it with

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := $(BUILD)/layout/ftda_core.gds
LVS_NETLIST := $(BUILD)/lvs/ftda_core.spice

# the netlists of fog, trim_leg, trim_bank and the core, in the order that both whole-core
# netlists below take them
CORE_SOURCES := $(BUILD)/xschem/fog.spice $(BUILD)/xschem/trim_leg.spice spice/trim_bank.spice spice/ftda_core.spice

BUILD_TARGETS += $(LAYOUT_GDS) $(LVS_NETLIST)

# Magic goes on after a script error and leaves no GDS, so the GDS itself is the test.
# The script reads its device sizes from the leaf netlists.
$(LAYOUT_GDS): layout/ftda_core.tcl $(BUILD)/xschem/fog.spice $(BUILD)/xschem/trim_leg.spice
	@mkdir -p $(@D)
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ftda_core.tcl < /dev/null > $(@D)/ftda_core.log 2>&1
	@test -s $@ || { tail -20 $(@D)/ftda_core.log; echo "$@ was not written"; exit 1; }

# LVS compares no wire loads, so the cparasitic elements and their continuation lines are dropped.
$(LVS_NETLIST): $(CORE_SOURCES)
	@mkdir -p $(@D)
	awk '/^\+/ { if (!load) print; next } { load = (tolower($$0) ~ /cparasitic/) } !load' $^ > $@

# the picture in the documents, remade by hand after a change of the drawing
.PHONY: layout-png
layout-png: $(LAYOUT_GDS)
	klayout -zz -r layout/png.py -rd gds=$< -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/layout.png

# the whole core from its schematics, with their estimated wire loads, for the schematic
# configuration (signoff/ftda_schematic.toml)
SCHEMATIC_NETLIST := $(BUILD)/schematic/ftda_core.spice
BUILD_TARGETS += $(SCHEMATIC_NETLIST)

$(SCHEMATIC_NETLIST): $(CORE_SOURCES)
	@mkdir -p $(@D)
	cat $^ > $@
