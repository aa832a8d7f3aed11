SHELL := bash
.SHELLFLAGS := -o pipefail -c
PYTHON := .venv/bin/python
CONFIG := signoff/mercer_quad.toml
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all setup tables registers bringup logic flow layout layout-plots plots datasheet loop-codes typical test pytest signoff lock quad-mismatch crossings band-hold cold-step clean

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

# The bring-up code as the logic bench builds it, with gcc and the flags of mercer/logic/firmware.py.
bringup: setup
	$(PYTHON) -m mercer.logic.firmware build/sw

logic: setup bringup
	$(PYTHON) -m mercer.bench.logic

# pll_ctrl through the stock OpenROAD flow on one thread, into build/flow
flow: setup
	$(PYTHON) -m mercer.bench.flow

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

# DATASHEET
# From the spec folder of a whole sign-off run; a missing or garbled input fails and writes nothing.
RUN := build/signoff/mercer_quad/spec

plots: setup
	$(PYTHON) -m mercer.plots $(RUN)

datasheet: setup
	$(PYTHON) -m mercer.datasheet $(RUN)

# The loop-code table of doc/logic.rst and the loop-code cases. The codes bench runs at each corner through
# signoff sim, one corner at a time, and the table takes the parameters and loop points of the model bench's
# folders (tt, ss_hot, ff_cold in that order) and the charge gains of the codes runs. Recorded in runs/.
MODEL_RUNS := $(RUN)/model/tt $(RUN)/model/ss_hot $(RUN)/model/ff_cold
LOOP_CODE_CORNERS := tt ss_hot ff_cold
LOOP_CODE_NAME := the model bench runs in $(RUN) and the codes bench runs of make loop-codes
CODES_JOBS := 2

loop-codes: setup
	@mkdir -p runs build/sweeps
	@{ $(PYTHON) -m mercer.sweeps provenance "make loop-codes MODEL_RUNS='$(MODEL_RUNS)' CODES_JOBS=$(CODES_JOBS)"; \
	for folder in $(MODEL_RUNS); do [ -s $$folder/character/parameters.json ] && [ -s $$folder/command.log ] || \
		{ echo "== no model bench run in $$folder"; exit 1; }; done; \
	$(PYTHON) -m mercer.sweeps netlist codes; \
	failed=0; \
	for corner in $(LOOP_CODE_CORNERS); do \
		echo "== codes at $$corner, through signoff sim"; \
		start=$$SECONDS; \
		MERCER_JOBS=$(CODES_JOBS) signoff sim $(CONFIG) codes --corner $$corner --samples 0 -j 1 \
			--out build/sweeps/codes/$$corner; status=$$?; \
		echo "== codes at $$corner: signoff sim exit $$status, $$((SECONDS - start)) s wall"; \
		[ $$status -eq 0 ] || failed=1; \
	done; \
	[ $$failed -eq 0 ] || { echo "== a codes run failed, so no table is built"; exit 1; }; \
	$(PYTHON) -m mercer.logic.loop_codes $(MODEL_RUNS) \
		--codes $(foreach corner,$(LOOP_CODE_CORNERS),build/sweeps/codes/$(corner)/spec/codes/$(corner)) \
		--name "$(LOOP_CODE_NAME)" --write-cases "made by make loop-codes"; } 2>&1 | tee runs/loop-codes.txt

# MAIN JOB AT TYPICAL
# Every corner bench runs to its end at tt, four side by side on two cores each, the longest first.
# The job fails after the last bench if any bench failed or missed a row that it holds.
TYPICAL := loop model vco quad pfdcp divider pfdlock lockwin vwin bias tailstart divquad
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
# Each record starts with its command and commit, and keeps every failure and missed row as a result.
# SWEEP_JOBS cores: a bench's own pool for the crossings and the band hold, the samples side by side for the mismatch run.
SWEEP_JOBS := 1

# Slow and cold, and fast and hot at low supply, for each block's shortest bench, through signoff sim.
CROSSINGS := "ss_hot --at temp=-20" "ff_cold --at vdd=1.71 --at temp=100"
CROSSING_BENCHES := bias vwin lockwin divider pfdcp quad tailstart
# signoff sim can't set passives apart from the process, so ff with high res and cap and ss with low
# ones run outside signoff, through mercer/sim.py, with the drawn cells' extraction.
PASSIVE_CROSSINGS := ff_cold:res=high,cap=high ss_hot:res=low,cap=low

