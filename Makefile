# Kuslo PLL: benches, tests and sign-off

CONFIG := signoff/kuslo.toml
BENCH ?= loop
CORNER ?= typ
PYTHON ?= python3

.PHONY: all test layout extract redraw layout-png flow crossings signoff sim plots loop-slice dead-vco loop-second-state vco-sweep bank-tables clean

# A bench run alone may keep a pool of ngspice runs going, one a core. Under `signoff run`
# every bench keeps one, because signoff already runs one bench a core.
WORKERS ?= $(shell nproc)

all: test signoff

# Python packages for the benches and tests, once a clone
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

test: build/requirements.stamp extract
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each to the end, then the CPU of its benches
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: build/requirements.stamp extract
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config || status=1; \
	    $(PYTHON) tools/bench_cpu.py build/signoff/$$name || status=1; \
	done; \
	exit $$status

# drawn blocks, each with its GDS, its LEF abstract, and its netlist with the fingers merged back
BLOCKS ?= vco_core cml_div2 charge_pump
DRAWN := $(BLOCKS:%=build/layout/%.gds)
EXTRACTED := $(BLOCKS:%=build/layout/%.spice)

build/layout/%.gds build/layout/%.lef: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@echo "magic layout/$*.tcl"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl < /dev/null > build/layout_$*.log 2>&1 \
	    || { tail -20 build/layout_$*.log; exit 1; }
	@test -s build/layout/$*.gds && test -s build/layout/$*.lef \
	    || { echo "layout/$*.tcl wrote no GDS or LEF; see build/layout_$*.log"; exit 1; }

build/layout/%.spice: build/layout/%.gds cells/%.spice layout/extract.py build/requirements.stamp
	$(PYTHON) layout/extract.py $*

layout: $(DRAWN)

extract: $(EXTRACTED)

# draws and extracts the blocks again whatever their files' times say, as a planted fault's build must
redraw:
	rm -f $(DRAWN) $(DRAWN:.gds=.lef) $(EXTRACTED)
	$(MAKE) extract BLOCKS="$(BLOCKS)"

layout-png: layout
	$(PYTHON) tools/plot_layout.py

# control logic through the stock OpenROAD flow
flow:
	flow/run.sh build/flow

# each block's shortest bench at the crossings of the corner ranges, outside CI
CROSSINGS := slow_cold,fast_hot,slow_low_rc,fast_high_rc
CROSSING_BENCHES ?= pfd monitor preset bias pump_match divider buffer half_rate pump vco model
crossings: extract
	signoff sim benches/crossings/kuslo.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings/kuslo
	signoff sim benches/crossings/kuslo_vco.toml core --corner $(CROSSINGS) -j 3 --out build/crossings/kuslo_vco

sim:
	KUSLO_WORKERS=$(WORKERS) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CPU of a 100 ns slice of the transistor loop
loop-slice:
	KUSLO_WORKERS=$(WORKERS) KUSLO_LOOP_NS=100 signoff sim $(CONFIG) loop --corner $(CORNER)

# the loop bench with the VCO tail cut, which must fail
dead-vco:
	KUSLO_WORKERS=$(WORKERS) tests/run_dead_vco.sh $(CORNER)

# the loop from another divider start state
loop-second-state:
	KUSLO_WORKERS=$(WORKERS) KUSLO_DIVIDER_STATE=5 signoff sim $(CONFIG) loop --corner $(CORNER)

# the full tuning sweep, every band at every control point, which CI leaves out
# It reads the extraction already in build/layout rather than making a new one, because Magic
# can move a wire by 1 aF between runs, and that alone changed some runs' retry level and
# frequency by up to 5 MHz.
SWEEP_DIR ?= build/vco_sweep
SWEEP_CORNERS ?= typ slow fast
vco-sweep:
	for corner in $(SWEEP_CORNERS); do KUSLO_WORKERS=$(WORKERS) KUSLO_VCO_SWEEP=full signoff sim $(CONFIG) vco --corner $$corner --out $(SWEEP_DIR)/$$corner || exit 1; done

# bank tables for the logic bench, from the full sweep at each corner
bank-tables:
	$(PYTHON) tests/cases/make_bank_tables.py $(foreach corner,typ slow fast,$(corner)=$(SWEEP_DIR)/$(corner)/spec/vco/$(corner)/tuning.csv)

# PNGs for doc/, from a whole signoff run and the full sweep at typ
RUN_DIR ?= build/signoff/kuslo
plots:
	$(PYTHON) benches/plot_tuning.py $(SWEEP_DIR)/typ/spec/vco/typ/tuning.csv --corner typ --run "vco bench, full sweep (make vco-sweep)"
	$(PYTHON) benches/plot_lock.py $(RUN_DIR)/spec/loop/typ
	$(PYTHON) benches/plot_noise.py $(RUN_DIR)/spec/model/slow/noise/phase_noise_by_source.csv --run "model bench at slow, signoff run, VCO core extracted"

clean:
	rm -rf build
