# tailtrim-fabric: 4.0 GHz LC all-digital PLL (IHP SG13G2)
# make netlist  xschem leaf cells -> build/netlist/CELL.spice
# make loop     the main job: the whole loop on transistors at typical, both signs (lock figure and plot)
# make loop-corners  the full transistor loop, both signs, at every corner (outside CI)
# make check    the tests: netlists, the extracted core, measurement tests, signoff runs (blocks, loop, pd_offset, logic bench, faults; the DCO core), pending list
# make behav    the quick behavioural loop (no kit)
# make test     the tests of the project's own measurements (tests/run.py)
# make logic    the logic bench: pll_ctrl around the real-number model at every corner (Icarus)
# make cfixed-sweep  phase noise, fine step and desensitisation against Cfixed, typ and slow (outside CI)
# make bias-tail  the fixed capacitance's bias tail after a band change, three corners (outside CI)
# make layout   the DCO core's layout (Magic, batch): build/layout/dco_core.gds
# make extract  the DCO core extracted (LVS, C only) and merged: build/extracted_m/dco_core.spice

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: netlist setup loop check test logic behav clean cfixed-sweep bias-tail layout extract

netlist: $(NETLISTS)

# xschem writes the top cell's .subckt/.ends commented; they are restored here, and a kit
# symbol that xschem could not find ("IS MISSING") fails the step.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/netlist -N $*.raw.spice $<
	@if grep -q 'IS MISSING' build/netlist/$*.raw.spice; then \
	  grep 'IS MISSING' build/netlist/$*.raw.spice; echo "netlist $*: kit symbol missing"; exit 1; fi
	@grep -q '^\*\*\.subckt $* ' build/netlist/$*.raw.spice || { echo "netlist $*: no .subckt line"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/netlist/$*.raw.spice > $@

# Set-up on a fresh machine: the plotting package the plots need (pip, by name).
setup:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@bash tb/tools.sh >/dev/null || { bash tb/tools.sh; exit 1; }

# The main job: the whole loop on transistors at typical; prints the lock figure, writes the plot.
loop: setup extract
	signoff sim signoff/pll.toml loop --corner typ -D loopform=full | tee build/loop_typ.log
	$(PYTHON) tb/plot_lock.py build/signoff/pll.sim.loop/spec/loop/typ doc/plots/lock_transient.png \
	  "make loop (signoff sim signoff/pll.toml loop --corner typ -D loopform=full)"

# The full transistor loop, both signs of the step, at every corner (outside CI, which takes the
# two-run form at every corner); figures recorded in doc/loop_corners.md. One corner at a time.
loop-corners: setup extract
	@mkdir -p build
	set -o pipefail; for c in typ slow fast; do \
	  signoff sim signoff/pll.toml loop --corner $$c -D loopform=full 2>&1 | tee build/loop_full_$$c.log \
	  || exit 1; done

# The tests: tools, netlists, the extracted core, measurement tests, both signoff runs, pending
# list, CPU-minutes.
check: setup
	bash tb/check.sh

# The tests of the project's own measurements: each case a signal with a known answer.
test:
	$(PYTHON) tests/run.py

# The quick behavioural loop: behavioural blocks around the real pll_top wiring and logic (no kit).
behav:
	$(PYTHON) tb/behav_loop.py

# The logic bench (signoff's bench `logic`): prints failures = N and N passed, N failed.
logic:
	$(PYTHON) tb/rtl/run.py

# The Cfixed sweep (outside CI): blocks part cfixed_sweep at typ and slow, each value of CFIXED_PF
# (pF) on a copy of the run's netlist with CF resized; two ngspice at a time (a corner each), about
# 6 CPU-minutes a point; writes doc/cfixed_sweep.csv and doc/plots/cfixed_sweep.png, prints the CPU.
# signoff's narrowed run leaves the other rows unmeasured, so its verdict is not this target's:
# plot_cfixed.py fails unless every corner's part ran and gave every point.
CFIXED_PF ?= 0,0.05,0.1,0.2,0.4
cfixed-sweep: setup extract
	@rm -rf build/signoff/cfixed_sweep; mkdir -p build doc/plots
	$(PYTHON) tb/plot_cfixed.py --stamp build/cfixed_sweep.commit
	-BENCH_JOBS=1 CFIXED_PF=$(CFIXED_PF) signoff sim signoff/pll.toml blocks --corner typ,slow \
	  --samples 0 -j 2 -D parts=cfixed_sweep --out build/signoff/cfixed_sweep > build/cfixed_sweep.log 2>&1
	cp build/cfixed_sweep.commit build/signoff/cfixed_sweep/commit.txt
	CFIXED_PF=$(CFIXED_PF) $(PYTHON) tb/plot_cfixed.py build/signoff/cfixed_sweep/spec/blocks \
	  doc/cfixed_sweep.csv doc/plots/cfixed_sweep.png

clean:
	rm -rf build

# The fixed capacitance's bias tail after a band change (outside CI): blocks part bias_tail at
# typ, slow and fast, about 4 CPU-minutes a corner; writes doc/plots/bias_tail.png. Figures are
# recorded in doc/attempts/fixed_cap.md.
bias-tail: setup extract
	@mkdir -p build doc/plots
	-BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner typ,slow,fast --samples 0 -j 3 \
	  -D parts=bias_tail --out build/signoff/bias_tail > build/bias_tail.log 2>&1
	$(PYTHON) tb/plot_bias_tail.py --run "make bias-tail at $$(git rev-parse --short HEAD)" \
	  build/signoff/bias_tail/spec/blocks doc/plots/bias_tail.png

# The DCO core's layout: Magic in batch on layout/dco_core.tcl (the kit's Magic tech), then the
# resistors' missing EXTBlock/nSD added (layout/gdsfix.py, KLayout's Python). DRC and LVS:
# signoff extract signoff/dco_core.toml dco_core; the kit's KLayout deck run_drc.py.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: build/layout/dco_core.gds

build/layout/dco_core.gds: layout/dco_core.tcl layout/gdsfix.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dco_core.tcl </dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^dco_core:' build/layout/magic.log
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }
	$(PYTHON_EXE) layout/gdsfix.py $@

# The DCO core's extraction, which every bench on signoff/pll.toml and signoff/dco_core.toml
# simulates: LVS and Magic's netlist (C only) by signoff extract, its `merged` var set empty so that
# it writes Magic's own netlist (the merged copy is made from it), then layout/merge_parallel.py
# (parallel fingers and units as one instance with m) and tb/extracted_names.py (the schematic's
# device names, which the benches read, on the extracted instances; a device's edge fingers joined
# to it, area sums kept); prints both netlists' counts.
extract: netlist layout
	@mkdir -p build/extracted_m
	signoff extract -D merged= signoff/dco_core.toml dco_core
	$(PYTHON) layout/merge_parallel.py build/extracted/dco_core.spice build/extracted_m/dco_core.merged.spice
	$(PYTHON) tb/extracted_names.py build/netlist/dco_core.spice build/extracted_m/dco_core.merged.spice \
	  build/extracted_m/dco_core.spice dco_core
	$(PYTHON) tb/netlist_counts.py build/extracted/dco_core.spice dco_core
	$(PYTHON) tb/netlist_counts.py build/extracted_m/dco_core.spice dco_core
