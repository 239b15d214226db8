# ---------------------------------------------------------------------------
# Makefile -- build, simulate and test the Ditlok PLL
# ---------------------------------------------------------------------------

SHELL        := /bin/bash
CORNER       ?= tt_1v80_27
PDK_ROOT     ?= /opt/pdk
export PDK_ROOT
CONFIG       := signoff/ditlok.toml
RELOCK       := benches/relock.toml
LEAVES       := ditlok_pfd ditlok_cp ditlok_lf ditlok_vco ditlok_div8
SCHEMATICS   := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
NETLISTS     := $(LEAVES:%=build/xschem/%.spice) build/xschem/ditlok_vco_stage.spice \
                build/xschem/ditlok_vco_reg.spice build/xschem/ditlok_vco_vi.spice
SEARCH_RTL   := rtl/ditlok_bandcal.sv rtl/ditlok_bandcal_cosim.sv
COSIM        := build/cosim/ditlok_bandcal.so
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE         := ditlok_vco ditlok_cp
LAYOUTS      := $(CORE:%=build/layout/%.gds)
XSCHEM_HOME  := $(CURDIR)/build/home

.PHONY: all tools netlist cosim lock lock-pex relock cal-sweep flow test layout layout-plots model-compare \
        records datasheet-plots clean

all: tools netlist cosim layout

# ---- Corners -------------------------------------------------------------------

# The corners are those named in the configuration and the files it includes.
# A run that names another is refused before anything is built or emptied.
CONFIG_FILES := $(CONFIG) $(shell sed -n 's/^include *= *"\(.*\)"/\1/p' $(CONFIG))
CORNERS      := $(shell awk '/^\[/ {corner = ($$1 == "[[corner]]")} \
                  corner && $$1 == "name" {gsub(/"/, "", $$3); print $$3}' $(CONFIG_FILES))

ifneq ($(filter lock lock-pex relock cal-sweep,$(MAKECMDGOALS)),)
ifeq ($(CORNERS),)
$(error no corner found in $(CONFIG_FILES))
endif
endif

ifneq ($(filter lock lock-pex relock,$(MAKECMDGOALS)),)
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error no corner '$(CORNER)' in $(CONFIG); the corners are $(CORNERS))
endif
endif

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
	@for tool in xschem ngspice verilator iverilog vvp openroad yosys magic klayout signoff; do \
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

define draw_layout
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	  < /dev/null > $(basename $(@F)).log 2>&1 || { tail -20 $(basename $(@F)).log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$(basename $(@F)).log; exit 1; }
endef

build/layout/%.gds: layout/%.tcl
	$(draw_layout)

# The VCO's script also extracts a flat copy with the ring nodes labelled.
# ring_loads.tcl prints each node's wiring capacitance and fails a spread
# over 5%; the GDS is then removed so that the next make draws it again.
build/layout/ditlok_vco.gds: layout/ditlok_vco.tcl meas/ring_loads.tcl meas/ditlok_meas.tcl
	$(draw_layout)
	tclsh meas/ring_loads.tcl build/layout/ditlok_vco_flat.spice || { rm -f $@; exit 1; }

# Small pictures of the drawn blocks for the datasheet, committed in doc/plots.
layout-plots: $(LAYOUTS)
	@mkdir -p doc/plots
	for cell in $(CORE); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$${cell}_layout.png \
	    -r layout/plot_layout.py || exit 1; \
	done

# ---- Schematic plots -------------------------------------------------------------

# A plot is named after its sheet unless PLOT_SHEET says otherwise. PLOT_SIZE
# is the picture in pixels, chosen so that the smallest texts stay legible.
SCHEMATIC_PLOTS := doc/plots/ditlok_cp_schematic.png doc/plots/ditlok_cp_buf_schematic.png \
                   doc/plots/ditlok_lf_schematic.png doc/plots/ditlok_vco_schematic.png \
                   doc/plots/ditlok_vco_reg_schematic.png doc/plots/ditlok_vco_vi_schematic.png
