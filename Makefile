# arnica-sar: build and run targets. signoff (the project's sign-off command) judges the figures;
# only its last line SIGNOFF PASS is signed off.
#
#   make setup       installs the pinned Python packages (requirements.txt) where one is missing
#   make adc-tt      the main job: the whole converter on transistors at the typical corner
#   make test        the project's tests (measurements, logic, co-simulation)
#   make signoff     signoff run on every configuration in signoff/, with the fixed seed
#   make seed-scan   choose the run seed anew (after any change of the netlist's devices)
#   make trim-tt comp-tt offset-tt   one comparator bench at the typical corner
#   make offset-stats  comparator offset over 200 mismatch samples at tt (outside CI)
#   make crossings   the short benches at the crossings of the ranges (outside CI)
#   make layout      the drawn comparator core, build/gds/comp_core.gds

CONFIG := signoff/arnica.toml
SEED := $(shell cat signoff/seed)
COMMIT := $(shell git rev-parse --short HEAD)
PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= 2
SAMPLES ?= 200
REACH_MV ?= 24
CROSSINGS := ff_hot_low,ss_hot_bcs,ff_cold_wcs

.PHONY: setup cosim layout adc-tt test signoff seed-scan trim-tt comp-tt offset-tt offset-stats crossings clean

setup:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore -r requirements.txt

build/cosim/arnica_cosim.so: rtl/arnica_ctrl.sv rtl/arnica_cosim.sv tools/build_cosim.sh
	tools/build_cosim.sh

cosim: build/cosim/arnica_cosim.so

build/gds/comp_core.gds: $(wildcard layout/*.py)
	$(PYTHON_EXE) layout/comp_core.py build/gds/comp_core.gds

layout: build/gds/comp_core.gds

docs/figures/comp_core_layout.png: build/gds/comp_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/gds/comp_core.gds $@

adc-tt: setup cosim
	signoff sim $(CONFIG) adc --corner tt --samples 2 --seed $(SEED)

trim-tt comp-tt offset-tt:
	signoff sim $(CONFIG) $(@:-tt=) --corner tt

test: setup cosim
	$(PYTHON) -m pytest -q tests

signoff: setup cosim layout
	@set -e; for config in $$(ls signoff/*.toml | grep -v -e '\.limits\.toml$$' -e '/corners\.toml$$'); do \
	  echo "== signoff run $$config --seed $(SEED)"; signoff run $$config --seed $(SEED); done

seed-scan: setup
	$(PYTHON) tools/seed_scan.py > build/seed.txt && cp build/seed.txt signoff/seed

offset-stats:
	signoff sim $(CONFIG) offset --corner tt --samples $(SAMPLES) --seed $(SEED) --out build/offset-stats -j $(JOBS)
	$(PYTHON) tools/offset_stats.py build/offset-stats --samples $(SAMPLES) --reach-mv $(REACH_MV) --seed $(SEED) --jobs $(JOBS) --commit $(COMMIT) --record docs/offset-stats.md

crossings:
	signoff sim tools/crossings.toml offset comp samp powerup --corner $(CROSSINGS) --out build/crossings -j $(JOBS)

clean:
	rm -rf build
