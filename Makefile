CONFIG := signoff/loubri.toml
CORE_CONFIG := signoff/loubri_core.toml
BENCHES := drift trim psrr idd startup loop opamp falsestate
PYTHON ?= python3
# the interpreter with the klayout module
PYTHON_EXE ?= python3

.PHONY: typical test unit signoff plots layout results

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

# the drawn core first: both configurations simulate its extracted netlist
signoff: layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

layout:
	$(PYTHON_EXE) layout/loubri_core.py

plots: layout
	$(PYTHON) doc/plots.py
	$(PYTHON_EXE) layout/plot.py

# the sign-off run's tables into doc/results.md, a generated file
results:
	$(PYTHON) tools/results.py