doc/plots/ditlok_cp_schematic.png:     PLOT_SHEET := ditlok_cp_core
doc/plots/ditlok_cp_schematic.png:     PLOT_SIZE  := 1900 1200
doc/plots/ditlok_cp_buf_schematic.png: PLOT_SIZE  := 1400 860
doc/plots/ditlok_lf_schematic.png:     PLOT_SIZE  := 2200 1300

.PHONY: schematic-plots
schematic-plots: $(SCHEMATIC_PLOTS)

# xschem prints only to a display, so it runs under Xvfb. The picture is then
# cut to 32 colours, which keeps it near a third of its size.
doc/plots/%_schematic.png: $(SCHEMATICS)
	@mkdir -p build/plots doc/plots $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xvfb-run -a xschem -q --rcfile xschem/xschemrc \
	  --tcl 'set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print png $(CURDIR)/build/plots/$(@F) \
	    $(or $(PLOT_SIZE),2400 1200); xschem exit closewindow force' \
	  xschem/$(or $(PLOT_SHEET),$*).sch > build/plots/$*.log 2>&1
	@test -s build/plots/$(@F) || { cat build/plots/$*.log; exit 1; }
	convert build/plots/$(@F) -colors 32 PNG8:$@

# ---- Simulation ----------------------------------------------------------------

# Each corner runs in its own folder, so corners can run side by side. make
# lock simulates every block from its schematic, and make lock-pex the drawn
# core from its extracted netlist.
LOCK_FIGURES := band|power_mw
POST_FIGURES := fout_mhz|t_lock_us|vctrl_lock_v|vctrl_low_v|vctrl_high_v|ripple_mv|offset_ns|first_pulse_ns

define run_lock
	signoff sim $(CONFIG) lock --corner $(CORNER) --out $(1)/$(CORNER) $(2)
	@run=$(1)/$(CORNER)/spec/lock/$(CORNER); \
	{ grep -hE '^($(LOCK_FIGURES)) =' $$run/run.log; \
	  grep -hE '^($(POST_FIGURES)) =' $$run/post.log; } | sed 's/^/$(CORNER) /'
endef

lock: tools netlist cosim
	$(call run_lock,build/lock,--schematic)

lock-pex: tools netlist cosim layout
	$(call run_lock,build/lock-pex,)

