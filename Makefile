PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIG := signoff/rdphy.toml
CORNER ?= typ
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: trim-crossings all netlist channel layout layout-plot lane bench test plots clean lint reset logic cells flow ci-time lock-corners

all: netlist channel layout

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no subcircuit line"; rm -f $@; exit 1)
	@! grep -n -E '^[^*].* net[0-9]+( |$$)' $@ || (echo "$@: unnamed net, a pin is not on its device"; rm -f $@; exit 1)

channel: build/channel/channel.spice

build/channel/channel.spice: model/channel.py model/channel_rlgc.toml
	$(PYTHON) -m model.channel --out build/channel

# pd_core drawn from scratch every time, it takes seconds
layout:
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/pd_core.py -rd output=build/layout/pd_core.gds

layout-plot: layout
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=build/layout/pd_core.gds -rd png=doc/pd_core_layout.png

# one bench at one corner through signoff, e.g. make bench BENCH=delays CORNER=slow
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lane: all
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the lock bench at every density at typ and fast, where its row is not judged, into build/lock-corners
LOCK_JOBS ?= 3
lock-corners: all
	signoff sim $(CONFIG) pd_lock --corner typ -j $(LOCK_JOBS) --out build/lock-corners/typ
	signoff sim $(CONFIG) pd_lock --corner fast -j $(LOCK_JOBS) --out build/lock-corners/fast
	@for log in build/lock-corners/*/spec/pd_lock/*/command.log; do \
	  echo "$$log"; \
	  grep -E '^(error|error_rise|error_fall|lock|lock_uncertainty|carry|residual_rms|words_counted|decision_lock|cpu)[a-z_]* = |failed|placed no lock' "$$log"; \
	done

# the trim's reach against the offset spread at every crossing of supply and temperature with typical,
# slow and fast transistors (each corner's own passives), into build/trim-crossings
TRIM_JOBS ?= 6
trim-crossings: all
	signoff sim $(CONFIG) trim_reach --corner typ,slow,fast --at vdd=1.14,1.26 --at temp=0,105 -j $(TRIM_JOBS) --out build/trim-crossings
	@for log in build/trim-crossings/spec/trim_reach/*/command.log; do \
	  echo "$$log"; \
	  grep -E '^(trip_code|reach_|offset_|cover_margin|range_end|undecided|cpu)[a-z0-9_]* = |failed' "$$log"; \
	done

plots: layout-plot
	$(PYTHON) -m model.plot_channel
	$(PYTHON) -m model.plot_bathtub
	$(PYTHON) -m model.plot_training

test: all lint
	$(PYTHON) -m pytest -q tests

# every RTL file parsed by slang and linted by Verilator, waivers in rtl/lint_waivers.vlt only;
# slang defines SYNTHESIS, so it also needs the kit's clock gate cell
lint:
	yosys -q -p 'read_liberty -lib $(STDCELL_LIB); read_slang -f rtl/rdphy.f --top rdphy_ctrl -Werror'
	verilator --lint-only -Wall rtl/lint_waivers.vlt -f rtl/rdphy.f --top-module rdphy_ctrl

reset:
	$(PYTHON) -m tb.reset

logic:
	$(PYTHON) -m tb.logic

# the logic through the kit's stock OpenROAD flow, into build/flow; make test leaves it out
flow:
	tclsh flow/run.tcl

clean:
	rm -rf build/netlist build/channel build/layout build/signoff build/tb_logic build/tb_train build/reset build/flow build/ci

# cells of the kit's typical library after a flattened synthesis, BY_BLOCK=1 keeps the hierarchy
cells:
	@mkdir -p build
	yosys -q -l build/cells.log -c rtl/count_cells.tcl >/dev/null 2>&1
	@grep -E '^=== |cells$$' build/cells.txt

# run-time table of the last signoff runs under build/, from their run folders and .ci/run's step times
ci-time:
	$(PYTHON) benches/ci_time.py --build build rdphy pd_core
