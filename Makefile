CONFIG := signoff/loubri.toml
BENCHES := drift trim psrr idd startup loop opamp falsestate
PYTHON ?= python3

.PHONY: typical test unit signoff plots

# every bench at the typical corner, then one table; a missed row still prints its figures
typical:
	@mkdir -p build
	@rm -f build/typical.txt
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical.$$bench.log 2>&1; \
		grep "^$$bench tt" build/typical.$$bench.log >> build/typical.txt || { cat build/typical.$$bench.log; exit 1; }; \
	done
	@$(PYTHON) tools/typical_table.py build/typical.txt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) doc/plots.py
