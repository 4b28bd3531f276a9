# txclk

CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VENV := .venv
PYTHON := $(VENV)/bin/python3
export MPLBACKEND := Agg

# Put the project's environment first, so that signoff's benches run its python3 too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# The kit's PCells need KLayout's own Python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: test pytest signoff pending layout extraction layout-plot loop cycles noise bench logic tables flow pump-offset pump-codes corners-loop corners-cycles regulator crossings plots clean

# Build the Python environment from requirements.txt
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Every bench that holds the ILFD simulates its drawn layout's extraction
ILFD_VIEWS := layout extraction

# Tests and signoff, as CI runs them
test: pytest signoff pending

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -v tests

# Run the drawn blocks' configurations on one core beside txclk's, and print their logs once txclk's run ends.
# Their cores come out of txclk's, so that no more runs go at once than there are cores.
DRAWN_CONFIGS := $(filter signoff/ilfd.toml,$(SIGNOFF_CONFIGS))
MAIN_CONFIGS := $(filter-out $(DRAWN_CONFIGS),$(SIGNOFF_CONFIGS))
CORES := $(shell nproc)
DRAWN_CORES := 1
MAIN_CORES := $(shell echo $$(( $(CORES) > 1 ? $(CORES) - $(DRAWN_CORES) : 1 )))

signoff: $(VENV)/.installed $(ILFD_VIEWS)
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(DRAWN_CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "signoff run $$config -j $(DRAWN_CORES), in the background, logged in $$log"; \
	  signoff run $$config -j $(DRAWN_CORES) > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for config in $(MAIN_CONFIGS); do \
	  echo "signoff run $$config -j $(MAIN_CORES)"; \
	  signoff run $$config -j $(MAIN_CORES) || status=1; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(DRAWN_CONFIGS); do \
	  echo "signoff run $$config:"; cat build/signoff-$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Drawn ILFD, its device cells and its LVS netlist
layout: build/layout/ilfd.gds

build/layout/devices.gds: layout/devices.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: set PYTHON_EXE or KLAYOUT_PYTHON to a Python with the klayout module"; exit 1; }
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/devices.py $@

build/layout/ilfd.gds: layout/ilfd.py build/layout/devices.gds blocks/ilfd.sp $(VENV)/.installed
	$(PYTHON) layout/ilfd.py build/layout

# Magic's extraction of the drawn ILFD with each MOS's fingers merged and the isolated wells' junctions added,
# which every bench that holds the ILFD simulates, in both configurations
extraction: build/layout/ilfd_extracted.spice

build/layout/ilfd_extracted.spice: build/layout/ilfd.gds layout/merge.py signoff/ilfd.toml
	signoff extract signoff/ilfd.toml ilfd -D extraction=
	$(PYTHON) layout/merge.py build/extracted/ilfd.spice $@ build/layout/ilfd_wells.csv

# Plot of the drawn ILFD, named by the script's commit
layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/ilfd.gds doc/ilfd_layout.png \
	  "ILFD as drawn by layout/ilfd.py at commit $$(git log -1 --format=%h -- layout/ilfd.py) (drawn layout, not extracted)"

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Whole transistor loop at one corner, and its plot
loop: $(VENV)/.installed $(ILFD_VIEWS)
	signoff sim signoff/txclk.toml loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py build/signoff/txclk.sim.loop doc/lock_$(CORNER).png "txclk lock at $(CORNER), whole transistor loop (schematic), loop bench"

# Ten reference cycles on transistors at one corner
cycles: $(VENV)/.installed $(ILFD_VIEWS)
	signoff sim signoff/txclk.toml cycles --corner $(CORNER)

# Calibration logic: cocotb cases around the analog model, and the reset test
logic: $(VENV)/.installed
	signoff sim signoff/txclk.toml logic

# Logic bench's tables: the locktime bench at every corner, a core each, then its tables into tb/tables. The
# bench's own verdict is left aside because lock_time is not met yet; a corner that wrote no tables fails the copy.
tables: $(VENV)/.installed $(ILFD_VIEWS)
	-signoff sim signoff/txclk.toml locktime --corner tt,ss_hot,ff_cold -j 3 --out build/tables
	$(PYTHON) tb/tables.py build/tables

# Calibration logic through the stock OpenROAD flow, slack at both Liberty corners (the flow bench of make test)
flow: $(VENV)/.installed
	$(PYTHON) flow/run.py

# Jitter bench at one corner, and its phase noise by source
noise: $(VENV)/.installed $(ILFD_VIEWS)
	signoff sim signoff/txclk.toml jitter --corner $(CORNER)
	$(PYTHON) benches/plot_noise.py build/signoff/txclk.sim.jitter doc/phase_noise_$(CORNER).png "txclk phase noise by source at $(CORNER), jitter bench (schematic)"

# Any declared bench at one corner: make bench BENCH=vco CORNER=ss_hot
bench: $(VENV)/.installed $(ILFD_VIEWS)
	signoff sim signoff/txclk.toml $(BENCH) --corner $(CORNER)

# Recorded long runs: the whole loop at every corner
corners-loop: $(VENV)/.installed $(ILFD_VIEWS)
	@mkdir -p build/corners
	@for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/txclk.toml loop --corner $$corner --out build/corners/loop_$$corner | tee build/corners/loop_$$corner.log; \
	done

# Recorded pump sweep at one corner: the feedback delay of zero net charge
pump-offset: $(VENV)/.installed $(ILFD_VIEWS)
	PUMP_OFFSETS_PS="-10 10" signoff sim signoff/txclk.toml pump --corner $(CORNER) --samples 0

# Recorded pump sweep at one corner: net charge and ripple at codes 0, 3 and 7 beside the calibrated one
pump-codes: $(VENV)/.installed $(ILFD_VIEWS)
	PUMP_CODES=1 signoff sim signoff/txclk.toml pump --corner $(CORNER) --samples 0

# Regulator characterisation at every corner, one corner at a time, and its rejection plot. No row uses the
# bench, so signoff run leaves it out.
regulator: $(VENV)/.installed $(ILFD_VIEWS)
	@for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/txclk.toml regulator --corner $$corner --out build/regulator/$$corner || exit 1; \
	done
	$(PYTHON) benches/plot_regulator.py build/regulator doc/regulator_rejection.png

# Corner crossings, outside CI: each block's shortest bench, then the cycles bench, one run at a time.
# Their configuration sits in signoff/crossings/, out of SIGNOFF_CONFIGS. Every run goes on after a failure,
# and the target fails at the end if any run did.
CROSSINGS_CONFIG := signoff/crossings/txclk-crossings.toml
CROSSINGS ?= ss_cold ff_hot_low slow_transistors_fast_passives fast_transistors_slow_passives
CROSSING_BENCHES ?= ldo bias div2 ilfd pump vco pfd cycles

crossings: $(VENV)/.installed $(ILFD_VIEWS)
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    log=build/crossings/$$bench-$$corner.log; \
	    echo "signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner, logged in $$log"; \
	    /usr/bin/time -f "cpu_s = %U user + %S system" -a -o $$log.time \
	      signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
	      --out build/crossings/$$bench/$$corner > $$log 2>&1 || status=1; \
	    cat $$log.time >> $$log; rm -f $$log.time; \
	    grep -E "^row |^$$bench |cpu_s" $$log; \
	  done; \
	done; \
	exit $$status

clean:
	rm -rf build .pytest_cache $(VENV)
