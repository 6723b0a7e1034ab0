# ninebandclock: `make` runs the typical transistor loop, `make test` the tests and sign-off.

# a bench that fails must fail the target, also when its output goes through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIG))
CROSSINGS := ss_cold ff_hot_low ff_passives_high ss_passives_low
# empty runs the default benches of benches/crossings.py
CROSSING_BENCHES ?=

.PHONY: all venv loop behavioural vco jitter jitter_corners flow pump_spur dcc_sweep crossings $(addprefix crossing-,$(CROSSINGS)) test pytest signoff \
        plots clean

all: loop

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole transistor loop at the typical corner, its lock-transient plot and table; every ngspice run reports
# its progress on stderr
loop: venv
	mkdir -p build
	$(PYTHON) benches/loop_tt.py | tee build/loop_tt.txt
	$(PYTHON) benches/plots.py lock build/runs/loop_tt doc/plots/lock_transient.png
	$(PYTHON) benches/plots.py table build/loop_tt.txt build/results.md
	cat build/results.md

# the sizing run with ideal blocks, before the transistor loop
behavioural: venv
	$(PYTHON) benches/loop_behavioural.py

# tuning curves at one corner (NBC_CORNER, default tt) and their plot
vco: venv
	mkdir -p build
	$(PYTHON) benches/vco.py | tee build/vco.txt
	$(PYTHON) benches/plots.py tuning build/runs/vco doc/plots/tuning_curves.png $${NBC_CORNER:-tt}

# jitter estimate at tt and its phase-noise plot
jitter: venv
	mkdir -p build
	NBC_CORNER=tt $(PYTHON) benches/jitter.py | tee build/jitter.txt
	$(PYTHON) benches/plots.py phase_noise build/runs/jitter doc/plots/phase_noise.png

# jitter estimate at ss and ff, outside CI: figures in build/jitter_CORNER.txt, spectra beside them
jitter_corners: venv
	mkdir -p build
	for corner in ss ff; do \
		NBC_CORNER=$$corner $(PYTHON) benches/jitter.py | tee build/jitter_$$corner.txt || exit 1; \
		cp build/runs/jitter/phase_noise.csv build/jitter_$$corner.csv; \
	done

# the control logic through the stock OpenROAD flow (flow/), its figures, and the picture of the routed logic
flow: venv
	mkdir -p build
	$(PYTHON) benches/flow.py | tee build/flow.txt
	$(PYTHON) benches/plots.py layout build/runs/flow doc/plots/logic_layout.png

# shortest block benches at the four crossings, outside CI, then doc/crossings.rst; make -j4 runs the
# crossings side by side. A failed bench is recorded, so the table is still written, and the table step then
# fails the target.
crossings: venv
	-$(MAKE) -k $(addprefix crossing-,$(CROSSINGS))
	$(PYTHON) benches/crossings.py --table

$(addprefix crossing-,$(CROSSINGS)): crossing-%: venv
	$(PYTHON) benches/crossings.py $* $(CROSSING_BENCHES)

# every duty code on the nominal instance and 30 seeds at one corner (NBC_CORNER, default tt), outside CI:
# benches/recorded/dcc_sweep_CORNER.txt, the nominal curve for the logic bench, dcc_curve_CORNER.json, and
# doc/plots/duty_code.png.
# The two frequencies run side by side unless DCC_SWEEP_JOBS=1.
DCC_SWEEP_GHZ ?= 5.0 7.5
dcc_sweep: venv
	$(PYTHON) benches/dcc_sweep.py $(DCC_SWEEP_GHZ)
	$(PYTHON) benches/plots.py duty benches/recorded/dcc_sweep_$${NBC_CORNER:-tt}.txt doc/plots/duty_code.png

# spur of the whole loop at 6.0 GHz with the detector and pump of the largest static offset of 30 seeds (tt)
pump_spur: venv
	mkdir -p build
	NBC_CORNER=tt $(PYTHON) benches/pump_spur.py | tee build/pump_spur.txt

# pytest runs beside sign-off, so that its few CPU-minutes don't add to CI's time, and its log follows
test: venv
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	  $(MAKE) --no-print-directory signoff; signed=$$?; \
	  wait $$tests; passed=$$?; \
	  echo "pytest (build/pytest.log):"; cat build/pytest.log; \
	  test $$signed -eq 0 && test $$passed -eq 0

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
