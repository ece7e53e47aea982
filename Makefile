# ============================================================================
# Makefile  Benches, tests and sign-off of Boglet
# ============================================================================

CONFIG  := signoff/boglet.toml
BENCHES := regulation quiescent dropout stability psr load_step load_mid startup startup_slow
PYTHON  ?= python3

.PHONY: typical test layout layout-core layout-pass layout-cap layout-divider layout-macro \
        pass-merged layout-png cap-resistance ir-drop signoff check cap plots model-table crossings clean

# main benches at the typical corner
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# measurement unit tests
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# ============================================================================
# Layout
# ============================================================================
# One Magic script a cell writes build/layout/CELL.gds; the macro reads the
# four leaves' GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
define magic_layout
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl > build/layout/$(1).log 2>&1 \
	  || { tail -20 build/layout/$(1).log; exit 1; }
	@grep -q '^wrote build/layout/$(1).gds' build/layout/$(1).log \
	  || { tail -20 build/layout/$(1).log; echo "$(1): no GDS written"; exit 1; }
	@! grep -q 'problems occurred' build/layout/$(1).log \
	  || { grep -B2 'problems occurred' build/layout/$(1).log; echo "$(1): Magic reported problems"; exit 1; }
endef

layout: layout-macro

layout-core:
	$(call magic_layout,boglet_core)

layout-pass:
	$(call magic_layout,boglet_pass)

layout-cap:
	$(call magic_layout,boglet_cap)

layout-divider:
	$(call magic_layout,boglet_divider)

layout-macro: layout-core layout-pass layout-cap layout-divider
	$(call magic_layout,boglet)

# The regulator's rows simulate the pass as its extraction with the fingers
# merged into the schematic's eight devices, since its 320 fingers make
# each run about eight times slower.
pass-merged: layout-pass
	signoff extract signoff/boglet_pass.toml boglet_pass
	$(PYTHON) layout/merge_pass.py build/extracted/boglet_pass.spice circuit/boglet_pass.sp \
	  build/extracted/boglet_pass_merged.spice

# pictures of the layout for the README (needs KLayout's Python module)
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/layout/boglet_core.gds doc/plots/layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/boglet.gds doc/plots/macro.png

# the output capacitor's strap resistance from its GDS, run by hand and
# never by CI (about three minutes, needs KLayout's Python module)
cap-resistance: layout-cap
	$(PYTHON_EXE) layout/cap_resistance.py build/layout/boglet_cap.gds build/layout/cap_resistance

# IR drops at the ties of the core's supplies and gate, from Magic's
# resistance extraction (needs KLayout's Python module)
ir-drop: layout-core
	$(PYTHON_EXE) layout/ir_drop.py build/layout/boglet_core.gds build/ir_drop

# ============================================================================
# Sign-off
# ============================================================================
# each drawn leaf alone, the macro, then every row of the whole regulator
# at every corner with the leaves extracted
LEAF_CONFIGS := boglet_core boglet_pass boglet_divider boglet_cap boglet_macro
signoff: layout pass-merged
	@for config in $(LEAF_CONFIGS); do signoff run signoff/$$config.toml || exit 1; done
	signoff run $(CONFIG)

# the test command of the README
check: test signoff

# generated output capacitor netlist
cap:
	$(PYTHON) circuit/gen_cap.py

# datasheet curves from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

# datasheet's model parameter table from the last sign-off run
model-table:
	$(PYTHON) doc/model_table.py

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

# ============================================================================
# Records
# ============================================================================
# Supply rejection, regulation and noise on the extracted core at the four
# corners, run by hand and never by CI. Each run keeps its command, log,
# exit status and out folder in build/records/RECORD/CORNER/CASE; each
# record writes RECORD.log, RECORD.txt (summary) and RECORD.rst (table)
# beside them. RECORD_JOBS bounds the simulations that run at once.

RECORD_CONFIG  := bench/records.toml
RECORD_CORNERS := tt ss_cold ss_hot ff_hot
RECORD_JOBS    ?= 3
RECORDS        := psr regulation noise resistor_noise

RECORD_CASES_psr            := 1v75 supply 10u_1v75 100u_1v75 1m_1v75
RECORD_CASES_regulation     := sweep
RECORD_CASES_noise          := 10m 10u
RECORD_CASES_resistor_noise := lone

RECORD_AT_1v75      := --at vdd=1.75
RECORD_AT_supply    :=
RECORD_AT_10u_1v75  := --at vdd=1.75 --at iload=10u
RECORD_AT_100u_1v75 := --at vdd=1.75 --at iload=100u
RECORD_AT_1m_1v75   := --at vdd=1.75 --at iload=1m
RECORD_AT_sweep     :=
RECORD_AT_10m       := --at iload=10m
RECORD_AT_10u       := --at iload=10u
RECORD_AT_lone      :=

record_runs = $(foreach corner,$(RECORD_CORNERS),$(foreach case,$(RECORD_CASES_$(1)),build/records/$(1)/$(corner)/$(case)/status))
record_word = $(word $(1),$(subst /, ,$(2)))

.PHONY: records records-psr records-regulation records-noise \
        records-resistor-noise records-plot records-always

# A run's status file holds signoff's exit code, so a failed run is kept
# and judged by the summary instead of stopping make
build/records/%/status: records-always
	@rm -rf $(@D) && mkdir -p $(@D)
	@echo "signoff sim $(RECORD_CONFIG) $(call record_word,1,$*) --corner $(call record_word,2,$*) --samples 0 $(RECORD_AT_$(call record_word,3,$*)) --out $(@D)/run" \
	  | tr -s ' ' > $(@D)/command
	@echo "== $*"
	@sh $(@D)/command > $(@D)/run.log 2>&1; echo $$? > $@

records-psr records-regulation records-noise records-resistor-noise: records-%: layout
	@$(MAKE) --no-print-directory -j$(RECORD_JOBS) $(call record_runs,$(subst -,_,$*))
	@$(PYTHON) -m meas.record_summary $(subst -,_,$*) "make $@" $(call record_runs,$(subst -,_,$*))

# PSR curves of the 1.75 V runs (needs matplotlib)
records-plot:
	$(PYTHON) doc/plots_records.py

records: layout
	@failed=0; \
	for record in $(subst _,-,$(RECORDS)); do \
	  $(MAKE) --no-print-directory records-$$record || failed=$$((failed + 1)); \
	done; \
	$(MAKE) --no-print-directory records-plot || failed=$$((failed + 1)); \
	echo "records: $$failed failed of $(words $(RECORDS)) records and the plot"; \
	test $$failed -eq 0
