# brolane build and checks
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup channel test lane bench check pending zq-smoke

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

channel: setup
	$(PYTHON) channel/gen.py

test: setup
	$(PYTHON) -m pytest -q tests

# One bench at one corner while designing, e.g. make bench BENCH=frontend CORNER=ss
bench: setup
	signoff sim signoff/brolane.toml $(BENCH) --corner $(CORNER)

lane: setup
	signoff sim signoff/brolane.toml lane --corner $(CORNER)
	$(PYTHON) benches/plot_eye.py build/signoff/brolane.sim.lane/spec/lane/$(CORNER) doc/eye_$(CORNER).png

zq-smoke:
	mkdir -p build
	iverilog -g2012 -o build/zq_cal_smoke tb/zq_cal_smoke.sv rtl/brolane_zq_cal.sv
	vvp -n build/zq_cal_smoke

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^[[:space:]]*$$/d; s/^/  /'

check: setup test
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@$(MAKE) --no-print-directory pending
