CONFIG := signoff/loubri.toml
CORE_CONFIG := signoff/loubri_core.toml
BENCHES := drift trim psrr idd startup loop opamp falsestate powerdown model noise kick
CROSSING_CONFIG := crossings/crossings.toml
CROSSINGS := ss_cold_hv ff_hot_lv ss_low_rc ff_high_rc sf_hot_lv sf_cold_hv fs_cold_lv fs_hot_hv
CROSSING_BENCHES := opamp idd psrr startup loop falsestate powerdown drift trim model noise kick
# simulations at a time
CROSSING_JOBS ?= 2
PYTHON ?= python3
# the interpreter with the klayout module
PYTHON_EXE ?= python3

.PHONY: typical test unit signoff plots layout results crossings model deps

# the Python packages the benches, the fit and the tests import, pinned
deps:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# every bench at the typical corner, then one table; a missed row still prints its figures
typical: deps layout model
	@mkdir -p build
	@rm -f build/typical.txt
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical.$$bench.log 2>&1; \
		grep "^$$bench tt" build/typical.$$bench.log >> build/typical.txt || { cat build/typical.$$bench.log; exit 1; }; \
	done
	@$(PYTHON) tools/typical_table.py build/typical.txt

# every bench once at each corner between the specification's ranges, nominal only, then one table
# signoff sim exits 1 on a missed row or a run that gave no value; the table shows both
crossings: layout model
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		echo "crossing $$corner"; \
		signoff sim -j $(CROSSING_JOBS) $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 \
			|| [ $$? -eq 1 ] || { cat build/crossings/$$corner.log; exit 1; }; \
	done
	@$(PYTHON) tools/crossings_table.py $(CROSSING_CONFIG) build/crossings \
		--corners $(CROSSINGS) --benches $(CROSSING_BENCHES) > build/crossings/table.md
	@cat build/crossings/table.md

test: deps unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the drawn core first: both configurations simulate its extracted netlist
signoff: layout model
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

layout:
	$(PYTHON_EXE) layout/loubri_core.py

# the Verilog-A model, compiled for ngspice
model: build/model/loubri.osdi

build/model/loubri.osdi: model/loubri.va
	@mkdir -p build/model
	openvaf model/loubri.va -o $@

plots: layout
	$(PYTHON) doc/plots.py
	$(PYTHON_EXE) layout/plot.py

# the sign-off run's tables into doc/results.md, a generated file
results:
	$(PYTHON) tools/results.py
