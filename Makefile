# Golwen channel: build and check.
#   make sim   the channel at typical: f0, Q, gain, THD, noise, power
#   make test  netlist every schematic, the project's own tests, then signoff run on each configuration
SHELL := /bin/bash
CELLS := bias gm_int gm_damp cmfb amp_loop cint
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist sim test unit signoff clean cm-sweep osc-mismatch

all: netlist

netlist: $(CELLS:%=build/spice/%.spice)

# xschem comments the cell's own .subckt/.ends lines in a plain netlist; uncommenting them keeps
# the junction areas (AD/AS/PD/PS) that the lvs netlist would drop.
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/spice $< >build/spice/$*.log 2>&1
	@test -s $@ || { cat build/spice/$*.log; echo "netlist of $* not written"; exit 1; }
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# The main job: the channel at typical. Every bench runs and prints its figures and rows; a bench
# that misses a row does not stop the others (signoff sim exits 1 then), and the job says so.
sim: netlist
	@st=0; for b in ac thd noise power; do signoff sim signoff/golwen.toml $$b --corner tt --schematic --samples 0 || st=1; done; \
	if [ $$st -ne 0 ]; then echo "make sim: a row was missed or a bench failed (see above; open rows are in signoff/pending)"; fi

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

test: netlist unit signoff
	@echo "--- signoff/pending ---"; cat signoff/pending

# Longer sweeps, outside CI; their results are recorded in "Golwen: recorded sweeps", misses too.
# Design review R7: Q with the input common mode at VCM - 30 mV, VCM and VCM + 30 mV.
cm-sweep: netlist
	@for c in tt ss_cold ff_hot; do signoff sim signoff/golwen.toml ac --corner $$c --schematic --samples 0 --at vicm=-0.03,0,0.03; done

# Design review R9: the test-mode amplitude over a fixed-seed mismatch run (BP's offset).
osc-mismatch: netlist
	signoff sim signoff/golwen.toml osc --corner tt --schematic --samples 10

clean:
	rm -rf build spec