crossings: layout
	@mkdir -p runs build/sweeps
	@{ $(PYTHON) -m mercer.sweeps provenance "make crossings CROSSING_BENCHES='$(CROSSING_BENCHES)' SWEEP_JOBS=$(SWEEP_JOBS)"; \
	summary=""; failed=0; index=0; \
	for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do \
		index=$$((index + 1)); \
		echo "== $$bench at $$crossing, through signoff sim"; \
		$(PYTHON) -m mercer.sweeps netlist $$bench; \
		MERCER_JOBS=$(SWEEP_JOBS) signoff sim $(CONFIG) $$bench --corner $$crossing --samples 0 -j 1 \
			--out build/sweeps/crossings/$$bench-$$index; status=$$?; \
		echo "== $$bench at $$crossing: signoff sim exit $$status"; \
		summary="$$summary$$bench at $$crossing: signoff sim exit $$status"$$'\n'; \
		[ $$status -eq 0 ] || failed=1; \
	done; done; \
	echo "== signoff sim crossings, summary (exit 0: ran and met every row it holds; else failed or missed a row, see above)"; \
	printf '%s' "$$summary"; \
	$(PYTHON) -m mercer.sweeps passives --benches "$(CROSSING_BENCHES)" --jobs $(SWEEP_JOBS) $(PASSIVE_CROSSINGS) || failed=1; \
	exit $$failed; } 2>&1 | tee runs/crossings.txt

# 100 fixed-seed samples of the quad bench at tt, and the sigma of each phase and duty cycle.
QUAD_SAMPLES := 100

quad-mismatch: layout
	@mkdir -p runs build/sweeps
	@{ $(PYTHON) -m mercer.sweeps provenance "make quad-mismatch QUAD_SAMPLES=$(QUAD_SAMPLES) SWEEP_JOBS=$(SWEEP_JOBS)"; \
	$(PYTHON) -m mercer.sweeps netlist quad; \
	MERCER_JOBS=1 signoff sim $(CONFIG) quad --corner tt --samples $(QUAD_SAMPLES) -j $(SWEEP_JOBS) \
		--out build/sweeps/quad-mismatch; status=$$?; \
	echo "== signoff sim exit $$status"; \
	$(PYTHON) -m mercer.sweeps quad-mismatch build/sweeps/quad-mismatch --samples $(QUAD_SAMPLES) || status=1; \
	exit $$status; } 2>&1 | tee runs/quad-mismatch.txt

# Each corner's band kept across temperature and supply, outside signoff through mercer/sim.py.
HOLD_CORNERS := tt,ss_hot,ff_cold
HOLD_TEMPERATURES := -20,40,100
HOLD_SUPPLIES := 1.71,1.8,1.89

band-hold: layout
	@mkdir -p runs build/sweeps
	@{ $(PYTHON) -m mercer.sweeps provenance "make band-hold HOLD_CORNERS=$(HOLD_CORNERS) HOLD_TEMPERATURES=$(HOLD_TEMPERATURES) HOLD_SUPPLIES=$(HOLD_SUPPLIES) SWEEP_JOBS=$(SWEEP_JOBS)"; \
	$(PYTHON) -m mercer.bench.band_hold --corners $(HOLD_CORNERS) --temperatures=$(HOLD_TEMPERATURES) \
		--supplies $(HOLD_SUPPLIES) --jobs $(SWEEP_JOBS); } 2>&1 | tee runs/band-hold.txt

# The whole transistor loop at slow and cold (ss_hot's process, passives and supply at -20 C) on the band chosen for
# 102.5 MHz, started in lock: a 150 ps reference step over 40 cycles, and the model from the same start.
STEP_JOBS := 2

cold-step: layout
	@mkdir -p runs build/sweeps
	@{ $(PYTHON) -m mercer.sweeps provenance "make cold-step STEP_JOBS=$(STEP_JOBS)"; \
	$(PYTHON) -m mercer.sweeps netlist loopstep; \
	start=$$SECONDS; \
	MERCER_JOBS=$(STEP_JOBS) signoff sim $(CONFIG) loopstep --corner ss_hot --at temp=-20 --samples 0 -j 1 \
		--out build/sweeps/cold-step; status=$$?; \
	echo "== loopstep at ss_hot with temp=-20: signoff sim exit $$status, $$((SECONDS - start)) s wall"; \
	echo "== the bench's own log"; cat build/sweeps/cold-step/spec/loopstep/*/command.log || status=1; \
	exit $$status; } 2>&1 | tee runs/cold-step.txt

clean:
	rm -rf build
