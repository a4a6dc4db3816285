# isldsm -- make targets for every job. See README.md.
SHELL := /bin/bash
export PDK := ihp-sg13g2
CORNER ?= tt
LEAVES := $(sort $(wildcard xschem/*.sch))
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(LEAVES))

.PHONY: netlist
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch tools/netlist.sh
	@tools/netlist.sh build/netlist $<
