# txclk

CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VENV := .venv
PYTHON := $(VENV)/bin/python3
export MPLBACKEND := Agg

# Put the project's environment first, so that signoff's benches run its python3 too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test pytest signoff pending loop cycles noise bench logic flow pump-offset corners-loop corners-cycles plots clean

# Build the Python environment from requirements.txt
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Tests and signoff, as CI runs them
test: pytest signoff pending

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -v tests

signoff: $(VENV)/.installed
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Whole transistor loop at one corner, and its plot
loop: $(VENV)/.installed
	signoff sim signoff/txclk.toml loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py build/signoff/txclk.sim.loop doc/lock_$(CORNER).png "txclk lock at $(CORNER), whole transistor loop (schematic), loop bench"

# Ten reference cycles on transistors at one corner
cycles: $(VENV)/.installed
	signoff sim signoff/txclk.toml cycles --corner $(CORNER)

# Calibration logic: cocotb cases around the analog model, and the reset test
logic: $(VENV)/.installed
	signoff sim signoff/txclk.toml logic

# Calibration logic through the stock OpenROAD flow, slack at both Liberty corners
flow: $(VENV)/.installed
	signoff sim signoff/txclk.toml flow

# Model bench at one corner, and its phase noise by source
noise: $(VENV)/.installed
	signoff sim signoff/txclk.toml model --corner $(CORNER)
	$(PYTHON) benches/plot_noise.py build/signoff/txclk.sim.model doc/phase_noise_$(CORNER).png "txclk phase noise by source at $(CORNER), model bench (schematic)"

# Any declared bench at one corner: make bench BENCH=vco CORNER=ss_hot
bench: $(VENV)/.installed
	signoff sim signoff/txclk.toml $(BENCH) --corner $(CORNER)

# Recorded long runs: the whole loop at every corner
corners-loop: $(VENV)/.installed
	@for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/txclk.toml loop --corner $$corner | tee runs/loop_$$corner.log; \
	done

# Recorded pump sweep at one corner: the feedback delay of zero net charge
pump-offset: $(VENV)/.installed
	PUMP_OFFSETS_PS="-10 10" signoff sim signoff/txclk.toml pump --corner $(CORNER) --samples 0

clean:
	rm -rf build .pytest_cache $(VENV)
