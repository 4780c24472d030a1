CONFIG := signoff/arnica.toml
SEED := $(shell cat signoff/seed)
COMMIT := $(shell git rev-parse --short HEAD)
PYTHON ?= python3
KPYTHON ?= $(PYTHON_EXE)
JOBS ?= 2
SAMPLES ?= 200
REACH_MV ?= 24
CROSSINGS := ff_hot_low,ss_hot_bcs,ff_cold_wcs
RUN ?= build/signoff/arnica
SWEEP ?= build/signoff/sweep.sim.tdec_sweep

.PHONY: setup cosim layout klayout-python adc-tt test signoff seed-scan trim-tt comp-tt offset-tt logic model-ramp model-spectrum offset-stats crossings tdec-sweep wake figures layout-rules flow clean

setup:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore -r requirements.txt

build/cosim/arnica_cosim.so: rtl/arnica_ctrl.sv rtl/arnica_cosim.sv tools/build_cosim.sh
	tools/build_cosim.sh

cosim: build/cosim/arnica_cosim.so

klayout-python:
	@test -n "$(KPYTHON)" || { echo "make: set PYTHON_EXE (or KPYTHON) to a Python with the klayout module" >&2; exit 2; }

build/gds/comp_core.gds: $(wildcard layout/*.py) | klayout-python
	$(KPYTHON) layout/comp_core.py build/gds/comp_core.gds

# Magic's extraction (the configuration's own extraction switched off by pex=), then one device a
# finger group, so that the benches evaluate as many transistors as the schematic has
build/pex/comp_core.spice: build/gds/comp_core.gds tools/merge_fingers.py $(wildcard cells/*.spice)
	signoff extract signoff/comp_core.toml comp_core -D pex= --out build/signoff/extract --to build/extracted
	@mkdir -p build/pex
	$(PYTHON) tools/merge_fingers.py build/extracted/comp_core.spice $@

layout: build/gds/comp_core.gds build/pex/comp_core.spice
	$(PYTHON) tools/trim_budget.py build/pex/comp_core.spice build/gds/comp_core.gds --schematic cells/prech_drv.spice --sized-um2 12.25

docs/figures/comp_core_layout.png: build/gds/comp_core.gds layout/plot.py
	$(KPYTHON) layout/plot.py build/gds/comp_core.gds $@

adc-tt: setup cosim layout
	signoff sim $(CONFIG) adc --corner tt --samples 2 --seed $(SEED)

trim-tt comp-tt offset-tt: layout
	signoff sim $(CONFIG) $(@:-tt=) --corner tt

test: setup cosim
	$(PYTHON) -m pytest -q tests

signoff: setup cosim layout layout-rules
	tools/signoff_all.sh $(SEED)

seed-scan: setup layout
	$(PYTHON) tools/seed_scan.py > build/seed.txt && cp build/seed.txt signoff/seed

logic:
	$(PYTHON) tools/logic_bench.py

model-ramp: setup layout
	signoff sim tools/long.toml model_ramp --corner tt --samples 2 --seed $(SEED) --out build/model-ramp

model-spectrum: setup layout
	signoff sim tools/long.toml model_long --corner tt --samples 2 --seed $(SEED) --out build/model-spectrum

offset-stats: layout
	signoff sim $(CONFIG) offset --corner tt --samples $(SAMPLES) --seed $(SEED) --out build/offset-stats -j $(JOBS)
	$(PYTHON) tools/offset_stats.py build/offset-stats --samples $(SAMPLES) --reach-mv $(REACH_MV) --seed $(SEED) --jobs $(JOBS) --commit $(COMMIT) --record docs/offset-stats.md

crossings: layout
	signoff sim tools/crossings.toml offset comp samp powerup --corner $(CROSSINGS) --out build/crossings -j $(JOBS)

tdec-sweep: layout
	signoff sim tools/sweep.toml tdec_sweep --corner tt

wake: layout
	signoff sim tools/wake.toml wake --corner tt,ss_hot,ff_cold,ss_cold --out build/wake -j $(JOBS)

figures: setup
	$(PYTHON) tools/figures.py $(RUN) --sweep $(SWEEP)

layout-rules: build/gds/comp_core.gds
	$(KPYTHON) layout/rules.py build/gds/comp_core.gds comp_core

flow:
	$(PYTHON) flow/flow.py

clean:
	rm -rf build
