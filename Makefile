# ----------------------------------------------------------------------------------------------
# Makefile: Golwen channel netlists, layouts, benches and checks
# ----------------------------------------------------------------------------------------------
SHELL := /bin/bash
CELLS := bias gm_int gm_damp cmfb amp_loop cint
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := gm_int gm_damp cmfb cint bias amp_loop
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)

.PHONY: all kit netlist layout png sim test unit signoff datasheet clean cm-sweep osc-mismatch crossings hot-crossings linearity

all: netlist

netlist: kit $(CELLS:%=build/spice/%.spice)

# xschem comments the cell's own .subckt/.ends lines in a plain netlist; uncommenting them keeps
# the junction areas (AD/AS/PD/PS) that the lvs netlist would drop.
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/spice $< >build/spice/$*.log 2>&1
	@test -s $@ || { cat build/spice/$*.log; echo "netlist of $* not written"; exit 1; }
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# Drawn cells: one Magic script each, run in batch from the project's root.
layout: kit $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout of $* not written"; exit 1; }

# Layout pictures for the datasheet (committed; regenerate after a layout change).
png: layout
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "make png needs KLayout's Python module: set PYTHON_EXE"; exit 1; }
	@for c in $(DRAWN); do $(PYTHON_EXE) layout/png.py $$c || exit 1; done

# The main job: the channel at typical, drawn cells extracted. It fails unless every row of its
# benches was measured; a missed row passes only while it stands in signoff/pending.
SIM_BENCHES := ac trim thd noise power osc
sim: kit netlist layout
	@mkdir -p build
	@signoff sim signoff/golwen.toml $(SIM_BENCHES) --corner tt --samples 0 --out build/sim 2>&1 | tee build/sim.log; true
	@test -f build/sim/spec/table.md && cat build/sim/spec/table.md || true
	@$(PYTHON) tools/sim_status.py build/sim.log signoff/pending signoff/golwen.toml $(SIM_BENCHES)

# The kit and the tools that every target needs
kit:
	@test -d $(PDK_ROOT)/sky130A || { echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A: set PDK_ROOT to the kit's root"; exit 1; }
	@for t in signoff ngspice xschem magic; do command -v $$t >/dev/null || { echo "$$t is not on PATH"; exit 1; }; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

test: netlist unit signoff
	@echo "--- signoff/pending ---"; cat signoff/pending

# Datasheet plots and tables, and the README's results, from the last whole `make signoff`. That
# run is no prerequisite because it takes minutes: run it first.
datasheet:
	$(PYTHON) tools/plot_datasheet.py build/signoff/golwen
	$(PYTHON) tools/plot_osc.py
	$(PYTHON) tools/datasheet_table.py build/signoff/golwen --write doc/datasheet.md
	$(PYTHON) tools/model_table.py build/signoff/golwen --write doc/datasheet.md
	$(PYTHON) tools/results_table.py

# Longer sweeps, outside CI; their results are recorded in "Golwen: recorded sweeps", misses too.
# Design review R7: Q with the input common mode at VCM - 30 mV, VCM and VCM + 30 mV.
cm-sweep: netlist layout
	@signoff sim signoff/golwen.toml ac --corner tt,ss_cold,ff_hot --samples 0 --at vicm=-0.03,0,0.03 --out build/cm-sweep \
	  || echo "make cm-sweep: a row was missed (see the table)"
	@cat build/cm-sweep/spec/table.md

# Crossing corners: trim, AC, test mode, the CM loops, start-up and the bias cell at the eight
# corners of signoff/sweeps/crossings.toml.
CROSSINGS := x_ff_lv_hot,x_ss_hv_cold,x_ss_lv_hot,x_ff_hv_cold,x_tt_caps_high,x_tt_caps_low,x_sf,x_fs
crossings: netlist layout
	@signoff sim signoff/sweeps/crossings.toml trim ac osc cmfb startup blk_bias --corner $(CROSSINGS) --samples 0 --out build/crossings \
	  || echo "make crossings: a row was missed at a crossing (see the table)"
	@cat build/crossings/spec/table.md

# Test mode held 400 ms at the hot crossings of supply and temperature (70 C at 1.62 and 1.98 V,
# tt, ss and ff devices), with the benches of the rows that the amplitude loop touches.
HOT := x_tt_lv_hot,x_tt_hv_hot,x_ss_lv_hot,x_ss_hv_hot,x_ff_lv_hot,ff_hot
hot-crossings: netlist layout
	@signoff sim signoff/sweeps/crossings.toml osc_hold osc blk_amp_loop cmfb startup --corner $(HOT) --samples 0 --out build/hot-crossings \
	  || echo "make hot-crossings: a row was missed at a crossing (see the table)"
	@cat build/hot-crossings/spec/table.md

# THD against input amplitude on transistors, 10 to 350 mV peak at the three corners (CI takes
# the curve from the model bench).
LINEARITY_AMPS := 0.01,0.02,0.03,0.06,0.1,0.15,0.2,0.25,0.3,0.35
linearity: netlist layout
	@signoff sim signoff/golwen.toml thd --corner tt,ss_cold,ff_hot --samples 0 --at amp=$(LINEARITY_AMPS) \
	  --out build/linearity >build/linearity.log 2>&1 || echo "make linearity: a run failed (see build/linearity.log)"
	@grep -E 'thd_pct|error|fail' build/linearity.log | sed 's/gpk_db=[^,]*, f_lo=[^,]*, f_hi=[^,]*, //'

# Design review R9: the test-mode amplitude over a fixed-seed mismatch run (BP's offset).
osc-mismatch: netlist layout
	@signoff sim signoff/golwen.toml osc --corner tt --samples 10 --out build/osc-mismatch \
	  || echo "make osc-mismatch: a sample missed the amplitude row"

clean:
	rm -rf build spec
