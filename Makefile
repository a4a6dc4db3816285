# isldsm -- make targets for every job. See README.md.
#   make netlist            xschem leaves -> build/netlist/CELL.spice
#   make sim CORNER=tt      whole modulator, 288 cycles, 2.07 kHz at -6 dBFS; bitstream in build/sim/
#   make trim CORNER=ss     the production trim (1.2 V, 27 C): code, current, spread, held currents
#   make amp CORNER=tt      amp1 gain and swing, int1 residual, the four phase margins
#   make noise              input-referred noise estimate (typical, 70 C)
#   make startup CORNER=tt  power-up of the whole modulator, two cases
#   make leaf CORNER=tt     every leaf bench at one corner
#   make test               what CI runs besides signoff (netlists, leaf benches at tt, script checks)
#   make signoff            signoff run on each configuration in signoff/
# CORNER takes a corner of the limits (tt ss_cold ff_hot sf_hot fs_cold) or its process (tt ss ff sf fs).
SHELL := /bin/bash
export PDK := ihp-sg13g2
CORNER ?= tt
LEAVES := $(sort $(wildcard xschem/*.sch))
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(LEAVES))
LEAF_BENCHES := $(sort $(wildcard benches/leaf/tb_*.sp))

.PHONY: netlist sim trim amp noise startup leaf test signoff model layout flow clean

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch tools/netlist.sh
	@tools/netlist.sh build/netlist $<

sim: netlist
	tclsh tcl/mod.tcl $(CORNER)

trim: netlist
	tclsh tcl/trim.tcl $(CORNER)

amp: netlist
	tclsh tcl/amp.tcl $(CORNER)

noise: netlist
	tclsh tcl/noise.tcl tt

startup: netlist
	tclsh tcl/run_deck.tcl benches/startup.sp $(CORNER)

leaf: netlist
	@set -e; for b in $(LEAF_BENCHES); do echo "== $$b at $(CORNER)"; tclsh tcl/run_deck.tcl $$b $(CORNER); done

test: netlist
	tclsh tests/run.tcl

signoff: netlist
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c; done

model layout flow:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
