# ninebandclock: `make` runs the typical transistor loop, `make test` the tests and sign-off.

# a bench that fails must fail the target, also when its output goes through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIG))

.PHONY: all venv loop behavioural vco jitter test pytest signoff plots clean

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

test: pytest signoff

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
