PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup loop loop-runs loop-full loop-converge converge pfd-converge ring core pushing buffer crossings logic driver flow test unit signoff pending lock clean model \
	glide layout layout-plot datasheet plots bill

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

loop: setup
	$(SIGNOFF) sim signoff/omega.toml loop --corner tt

# Outside CI: the specification's two loop runs, and the full transistor run from a 90 ps phase error, at every
# corner and both REF ends
LOOP_JOBS ?= 2
loop-runs: setup
	$(SIGNOFF) sim signoff/loopruns/loopruns.toml loop_runs --corner tt,ss_hot,ff_cold --at fref=70e6,100e6 \
		-j $(LOOP_JOBS) --out build/loop-runs

loop-full: setup
	OMEGA_LOOP=full $(SIGNOFF) sim signoff/loopruns/loopruns.toml loop_full --corner tt,ss_hot,ff_cold \
		--at fref=70e6,100e6 -j $(LOOP_JOBS) --out build/loop-full

# Outside CI: the loop deck's ten-cycle run at tt over reltol and the step cap, on two cores. CELLS=all runs the
# whole grid after the halvings.
CELLS ?= halvings
converge: setup
	OMEGA_CELLS=$(CELLS) $(SIGNOFF) sim signoff/converge/converge.toml converge --corner tt --out build/converge

# The tt run at the zero again at half the converged setting. ZERO_RUN is the tt folder of a loop or loop-runs run
# at 100 MHz, which holds the record of its run at the zero.
ZERO_RUN ?=
loop-converge: setup
	@test -n "$(ZERO_RUN)" || { echo "name the tt folder of a run at the zero: make loop-converge ZERO_RUN=FOLDER"; exit 1; }
	OMEGA_LOOP=converge OMEGA_SETTING=half OMEGA_ZERO_RUN=$(abspath $(ZERO_RUN)) $(SIGNOFF) sim \
		signoff/loopruns/loopruns.toml loop_runs --corner tt --out build/loop-converge

ring: setup
	$(SIGNOFF) sim signoff/omega.toml ring --corner tt

# Outside CI: the pfd bench's deck at every reltol and step cap of its convergence grid, at tt
pfd-converge: setup
	$(SIGNOFF) sim signoff/pfdconverge/pfdconverge.toml pfd_converge --corner tt --out build/pfd-converge

core: setup
	$(SIGNOFF) sim signoff/ring_core.toml core --corner tt

pushing: setup
	$(SIGNOFF) sim signoff/omega.toml pushing --corner tt

model: setup
	$(SIGNOFF) sim signoff/omega.toml model --corner tt

glide: setup
	$(SIGNOFF) sim signoff/omega.toml glide --corner tt

buffer:
	$(SIGNOFF) sim signoff/omega.toml buffer --corner tt

CROSSINGS := ss_cold_low,ff_hot_low,tt_rc_high,tt_rc_low

# Outside CI: each block's shortest bench once at the crossings beyond the specification's corners
crossings: setup
	$(SIGNOFF) sim signoff/crossings/crossings.toml buffer pfd pump --corner $(CROSSINGS) --samples 0 --out build/crossings/short
	$(SIGNOFF) sim signoff/crossings/crossings.toml ring --corner $(CROSSINGS) --out build/crossings/ring
	$(SIGNOFF) sim signoff/crossings/crossings.toml loop --corner $(CROSSINGS) --out build/crossings/loop
	$(SIGNOFF) sim signoff/crossings/crossings.toml pushing --corner $(CROSSINGS) --out build/crossings/pushing

logic: setup
	$(SIGNOFF) sim signoff/omega.toml logic --corner tt

driver:
	$(MAKE) -C driver test

flow:
	flow/run.sh build/flow

test: setup unit signoff bill pending

unit: setup
	$(PYTHON) -m pytest -q

# Magic stays at its prompt after a script error, so its input is closed and the GDS is checked instead.
layout:
	rm -f build/layout/ring_core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl </dev/null
	test -s build/layout/ring_core.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ring_core.gds doc/plots/ring_core_layout.png

signoff: layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

# The datasheet comes from a run recorded under doc/runs/ by doc/datasheet.py record. The plots read the simulation
# folder of that run, which stays under build/ and is never committed.
RUN ?=
PLOT_RUN ?= build/signoff/omega.sim.datasheet

datasheet:
	@test -n "$(RUN)" || { echo "name a recorded run: make datasheet RUN=NAME (see doc/runs/)"; exit 1; }
	$(PYTHON) doc/datasheet.py write doc/runs/$(RUN)

plots:
	@test -n "$(RUN)" || { echo "name the run on the plots: make plots RUN=NAME [PLOT_RUN=FOLDER]"; exit 1; }
	$(PYTHON) doc/plots/tuning_curves.py $(PLOT_RUN) --name $(RUN)
	$(PYTHON) doc/plots/lock_transient.py $(PLOT_RUN)/spec/model/tt --name $(RUN)

# Core-minutes of every bench run of the last signoff runs, by bench and corner, fault reruns included
bill:
	$(PYTHON) -m omega_measure.bill build/signoff

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	$(SIGNOFF) lock

clean:
	rm -rf build
