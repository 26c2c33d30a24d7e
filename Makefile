CONFIG := signoff/lanrefbias.toml
BENCHES := vref tc psrr noise mismatch bias startup idd loop

.PHONY: test pytest signoff typical plots clean

# the project's test command: measurement tests, then the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q

signoff:
	signoff run $(CONFIG)

# the whole reference at typical, one bench after another
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

plots:
	python3 doc/plots.py

clean:
	rm -rf build
