# ============================================================================
# Makefile  Benches, tests and sign-off of Boglet
# ============================================================================

CONFIG  := signoff/boglet.toml
BENCHES := regulation quiescent dropout stability psr load_step startup startup_slow
PYTHON  ?= python3

.PHONY: typical test signoff check cap plots clean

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

clean:
	rm -rf build
