SHELL := bash
.SHELLFLAGS := -o pipefail -c
PYTHON := .venv/bin/python
CONFIG := signoff/mercer_quad.toml
BENCHES := vco pfdcp quad loop
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all setup tables registers logic typical test pytest signoff lock quad-mismatch crossings clean

all: typical

.venv/stamp: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: .venv/stamp

# SIZING TABLES
tables: setup
	$(PYTHON) -m tables.gmid
	$(PYTHON) -m tables.delay

# LOGIC
registers: setup
	$(PYTHON) scripts/registers.py
	$(PYTHON) -m mercer.logic.case_files

logic: setup
	$(PYTHON) -m mercer.bench.logic

# MAIN JOB AT TYPICAL
typical: tables
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --out build/typical/$$bench || exit 1; \
	done

# TESTS AND SIGN-OFF
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: tables
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff

lock:
	signoff lock

# LONG SWEEPS, RECORDED IN runs/
# Slow and cold, and fast and hot at low supply, for each block's shortest bench.
CROSSINGS := "ss_hot --at temp=-20" "ff_cold --at vdd=1.71 --at temp=100"
CROSSING_BENCHES := bias vwin lockwin divider pfdcp quad

crossings: tables
	mkdir -p runs
	@for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do \
		echo "== $$bench at $$crossing"; \
		signoff sim $(CONFIG) $$bench --corner $$crossing --samples 0 --out build/sweeps/crossings-$$bench; \
	done; done 2>&1 | tee runs/crossings.txt

quad-mismatch: tables
	mkdir -p runs
	signoff sim $(CONFIG) quad --corner tt --samples 100 --out build/sweeps/quad-mismatch 2>&1 | tee runs/quad-mismatch.txt

clean:
	rm -rf build
