# brolane build and checks
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff skew_vdd_high skew_vdd_low

.PHONY: setup channel test lane bench check pending zq-smoke corners logic flow crossed datasheet margins drift bathtub training-trace ibis

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

channel: setup
	$(PYTHON) channel/gen.py

test: setup
	$(PYTHON) -m pytest -q tests

# One bench at one corner while designing, e.g. make bench BENCH=frontend CORNER=ss
bench: setup
	signoff sim signoff/brolane.toml $(BENCH) --corner $(CORNER)

# The lane at one corner, once: rate and wire load are pinned so the stretch rows add no points.
# Unmet rows are printed and the plot is still drawn; plot_eye.py fails if the run crashed or a
# figure is missing.
LANE_SIM = signoff/brolane.toml lane --corner $(CORNER) --at rate_gbps=16 --at wire_scale=1.0
LANE_RUN = build/signoff/brolane.sim.lane/spec/lane/$(CORNER)_rate_gbps_16.0_wire_scale_1.0
FIGURE_LINE = ^[[:space:]]*[A-Za-z_][A-Za-z0-9_]*[[:space:]]*=

# signoff sim prints nothing until the run ends, so the bench's log is followed meanwhile for the
# model chain's steps and the deck's progress. Figure lines are left out there, since signoff
# prints them at the end. The follower stops with the recipe's shell, also on an interrupt.
lane: setup
	@rm -f $(LANE_RUN)/command.log
	@echo "signoff sim $(LANE_SIM)"
	@tail --pid=$$$$ -n +1 -F $(LANE_RUN)/command.log 2>/dev/null | grep --line-buffered -v -E '$(FIGURE_LINE)' & \
	signoff sim $(LANE_SIM) || echo "lane: signoff sim reported unmet rows or a failed run; checking the run's figures"
	$(PYTHON) docgen/plot_eye.py $(LANE_RUN) doc/eye_$(CORNER).png

# Corner parameters for the logic bench, from the model bench at every corner. A missed row
# still writes the file, so only a missing file fails the target, after every corner has run.
corners: setup
	@missing=""; for corner in $(CORNERS); do \
	  signoff sim signoff/brolane.toml model --corner $$corner --at wire_scale=1.0 --out build/corners/$$corner || true; \
	  cp build/corners/$$corner/spec/model/$${corner}_wire_scale_1.0/corner_parameters.json model/corners/$$corner.json \
	    || missing="$$missing $$corner"; \
	done; \
	if [ -n "$$missing" ]; then echo "no corner parameters for:$$missing"; exit 1; fi

# The IBIS file from the ibis bench's columns at tt, ss and ff. The bench fails while the
# committed file differs from its column, so only a missing column stops the target.
IBIS_CORNERS := tt ss ff

ibis: setup
	@mkdir -p build; for corner in $(IBIS_CORNERS); do \
	  rm -rf build/ibis/$$corner; \
	  signoff sim signoff/brolane.toml ibis --corner $$corner --out build/ibis/$$corner > build/ibis-$$corner.log 2>&1 \
	    || echo "ibis $$corner: the bench reported a difference or an unmet row, see build/ibis-$$corner.log"; \
	done
	$(PYTHON) ibis/gen.py $(foreach corner,$(IBIS_CORNERS),build/ibis/$(corner)/spec/ibis/$(corner)/column.json)

# The logic bench: cocotb cases around the corner models and the reset test
logic: setup
	signoff sim signoff/brolane.toml logic --corner tt

# The logic through the stock OpenROAD flow, timed at slow and fast Liberty, as the flow bench
# runs it in CI; the run folder is build/flow
flow:
	$(PYTHON) flow/run.py

zq-smoke:
	mkdir -p build
	iverilog -g2012 -o build/zq_cal_smoke tb/zq_cal_smoke.sv rtl/brolane_zq_cal.sv
	vvp -n build/zq_cal_smoke

# Crossed corners, outside CI: each block bench once slow and cold, fast and hot with both supplies
# at their low limit, and with the passives spread against the transistors. Results go to
# build/crossed/CASE/BENCH and are recorded in doc/crossed-corners.md.
CROSSED_BENCHES ?= frontend strobe driver delayline delaystep txmux demux sampler
CROSSED_CASES := ss_cold ff_hot_low ss_passives_low ff_passives_high
AT_ss_cold := --corner ss --at temp=0
AT_ff_hot_low := --corner ff --at temp=105 --at vdd=0.665 --at vddq=0.285
AT_ss_passives_low := --corner ss --at res_scale=0.85 --at cap_scale=0.85
AT_ff_passives_high := --corner ff --at res_scale=1.15 --at cap_scale=1.15

crossed: $(addprefix crossed-,$(CROSSED_CASES))

crossed-%: setup
	@mkdir -p build; for bench in $(CROSSED_BENCHES); do \
		signoff sim signoff/brolane.toml $$bench $(AT_$*) --out build/crossed/$*/$$bench \
			> build/crossed-$*-$$bench.log 2>&1 || echo "$* $$bench: failed, see build/crossed-$*-$$bench.log"; \
		echo "== $* $$bench"; tail -n 12 build/crossed-$*-$$bench.log; \
	done

# Results of a signoff build, outside CI: the margin table at ss against ss with every wire load
# doubled, the steps of supply and temperature that the trained codes take at every corner, and the
# link model's bathtub at the five corners. Each reads the run folders as they are.
BUILD ?= build/signoff/brolane

margins: setup
	$(PYTHON) docgen/margins.py $(BUILD) doc/margins.md

drift: setup
	$(PYTHON) docgen/drift_table.py $(BUILD) doc/drift.md $(DRIFT_FLAGS)

bathtub: setup
	$(PYTHON) docgen/plot_bathtub.py $(BUILD) doc/bathtub.png

# Strobe training in Icarus on one corner's parameter file, with the delay code and the samplers'
# pass maps traced, e.g. make training-trace PARAMS=build/signoff/brolane/spec/model/ss/corner_parameters.json
PARAMS ?= model/corners/ss.json

training-trace: setup
	$(PYTHON) docgen/plot_training.py $(PARAMS) doc/training_trace.png

# Results table of the datasheet from a finished signoff run, e.g.
# make datasheet BUILD=build/signoff/brolane RUN="clean CI run of commit d516b64 on 2026-12-20"
datasheet:
	@test -n "$(BUILD)" || { echo "datasheet: set BUILD to the run's build/signoff/brolane folder"; exit 1; }
	@test -n "$(RUN)" || { echo "datasheet: set RUN to the run's name"; exit 1; }
	$(PYTHON) docgen/datasheet_tables.py --build "$(BUILD)" --run "$(RUN)" --out doc/results.md

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^[[:space:]]*$$/d; s/^/  /'

check: setup test
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@$(MAKE) --no-print-directory pending
