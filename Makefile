PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt

BENCH ?= loop

.PHONY: setup test logic loop bench signoff clean fault-word-sign convergence crossings margins lock-plot noise-plot tuning-plot mode-changes flow layout-png

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PY)

setup: $(PY)

test: $(PY)
	$(PY) -m pytest -q tests

logic: $(PY)
	$(PY) -m pytest -q tests/test_logic.py

# BENCH RUNS WHILE WORKING
# signoff sim prints a bench's figures only when it ends, so the benches' own logs are followed
# while it runs, and the recipe returns signoff's exit code. It takes benches, corners (commas
# between them) and out from the shell.
SIM_OUT ?= build/signoff/pll
FOLLOW_SIM = logs=""; \
	for corner in $$(echo "$$corners" | tr , ' '); do for bench in $$benches; do \
		logs="$$logs $$out/spec/$$bench/$$corner/command.log"; done; done; \
	rm -rf "$$out"; \
	PATH=$(abspath $(VENV))/bin:$$PATH PYTHONUNBUFFERED=1 \
		signoff sim signoff/pll.toml $$benches --corner "$$corners" --out "$$out" & sim=$$!; \
	tail -q -n +1 -F --pid=$$sim $$logs 2>/dev/null; \
	wait $$sim

# one bench at one corner while working
loop: BENCH = loop
loop bench: $(PY)
	@benches='$(BENCH)'; corners='$(CORNER)'; out='$(SIM_OUT)'; $(FOLLOW_SIM)

signoff: $(PY)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/pll.toml

clean:
	rm -rf build $(VENV)

# planted sign inversion of the DCO word, on a copy of HEAD, through the loop bench at tt
fault-word-sign: $(PY)
	rm -rf build/fault_word_sign && mkdir -p build/fault_word_sign
	git archive HEAD | tar -xf - -C build/fault_word_sign
	cd build/fault_word_sign && patch -p1 < tests/faults/word_sign.patch
	@cd build/fault_word_sign && benches=loop; corners=tt; out=build/signoff/pll; $(FOLLOW_SIM)

