CONFIG := signoff/lanrefbias.toml
BENCHES := vref tc psrr noise mismatch bias startup idd loop

.PHONY: test pytest signoff typical plots clean

# the project's test command: measurement tests, then the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q

signoff:
	signoff run $(CONFIG)

# the whole reference at typical, then the table of its rows; a bench that
# leaves no table fails, a missed row is shown in the table
typical:
	@status=0; \
	for bench in $(BENCHES); do \
	  rm -rf build/signoff/lanrefbias.sim.$$bench; \
	  signoff sim $(CONFIG) $$bench --corner tt > /dev/null; \
	done; \
	for bench in $(BENCHES); do tail -n +3 build/signoff/lanrefbias.sim.$$bench/spec/table.md || status=1; done; \
	exit $$status

# datasheet curves, from the tc bench at each corner
plots:
	@for corner in tt ss ff; do signoff sim $(CONFIG) tc --corner $$corner --out build/signoff/plots_$$corner >/dev/null; done
	python3 doc/plots.py

clean:
	rm -rf build
