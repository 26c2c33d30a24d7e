CONFIG := signoff/lanrefbias.toml
CONFIGS := $(CONFIG) signoff/bgr_core.toml signoff/ota.toml
BENCHES := vref tc psrr noise mismatch bias startup idd loop model

# every target and every bench script that signoff starts runs the python3 of this
# virtual environment, because a distribution's own python3 refuses pip (PEP 668)
VENV := build/venv
BASE_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: deps layout layout-plots test pytest signoff typical crossings datasheet clean

# pinned python packages of the measurement code and the plots
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "no python3 on PATH" >&2; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# drawn bandgap core and ota, build/gds/*.gds, then the series resistance of the core's current paths
layout: deps
	python3 layout/draw.py
	python3 layout/paths.py build/gds/bgr_core.gds

# doc/layout_*.png from the drawn blocks
layout-plots: layout
	python3 layout/plot.py

# the project's test command: measurement tests, then the whole sign-off
test: deps
	$(MAKE) pytest
	$(MAKE) signoff

pytest:
	python3 -m pytest -q

# every configuration, whole; each prints its own verdict on its last line
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# the whole reference at typical, then the table of its rows; a bench that
# leaves no table or a row that reads "not measured" fails, with the reason
# from the bench's log, and a missed row is shown in the table
typical: layout
	@status=0; \
	mkdir -p build/typical; \
	for bench in $(BENCHES); do \
	  rm -rf build/signoff/lanrefbias.sim.$$bench; \
	  signoff sim $(CONFIG) $$bench --corner tt > build/typical/$$bench.log 2>&1; \
	done; \
	for bench in $(BENCHES); do \
	  table=build/signoff/lanrefbias.sim.$$bench/spec/table.md; \
	  if [ ! -s $$table ]; then \
	    echo "$$bench: no table; see build/typical/$$bench.log" >&2; status=1; continue; \
	  fi; \
	  tail -n +3 $$table; \
	  if grep -q 'not measured' $$table; then \
	    grep 'not measured' build/typical/$$bench.log >&2; status=1; \
	  fi; \
	done; \
	exit $$status

# the shortest benches at 40 crossings of process, temperature, supply and
# passives, outside ci; writes doc/crossings.rst
crossings: layout
	python3 scripts/crossings.py run -j 8

# datasheet curves in doc/, from the benches with bgr_core and ota extracted
# and from the model bench; signoff sim takes every core unless -j says
# otherwise, and --samples 0 leaves out the start-up row's 30 mismatch runs
datasheet: layout
	mkdir -p build/signoff
	git describe --always --abbrev=7 --dirty=' with uncommitted changes' > build/signoff/datasheet_commit
	signoff sim $(CONFIG) tc --corner tt,ss,ff -j 2 --out build/signoff/datasheet_tc
	signoff sim $(CONFIG) psrr --corner tt,ss,ff -j 2 --out build/signoff/datasheet_psrr
	signoff sim $(CONFIG) noise --corner tt -j 2 --out build/signoff/datasheet_noise
	signoff sim $(CONFIG) startup --corner tt --samples 0 -j 2 --out build/signoff/datasheet_startup
	signoff sim $(CONFIG) mismatch --corner tt -j 2 --out build/signoff/datasheet_mismatch
	@for corner in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$corner -j 2 --out build/signoff/datasheet_model_$$corner || exit 1; \
	done
	python3 doc/datasheet_plots.py

clean:
	rm -rf build
