# ---------------------------------------------------------------------------
# Makefile -- build, simulate and test the Ditlok PLL
# ---------------------------------------------------------------------------

SHELL        := /bin/bash
CORNER       ?= tt_1v80_27
PDK_ROOT     ?= /opt/pdk
export PDK_ROOT
CORNERS      := tt_1v80_27 ss_1v62_m40 ff_1v98_125
CONFIG       := signoff/ditlok.toml
LEAVES       := ditlok_pfd ditlok_cp ditlok_lf ditlok_vco ditlok_div8
SCHEMATICS   := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
NETLISTS     := $(LEAVES:%=build/xschem/%.spice) build/xschem/ditlok_vco_stage.spice
SEARCH_RTL   := rtl/ditlok_bandcal.sv rtl/ditlok_bandcal_cosim.sv
COSIM        := build/cosim/ditlok_bandcal.so
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE         := ditlok_vco ditlok_cp
LAYOUTS      := $(CORE:%=build/layout/%.gds)
XSCHEM_HOME  := $(CURDIR)/build/home

.PHONY: all tools netlist cosim lock cal-sweep test layout layout-plots lock-pex model-compare clean

all: tools netlist cosim layout

# ---- Tools -------------------------------------------------------------------

# Debian packages are installed when missing. The EDA tools, signoff and the
# SKY130 kit come with the machine and are only checked.
tools:
	@missing=""; \
	command -v tclsh >/dev/null || missing="$$missing tcl"; \
	command -v g++   >/dev/null || missing="$$missing g++"; \
	if [ -n "$$missing" ]; then \
	  apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; \
	fi
	@for tool in xschem ngspice verilator magic klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "tools: $$tool is not installed" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "tools: no sky130A under PDK_ROOT" >&2; exit 1; }

# ---- Leaf netlists ---------------------------------------------------------

netlist: $(NETLISTS)

# xschem stops without a .xschem folder in HOME, so it gets its own HOME.
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# ---- Band search for d_cosim -------------------------------------------------

cosim: $(COSIM)

# vlnggen names its library after a .v source, so the .sv sources leave a bare
# ".so" that is renamed here.
$(COSIM): $(SEARCH_RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module ditlok_bandcal_cosim \
	  $(abspath $(SEARCH_RTL)) < /dev/null > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -s build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# ---- Core layout --------------------------------------------------------------

# Each script draws its block in build/layout/ and writes CELL.gds there.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	  < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# Small pictures of the drawn blocks for the datasheet, committed in doc/plots.
layout-plots: $(LAYOUTS)
	@mkdir -p doc/plots
	for cell in $(CORE); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$${cell}_layout.png \
	    -r layout/plot_layout.py || exit 1; \
	done

# ---- Simulation ----------------------------------------------------------------

lock: tools netlist cosim
	signoff sim $(CONFIG) lock --corner $(CORNER)
	@run=build/signoff/ditlok.sim.lock/spec/lock/$(CORNER); \
	grep -hE '^(band|power_mw) =' $$run/run.log; \
	grep -hE '^(fout_mhz|t_lock_us|vctrl_lock_v|vctrl_low_v|vctrl_high_v) =' $$run/post.log

cal-sweep: tools netlist
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) bands --corner $$corner > /dev/null || exit 1; \
	  echo "---- $$corner (VCTRL = 0.8 V)"; \
	  grep -hE '^(band[0-9]+_mhz|overlap_min_counts) =' \
	    build/signoff/ditlok.sim.bands/spec/bands/$$corner/post.log || exit 1; \
	done

# ---- Tests -----------------------------------------------------------------------

test: tools
	tclsh tests/all.tcl

# ---- Later work ------------------------------------------------------------------

lock-pex:
	@echo "lock-pex: there is no extracted core yet, because it is not drawn" >&2; exit 1

model-compare:
	@echo "model-compare: the event-driven model is not written yet" >&2; exit 1

clean:
	rm -rf build
