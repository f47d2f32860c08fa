# asalna: simulation, tests and sign-off

PYTHON ?= python3
VENV := .venv
CONFIG := signoff/asalna.toml
BENCHES := sparam noise tone dc loop startup model
CORNER ?= tt
DRAWN := rf_core bias_opamp trim_dac
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all venv sim test signoff layout model pictures crossings linearity ratings touchstone datasheet trim_samples clean

all: test sim

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy scikit-rf pytest matplotlib
	touch $@

venv: $(VENV)/.done

# the whole amplifier on the benches in BENCHES at one corner (tt unless CORNER is given), on the drawn blocks;
# the trim (20 mismatch samples) and density benches run in make signoff
sim: venv layout model
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# the rule-script tests read the drawn blocks and the model tests run the compiled model, so both are built first
test: venv layout model
	$(VENV)/bin/python -m pytest -q tests

signoff: venv layout model
	signoff run $(CONFIG)

# the Verilog-A model, compiled by OpenVAF
model: build/asalna_lna.osdi

build/asalna_lna.osdi: va/asalna_lna.va
	@mkdir -p build
	openvaf va/asalna_lna.va -o $@

# drawn blocks: one Magic script each, run in its own folder, then EXTBlock over the resistors
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/pcell.py layout/extblock.py
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && ROOT=$(CURDIR) PYTHON_EXE=$(PYTHON_EXE) TMPDIR=$(CURDIR)/build/layout/$* \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > magic.log 2>&1 \
	  || { tail -20 build/layout/$*/magic.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*/magic.log; echo "layout: $@ not written"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# pictures of the drawn blocks for the documents
pictures: layout
	for cell in $(DRAWN); do \
	  klayout -zz -r doc/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$${cell}_layout.png || exit 1; \
	done

# the datasheet's curves from the last sign-off run, which this target does not start
datasheet: venv
	$(VENV)/bin/python doc/datasheet_plots.py build/signoff/asalna

# the specification's range crossings, outside CI; every result goes to build/crossings.log, misses too
CROSSINGS := ss_cold_high ff_hot_low slow_fastpass_hot slow_fastpass_cold fast_slowpass_hot fast_slowpass_cold
CROSSING_BENCHES := sparam noise tone dc loop startup trim opamp_gain dac_ratio core_gain

crossings: venv layout
	@mkdir -p build
	@rm -f build/crossings.log
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner" | tee -a build/crossings.log; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossings.one 2>&1; status=$$?; \
	  cat build/crossings.one | tee -a build/crossings.log; \
	  [ $$status -eq 0 ] || echo "FAILED: $$bench at $$corner, exit $$status" | tee -a build/crossings.log; \
	done; done

# the trim at ff_hot over 240 mismatch samples with both references, outside CI; the run's
# output goes to build/trim_samples.log, misses too, and each sample's figures to build/trim_samples/
TRIM_JOBS ?= 8

trim_samples: venv layout model
	@mkdir -p build
	@rm -f build/trim_samples.log
	@echo "== make trim_samples from $$(date -u '+%Y-%m-%d %H:%M') UTC, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with changes')" \
	  | tee build/trim_samples.log
	@start=$$(date +%s); \
	signoff sim benches/trim_samples.toml trim trim_pin --corner ff_hot -j $(TRIM_JOBS) --out build/trim_samples \
	  > build/trim_samples.one 2>&1; status=$$?; \
	cat build/trim_samples.one | tee -a build/trim_samples.log; \
	echo "== make trim_samples took $$(( $$(date +%s) - start )) s on $(TRIM_JOBS) cores, exit $$status" | tee -a build/trim_samples.log; \
	exit $$status

# two-tone IIP3 and input P1dB of the extracted amplifier at each of LINEARITY_CORNERS, outside CI; every run
# is appended to build/linearity.log and each bench's sweep table at each corner lands in build/linearity/
LINEARITY_CORNERS ?= tt
comma := ,
empty :=
space := $(empty) $(empty)
LINEARITY_BENCHES := twotone compression

linearity: venv layout
	@mkdir -p build/linearity
	@failed=0; for bench in $(LINEARITY_BENCHES); do \
	  echo "== $$bench at $(LINEARITY_CORNERS)" | tee -a build/linearity.log; \
	  for corner in $(LINEARITY_CORNERS); do \
	    rm -f build/signoff/linearity.sim.$$bench/spec/$$bench/$$corner/sweep.txt build/linearity/$${bench}_$$corner.txt; \
	  done; \
	  signoff sim benches/linearity.toml $$bench --corner $(subst $(space),$(comma),$(strip $(LINEARITY_CORNERS))) \
	    > build/linearity.one 2>&1; status=$$?; \
	  cat build/linearity.one | tee -a build/linearity.log; \
	  [ $$status -eq 0 ] || { echo "FAILED: $$bench, exit $$status" | tee -a build/linearity.log; failed=1; }; \
	  for corner in $(LINEARITY_CORNERS); do \
	    runs=build/signoff/linearity.sim.$$bench/spec/$$bench/$$corner; table=build/linearity/$${bench}_$$corner.txt; \
	    [ ! -f $$runs/sweep.txt ] || cp $$runs/sweep.txt $$table; \
	    [ -f $$table ] || { echo "FAILED: $$bench at $$corner wrote no sweep.txt" | tee -a build/linearity.log; failed=1; }; \
	  done; \
	done; exit $$failed

# HBT overstress under a 6.5 GHz input burst and under supply ramps on the extracted core, and
# the steady state above the supply's range after a 1 us ramp, outside CI. Each run's output goes to
# build/ratings.log, failures too, each case's table to build/ratings/, and one line a case to
# build/ratings/summary.txt.
RATINGS_BURST_CORNERS ?= tt ss_cold ff_hot
RATINGS_LEVELS ?= -30 -25 -20 -10 0 10
RATINGS_RAMP_CORNERS ?= ff_hot ss_cold
RATINGS_RAMPS_NS ?= 10 100 300 1000
RATINGS_CODES ?= 0 6 15
RATINGS_SUPPLY_CORNERS ?= ff_hot ff_cold
RATINGS_SUPPLIES ?= 2.7 2.8 2.9
RATINGS_JOBS ?= 2
ratings_list = $(subst $(space),$(comma),$(strip $(1)))

ratings: venv layout model
	@rm -rf build/ratings build/ratings.log
	@mkdir -p build/ratings
	@start=$$(date +%s); failed=0; \
	echo "== make ratings from $$(date -u '+%Y-%m-%d %H:%M') UTC, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with changes')" \
	  | tee -a build/ratings.log; \
	for part in burst ramp supply; do \
	  case $$part in \
	  burst) bench=burst; corners="$(call ratings_list,$(RATINGS_BURST_CORNERS))"; \
	    cases="--at level=$(call ratings_list,$(RATINGS_LEVELS))"; \
	    expected=$$(( $(words $(RATINGS_BURST_CORNERS)) * $(words $(RATINGS_LEVELS)) ));; \
	  ramp) bench=ramp; corners="$(call ratings_list,$(RATINGS_RAMP_CORNERS))"; \
	    cases="--at ramp_ns=$(call ratings_list,$(RATINGS_RAMPS_NS)) --at code=$(call ratings_list,$(RATINGS_CODES))"; \
	    expected=$$(( $(words $(RATINGS_RAMP_CORNERS)) * $(words $(RATINGS_RAMPS_NS)) * $(words $(RATINGS_CODES)) ));; \
	  supply) bench=ramp; corners="$(call ratings_list,$(RATINGS_SUPPLY_CORNERS))"; \
	    cases="--at ramp_ns=1000 --at code=0,15 --at vdd=$(call ratings_list,$(RATINGS_SUPPLIES))"; \
	    expected=$$(( $(words $(RATINGS_SUPPLY_CORNERS)) * 2 * $(words $(RATINGS_SUPPLIES)) ));; \
	  esac; \
	  echo "== $$part: $$bench at $$corners, $$cases" | tee -a build/ratings.log; \
	  signoff sim benches/ratings.toml $$bench --corner $$corners $$cases -j $(RATINGS_JOBS) --out build/ratings/$$part \
	    > build/ratings/$$part.out 2>&1; status=$$?; \
	  cat build/ratings/$$part.out | tee -a build/ratings.log; \
	  [ $$status -eq 0 ] || { echo "FAILED: $$part, exit $$status" | tee -a build/ratings.log; failed=1; }; \
	  found=0; for table in build/ratings/$$part/spec/$$bench/*/ratings.txt; do \
	    [ -f $$table ] || continue; found=$$((found + 1)); \
	    cp $$table build/ratings/$${part}_$$(basename $$(dirname $$table)).txt; \
	  done; \
	  [ $$found -eq $$expected ] || { echo "FAILED: $$part wrote $$found of $$expected tables" | tee -a build/ratings.log; failed=1; }; \
	done; \
	echo "== one line a case" | tee -a build/ratings.log; \
	$(VENV)/bin/python -m asalna_meas.ratings summary build/ratings/burst_*.txt build/ratings/ramp_*.txt build/ratings/supply_*.txt \
	  > build/ratings/summary.txt 2> build/ratings/summary.err || failed=1; \
	cat build/ratings/summary.txt build/ratings/summary.err | tee -a build/ratings.log; \
	echo "== make ratings took $$(( $$(date +%s) - start )) s, on $(RATINGS_JOBS) cores" | tee -a build/ratings.log; \
	exit $$failed

# S-parameters of the bare extracted amplifier at every corner, renormalised to 50 ohm, and
# the model cards, as the model bench writes them
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

touchstone: venv layout model
	@mkdir -p build/touchstone build/model
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS))
	@for corner in $(CORNERS); do \
	  cp build/signoff/asalna.sim.model/spec/model/$$corner/asalna.s2p build/touchstone/asalna_$$corner.s2p || exit 1; \
	  cp build/signoff/asalna.sim.model/spec/model/$$corner/asalna_lna.model build/model/asalna_lna_$$corner.model || exit 1; \
	  echo "wrote build/touchstone/asalna_$$corner.s2p and build/model/asalna_lna_$$corner.model"; \
	done

# the noise and sparam benches at every corner on rf_core's extraction with the resistor
# networks that layout/wiring.py measures on every net that carries signal or supply
# current and on the ground returns, outside CI. The table in
# build/wiring/table.md is judged against the specification's limits.
.PHONY: wiring
WIRING_BENCHES := noise sparam

wiring: venv layout model
	rm -rf build/wiring
	mkdir -p build/wiring
	signoff extract $(CONFIG) rf_core --out build/wiring/extract --to build/wiring/extracted > build/wiring/extract.log 2>&1 \
	  || { cat build/wiring/extract.log; exit 1; }
	$(PYTHON_EXE) layout/wiring.py build/layout/rf_core.gds --work build/wiring/magic --details build/wiring/terminals.txt \
	  --netlist build/wiring/extracted/rf_core.spice --write build/wiring/rf_core.spice > build/wiring/resistance.txt
	@cat build/wiring/resistance.txt
	@for corner in $(CORNERS); do for bench in $(WIRING_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim benches/wiring.toml $$bench --corner $$corner -j 1 --out build/wiring/runs/$${bench}_$$corner \
	    > build/wiring/$${bench}_$$corner.log 2>&1; status=$$?; \
	  cat build/wiring/$${bench}_$$corner.log; \
	  [ $$status -eq 0 ] || echo "signoff sim exit $$status; the table below judges the figures"; \
	done; done
	$(VENV)/bin/python -m asalna_meas.wiring build/wiring --table build/wiring/table.md

clean:
	rm -rf build spec
