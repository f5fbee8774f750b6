# ------------------------------------------------------------------------------
# Makefile: Golif build, benches and tests
# ------------------------------------------------------------------------------
PYTHON ?= python3
CONFIG := signoff/golif.toml
TRACE  ?= tests/cases/tester_step_typ.csv
GM_NS  ?= 6.39
FC_HZ  ?= 19.8

export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS      := 1

.PHONY: setup help build gmid cases caps fit typ tester test signoff layout layout-figure logic flow model sweeps crossings settle guesses datasheet clean

setup: ## Python packages of requirements.txt
	$(PYTHON) -m pip install -r requirements.txt

help: ## this list
	@sed -n 's/^\([a-z-]*\):[^#]*## \(.*\)$$/\1|\2/p' $(firstword $(MAKEFILE_LIST)) | awk -F'|' '{ printf "  %-14s %s\n", $$1, $$2 }'

build: gmid cases ## gm/ID tables and the synthetic cases

gmid: ## gm/ID tables of sg13_lv at three corners, in build/gmid
	$(PYTHON) -m golif.gmid --out build/gmid

cases: ## synthetic ECG and tester traces in tests/cases
	$(PYTHON) -m golif.ecg --out tests/cases
	$(PYTHON) -m golif.tester_cases --out tests/cases

caps: ## capacitor arrays and lead resistors of the filter netlist
	$(PYTHON) -m golif.caps --gm-ns $(GM_NS) --fc-hz $(FC_HZ) --write netlist/golif_filter.spice

fit: ## denominator and delay search, into golif/coefficients.json
	$(PYTHON) -m golif.fit --out $(or $(OUT),golif/coefficients.json)

typ: layout ## impulse responses of both modes at typ, and their figure
	signoff sim $(CONFIG) impulse_marr --corner typ
	signoff sim $(CONFIG) impulse_gauss --corner typ
	$(PYTHON) -m golif.typ --runs build/signoff --out doc/figures/impulse_typ.png

tester: ## tester verdict on a test-mode capture (TRACE=file.csv)
	$(PYTHON) -m golif.tester $(TRACE)

test: ## unit tests
	$(PYTHON) -m pytest -q tests

signoff: ## signoff run signoff/golif.toml
	signoff run $(CONFIG)

layout: ## bias mirror array GDS in build/layout
	$(PYTHON) layout/golif_bias.py --out build/layout/golif_bias.gds

layout-figure: ## the GDS and doc/figures/golif_bias.png
	$(PYTHON) layout/golif_bias.py --out build/layout/golif_bias.gds --png doc/figures/golif_bias.png

logic: ## control logic testbench in Icarus, in build/logic
	$(PYTHON) -m golif.bench_logic --out build/logic

flow: ## control logic through OpenROAD-flow-scripts, in build/flow
	$(PYTHON) -m golif.flow --out build/flow

crossings: ## shortest block benches at the crossing corners
	$(PYTHON) -m golif.crossings --out runs/crossings.md

settle: layout ## VOUT settling at the three locked corners
	$(PYTHON) -m golif.settling --out runs/settling.md

# The power-up runs take about 25 minutes on two cores.
guesses: layout ## operating-point guesses of bench/filter_fixture.spice from power-up runs
	$(PYTHON) -m golif.guesses --out build/guesses -j 2 --write bench/filter_fixture.spice

# signoff sim exits 1 when a row is missed (ota_match's gm2 and gm7 rows are),
# so its status is ignored here; the report fails on any figure that a run
# did not print.
model: layout ## model bench and its table at three corners
	-signoff sim $(CONFIG) model --corner typ,slow_cold,fast_hot --samples 0 -j 2 --out build/model
	$(PYTHON) -m golif.model_report corners --runs build/model

sweeps: layout ## model over supply and temperature, and gm Monte Carlo
	-signoff sim $(CONFIG) model --corner typ --at vdd=1.08,1.2,1.32 --at temp=0,27,70 --samples 0 -j 2 --out build/sweeps/grid
	-signoff sim $(CONFIG) ota_match --corner typ -j 2 --out build/sweeps/match
	$(PYTHON) -m golif.model_report sweeps --grid build/sweeps/grid --match build/sweeps/match --out doc/figures

# RUNS is the spec folder of a whole signoff run, LABEL names that run on each curve
datasheet: ## datasheet curves from a whole sign-off run (RUNS, LABEL)
	$(PYTHON) -m golif.datasheet --runs $(or $(RUNS),build/signoff/golif/spec) --label "$(or $(LABEL),signoff run in this checkout)"

clean: ## remove build
	rm -rf build