# Relock after enable, and a reference gap of 2 us and 5 us, outside CI. The
# first two run side by side, then the third.
relock: tools netlist cosim
	@mkdir -p build/relock/$(CORNER)
	@out=build/relock/$(CORNER); \
	signoff sim $(RELOCK) relock --corner $(CORNER) --out $$out/relock > $$out/relock.log 2>&1 & \
	first=$$!; \
	signoff sim $(RELOCK) refgap --corner $(CORNER) --out $$out/refgap > $$out/refgap.log 2>&1; \
	status=$$?; \
	wait $$first || status=1; \
	signoff sim $(RELOCK) refgap --corner $(CORNER) --at tgap=5u --out $$out/refgap5 \
	  > $$out/refgap5.log 2>&1 || status=1; \
	cat $$out/relock.log $$out/refgap.log $$out/refgap5.log; \
	for run in relock:relock/spec/relock/$(CORNER) refgap:refgap/spec/refgap/$(CORNER) \
	           refgap5:refgap5/spec/refgap/$(CORNER)_tgap_5u; do \
	  { grep -hE '^(band|band_first|vctrl_[a-z_]*_v) =' $$out/$${run#*:}/run.log; \
	    cat $$out/$${run#*:}/post.log; } 2>/dev/null | sed "s/^/$(CORNER) $${run%%:*} /"; \
	done; \
	exit $$status

# One corner after another, about 4 minutes each.
cal-sweep: tools netlist
	@mkdir -p build/cal-sweep
	@for corner in $(CORNERS); do \
	  out=build/cal-sweep/$$corner; \
	  signoff sim $(CONFIG) bands --corner $$corner --out $$out > $$out.log 2>&1 \
	    || { cat $$out.log >&2; exit 1; }; \
	  echo "---- $$corner (VCTRL = 0.8 V)"; \
	  grep -hE '^(band[0-9]+_mhz|overlap_min_counts) =' $$out/spec/bands/$$corner/post.log \
	    || { cat $$out.log >&2; exit 1; }; \
	done

# ---- Datasheet plots ---------------------------------------------------------------

# The curves come from runs made before: make lock-pex at the three corners,
# make model-compare and make records.
PLOT_CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_125

datasheet-plots:
	@for corner in $(PLOT_CORNERS); do \
	  for file in build/lock-pex/$$corner/spec/lock/$$corner/record.dat \
	              build/records/$$corner/spec/records/$$corner/records.txt; do \
	    test -s $$file || { echo "datasheet-plots: no $$file" >&2; exit 1; }; \
	  done; \
	done
	@test -s build/model-compare/spec/model/tt_1v80_27/model_record.dat \
	  || { echo "datasheet-plots: run make model-compare first" >&2; exit 1; }
	gnuplot -e "out='doc/plots'" \
	  -e "lock_tt='build/lock-pex/tt_1v80_27/spec/lock/tt_1v80_27'" \
	  -e "lock_ss='build/lock-pex/ss_1v62_m40/spec/lock/ss_1v62_m40'" \
	  -e "lock_ff='build/lock-pex/ff_1v98_125/spec/lock/ff_1v98_125'" \
	  -e "model_tt='build/model-compare/spec/model/tt_1v80_27'" \
	  -e "records_tt='build/records/tt_1v80_27/spec/records/tt_1v80_27'" \
	  -e "records_ss='build/records/ss_1v62_m40/spec/records/ss_1v62_m40'" \
	  -e "records_ff='build/records/ff_1v98_125/spec/records/ff_1v98_125'" \
	  doc/plots/datasheet.gp
# ---- Band search layout --------------------------------------------------------

# The stock OpenROAD flow on sky130hd into build/flow, outside CI (about two
# minutes). It ends by printing the routing and antenna violations and the
# slacks at both Liberty corners.
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow tclsh flow/flow.tcl

# ---- Tests -----------------------------------------------------------------------

test: tools
	tclsh tests/all.tcl

# ---- Later work ------------------------------------------------------------------

# The model bench at typical: block runs, the transistor lock with the
# extracted core, then the model on the transistors' band.
model-compare: tools netlist cosim layout
	signoff sim $(CONFIG) model --corner tt_1v80_27 --out build/model-compare
	@grep -hE '^(t_lock_[a-z_]*|band_[a-z_]*) =' \
	  build/model-compare/spec/model/tt_1v80_27/command.log

# ---- Long records ----------------------------------------------------------------

# The model's records at every corner and crossing, three corners at a time,
# gathered into doc/records/ with the command and date. A corner whose run
# fails is listed there as failed.
RECORDS      := benches/records.toml
RECORD_FILES := crossings/ditlok_crossings.toml $(CONFIG_FILES)
RECORD_CORNERS := $(shell awk '/^\[/ {corner = ($$1 == "[[corner]]")} \
                  corner && $$1 == "name" {gsub(/"/, "", $$3); print $$3}' $(RECORD_FILES))

records: tools netlist cosim layout
	@mkdir -p build/records
	@echo $(RECORD_CORNERS) | tr ' ' '\n' | xargs -P 3 -I{} sh -c \
	  'signoff sim $(RECORDS) records --corner {} --out build/records/{} \
	     > build/records/{}.log 2>&1 || echo "records: {} failed" >&2'
	tclsh model/records.tcl build/records doc/records $(RECORD_CORNERS)

clean:
	rm -rf build