# TIME-STEP CONVERGENCE
# The TDC decks' step and charge tolerance against half the step and a tenth of the tolerance, once
# a corner outside CI. The corner header comes from a receiver bench run at that corner.
CONVERGENCE := build/convergence
CONVERGENCE_CORNERS ?= tt ss_hot ff_cold
convergence: $(PY)
	rm -rf $(CONVERGENCE) && mkdir -p $(CONVERGENCE)
	for corner in $(CONVERGENCE_CORNERS); do \
		PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/pll.toml refrx --corner $$corner \
			--out $(CONVERGENCE)/$$corner/header > $(CONVERGENCE)/$$corner.header.log 2>&1 || exit 1; \
		cat spice/refrx.sp spice/coarse_line.sp spice/time_amp.sp spice/fine_line.sp > $(CONVERGENCE)/$$corner/cells.spice; \
		$(PY) benches/convergence.py --header $(CONVERGENCE)/$$corner/header/spec/refrx/$$corner/header.spice \
			--netlist $(CONVERGENCE)/$$corner/cells.spice --out $(CONVERGENCE)/$$corner/runs \
			> $(CONVERGENCE)/$$corner.log 2>&1 & \
	done; wait
	for corner in $(CONVERGENCE_CORNERS); do \
		grep -q '^cpu_s = ' $(CONVERGENCE)/$$corner.log || { echo "convergence study failed at $$corner"; exit 1; }; \
	done
	git rev-parse HEAD > $(CONVERGENCE)/commit
	tail -n 12 $(CONVERGENCE)/*.log

# CROSSINGS
CROSSINGS := build/crossings
# case:corner:settings; the crossings the specification's ranges allow and CI does not run
CROSSING_CASES := ss_cold:ss_hot:temp=0 \
	ss_rc_low:ss_hot:rscale=0.85:cscale=0.85 \
	ff_hot_low_vdd:ff_cold:vdd=0.665:temp=100 \
	ff_rc_high:ff_cold:rscale=1.15:cscale=1.15

# block benches once at each crossing, on a copy of HEAD, three sims side by side.
# wire_ff is given at its corner value so that the doubled-wire rows share the one run. A sim that
# misses a row exits non-zero; the table sorts misses from failed runs, so that status is not kept.
crossings: $(PY)
	rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS)/src
	git rev-parse HEAD > $(CROSSINGS)/commit
	git archive $$(cat $(CROSSINGS)/commit) | tar -x -C $(CROSSINGS)/src
	printf '%s\n' $(CROSSING_CASES) | xargs -P 3 -I CASE sh -c '\
		set -- $$(echo CASE | tr : " "); name=$$1; corner=$$2; shift 2; \
		settings=""; for setting; do settings="$$settings --at $$setting"; done; \
		cd $(CROSSINGS)/src && PATH=$(abspath $(VENV))/bin:$$PATH signoff sim -j 1 signoff/pll.toml refrx dco tdc \
			--corner $$corner --at wire_ff=0.15 $$settings --out $(abspath $(CROSSINGS))/$$name \
			> $(abspath $(CROSSINGS))/$$name.log 2>&1 || true'
	$(PY) doc/crossings_table.py --config $(CROSSINGS)/src/signoff/pll.toml --commit $$(cat $(CROSSINGS)/commit) \
		--output doc/crossings.rst \
		$(foreach case,$(CROSSING_CASES),$(CROSSINGS)/$(firstword $(subst :, ,$(case))))

# WIRE-LOAD MARGINS
# The doubled-wire runs that CI does not make; the others come from a sign-off run given as SPEC.
MARGINS := build/margins
SPEC ?= build/signoff/pll/spec
margins: $(PY)
	mkdir -p $(MARGINS)
	for run in tdc:tt tdc:ff_cold dco:tt; do \
		bench=$${run%%:*}; corner=$${run#*:}; \
		PATH=$(abspath $(VENV))/bin:$$PATH signoff sim -j 1 signoff/pll.toml $$bench --corner $$corner \
			--at wire_ff=0.30 --out $(MARGINS)/$${bench}_$${corner}_w30 > $(MARGINS)/$${bench}_$${corner}_w30.log 2>&1 & \
	done; wait
	$(PY) doc/margins_table.py --out doc/margins.rst --label $(SPEC)='the sign-off run' \
		--label $(MARGINS)='runs outside CI' \
		$(SPEC)/tdc/tt $(MARGINS)/tdc_tt_w30/spec/tdc/tt_wire_ff_0.3 \
		$(SPEC)/tdc/ss_hot $(SPEC)/tdc/ss_hot_wire_ff_0.3 \
		$(SPEC)/tdc/ff_cold $(MARGINS)/tdc_ff_cold_w30/spec/tdc/ff_cold_wire_ff_0.3 \
		$(SPEC)/dco/tt $(MARGINS)/dco_tt_w30/spec/dco/tt_wire_ff_0.3 \
		$(SPEC)/dco/ss_hot $(SPEC)/dco/ss_hot_wire_ff_0.3 \
		$(SPEC)/dco/ff_cold $(SPEC)/dco/ff_cold_wire_ff_0.3

# lock transients at tt, from a loop bench run (the sign-off's or make loop's)
lock-plot: $(PY)
	$(PY) doc/plots/plot_loop.py $(SPEC)/loop/tt doc/plots/lock_tt.png

# phase noise by source at tt, from a sign-off run's model bench
noise-plot: $(PY)
	$(PY) doc/plots/plot_noise.py $(SPEC)/model/tt/noise_psd.txt doc/plots/phase_noise_tt.png

# DCO tuning curves at tt, from a sign-off run's dco bench
tuning-plot: $(PY)
	$(PY) doc/plots/plot_tuning.py $(SPEC)/dco/tt/dco_tuning.json --out doc/plots/dco_tuning.png

# MODE CHANGES UNDER LOAD
# ratio steps and amplifier-fallback switches on the model, from a sign-off run's model bench parameters
LABEL ?= the sign-off run
mode-changes: $(PY)
	$(PY) doc/mode_changes.py $(SPEC) --out build/mode_changes --label '$(LABEL)'

# LOGIC FLOW
# The stock OpenROAD flow on rtl/, the sign-off's flow bench run on its own
FLOW_RUN ?= build/flow
flow: $(PY)
	SIGNOFF_DIR=$(FLOW_RUN) $(if $(FLOW_CORES),FLOW_CORES=$(FLOW_CORES)) $(PY) benches/flow_bench.py

# routed logic as a picture, from a flow run
layout-png:
	$(PYTHON_EXE) doc/plots/flow_layout_png.py $(FLOW_RUN)/orfs/results/asap7/pll_top/base/6_final.gds doc/plots/logic_layout.png
