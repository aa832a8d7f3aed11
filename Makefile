SHELL := bash
.SHELLFLAGS := -o pipefail -c
PYTHON := .venv/bin/python
CONFIG := signoff/mercer_quad.toml
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all setup tables registers logic layout layout-plots typical test pytest signoff lock quad-mismatch crossings clean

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

# LAYOUT
# The drawn cells, whose extraction every corner bench simulates.
DRAWN := cml_div2 cml2cmos

# The benches simulate the extraction with each transistor's fingers merged, which signoff checks
# against the schematic and Magic's capacitance.
layout: setup $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/merged/%.spice)

build/gds/%.gds: layout/%.py layout/devices.py
	@mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds
	signoff extract layout/extract.toml $*

build/merged/%.spice: build/extracted/%.spice mercer/netlist.py
	$(PYTHON) -m mercer.netlist $< $@

# Pictures of the drawn cells for the datasheet, rendered by KLayout in batch with the kit's layer colours.
LAYER_COLOURS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-plots: layout
	@for cell in $(DRAWN); do \
		klayout -b -r layout/render.py -rd source=build/gds/$$cell.gds -rd target=doc/plots/layout_$$cell.png \
			-rd layers=$(LAYER_COLOURS) || exit 1; \
	done

# MAIN JOB AT TYPICAL
# Every corner bench runs to its end at tt, four side by side on two cores each, the longest first.
# The job fails after the last bench if any bench failed or missed a row that it holds.
TYPICAL := loop model vco quad pfdcp divider pfdlock lockwin vwin bias divquad
TYPICAL_JOBS := 4

# Each bench runs from the configuration that holds it.
BENCH_CONFIG := $(CONFIG)
build/typical/divquad.status: BENCH_CONFIG := signoff/quadrature_divider.toml

typical: tables layout
	@rm -rf build/typical && mkdir -p build/typical
	@$(MAKE) --no-print-directory -j$(TYPICAL_JOBS) --output-sync=target $(TYPICAL:%=build/typical/%.status)
	@failed=$$(for bench in $(TYPICAL); do grep -qx 0 build/typical/$$bench.status || echo $$bench; done); \
	if [ -n "$$failed" ]; then echo "== typical: failed or missed a row at tt:" $$failed; exit 1; fi; \
	echo "== typical: every bench ran and met its rows at tt"

build/typical/%.status:
	@echo "== $* at tt"
	@MERCER_JOBS=2 signoff sim $(BENCH_CONFIG) $* --corner tt --samples 0 --out build/typical/$* > build/typical/$*.log 2>&1; \
	echo $$? > $@; cat build/typical/$*.log

# TESTS AND SIGN-OFF
pytest: setup
	$(PYTHON) -m pytest -q tests

# The drawn cells' configuration runs first, because it is short. Both always run, and either failing fails.
CONFIGS := signoff/quadrature_divider.toml $(CONFIG)

signoff: tables layout
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

lock:
	signoff lock

# LONG SWEEPS, RECORDED IN runs/
# Slow and cold, and fast and hot at low supply, for each block's shortest bench.
CROSSINGS := "ss_hot --at temp=-20" "ff_cold --at vdd=1.71 --at temp=100"
CROSSING_BENCHES := bias vwin lockwin divider pfdcp quad

crossings: tables layout
	mkdir -p runs
	@for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do \
		echo "== $$bench at $$crossing"; \
		signoff sim $(CONFIG) $$bench --corner $$crossing --samples 0 --out build/sweeps/crossings-$$bench; \
	done; done 2>&1 | tee runs/crossings.txt

quad-mismatch: tables layout
	mkdir -p runs
	signoff sim $(CONFIG) quad --corner tt --samples 100 --out build/sweeps/quad-mismatch 2>&1 | tee runs/quad-mismatch.txt

clean:
	rm -rf build
