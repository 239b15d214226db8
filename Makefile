# ---------------------------------------------------------------------------
# Makefile -- build, simulate and test the Ditlok PLL
# ---------------------------------------------------------------------------

SHELL        := /bin/bash
CORNER       ?= tt_1v80_27
CONFIG       := signoff/ditlok.toml
LEAVES       := ditlok_pfd ditlok_cp ditlok_lf ditlok_vco ditlok_div8
SCHEMATICS   := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
NETLISTS     := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME  := $(CURDIR)/build/home

.PHONY: all netlist

all: netlist

# ---- Leaf netlists ---------------------------------------------------------

netlist: $(NETLISTS)

# xschem stops without a .xschem folder in HOME, so it gets its own HOME.
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@
