CONFIG := signoff/lanrefbias.toml
CONFIGS := $(CONFIG) signoff/bgr_core.toml signoff/ota.toml
BENCHES := vref tc psrr noise mismatch bias startup idd loop

.PHONY: deps layout layout-plots test pytest signoff typical crossings plots clean

# pinned python packages of the measurement code and the plots
deps:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# drawn bandgap core and ota, build/gds/*.gds
layout: deps
	python3 layout/draw.py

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

# datasheet curves, from the tc bench at each corner
plots: layout
	@for corner in tt ss ff; do signoff sim $(CONFIG) tc --corner $$corner --out build/signoff/plots_$$corner >/dev/null; done
	python3 doc/plots.py

clean:
	rm -rf build
