PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup loop plots test signoff check clean

# SET-UP
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-input -r requirements.txt
	touch $@

# MAIN JOB
# The typical closed loop on transistors, then its lock-transient plot.
loop: setup
	signoff sim signoff/pll.toml loop --corner tt
	$(PY) scripts/plot_lock.py build/signoff doc/lock_transient.png

# TESTS
test: setup
	$(PY) -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build spec

plots: setup
	$(PY) scripts/plot_tuning.py build/signoff doc/tuning_curves.png
