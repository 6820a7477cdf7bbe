# gouge-timer build, simulation and tests
SHELL := /bin/bash
BUILD := build
SIGNOFF_CONFIG := signoff/ftda.toml
APT_PACKAGES := tcl make patch gnuplot-nox

.PHONY: all deps build sim test plots clean crossings offset-terms offset-groups calibrated-mismatch offset-gradient
all: build

include $(sort $(wildcard mk/*.mk))

# tools the project calls that a fresh machine may lack; the EDA tools themselves come with the machine
deps:
	@missing=""; \
	for tool in tclsh patch gnuplot; do command -v $$tool >/dev/null || missing=1; done; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y $(APT_PACKAGES); fi
	@for tool in signoff ngspice xschem iverilog vvp yosys openroad magic; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

build: deps $(BUILD_TARGETS)

# the whole circuit at tt: trim search, then tout against tin at both dither codes
sim: build
	signoff sim $(SIGNOFF_CONFIG) linearity --corner tt
	tclsh benches/table.tcl $(BUILD)/signoff/ftda.sim.linearity/spec/linearity/tt/edges.txt

# every configuration in signoff/, then the pending list, then the project's own tests
test: build
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending
	tclsh tests/run.tcl

plots: build
	tclsh doc/plots.tcl

clean:
	rm -rf $(BUILD)

# outside CI: short benches at the crossings of the ranges, and the offset by device group
crossings: build
	tclsh benches/crossings.tcl

offset-terms: build
	tclsh benches/offset_terms.tcl 6

# the kit's whole mismatch on one device group at a time, 16 samples a group, schematic then extracted
GROUP_JOBS ?= 4
offset-groups: build
	tclsh benches/offset_groups.tcl -view schematic -jobs $(GROUP_JOBS)
	tclsh benches/offset_groups.tcl -view extracted -jobs $(GROUP_JOBS)

# offset (30 samples) and trimmed gain (20 samples) under mismatch at ss_cold and ff_hot, each at
# the code where that corner calibrates
calibrated-mismatch: build
	tclsh benches/calibrated.tcl -jobs $(GROUP_JOBS)

# outside CI: offset of the extracted core under a threshold gradient of 1 mV per 100 um along x, then y
offset-gradient: build
	tclsh benches/offset_gradient.tcl 1e-5
