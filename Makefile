# ============================================================================
# Makefile  Benches, tests and sign-off of Boglet
# ============================================================================

CONFIG  := signoff/boglet.toml
BENCHES := regulation quiescent dropout stability psr load_step load_mid startup startup_slow
PYTHON  ?= python3

.PHONY: typical test signoff check cap plots crossings clean

# main benches at the typical corner
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# measurement unit tests
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every row at every corner, with the mismatch run
signoff:
	signoff run $(CONFIG)

# the test command of the README
check: test signoff

# generated output capacitor netlist
cap:
	$(PYTHON) circuit/gen_cap.py

# README curves from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

# block benches at the crossings of the ranges, run by hand and never by CI;
# BLOCKS narrows the run, and each run keeps its own folder under
# build/crossings/BENCH/CORNER
BLOCKS    ?= amplifier bias boost startup startup_off
CROSSINGS := slow_cold fast_hot_low ss_passives_low ff_passives_high
crossings:
	@mkdir -p build; : > build/crossings.log; failed=0; runs=0; \
	for bench in $(BLOCKS); do \
	  for corner in $(CROSSINGS); do \
	    runs=$$((runs + 1)); \
	    echo "== $$bench $$corner" | tee -a build/crossings.log; \
	    signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench/$$corner \
	      >> build/crossings.log 2>&1 || failed=$$((failed + 1)); \
	  done; \
	done; \
	echo "crossings: $$failed of $$runs runs failed" | tee -a build/crossings.log; \
	test $$failed -eq 0

clean:
	rm -rf build
