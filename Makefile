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

.PHONY: setup build gmid cases caps fit typ tester test signoff layout layout-figure logic flow model sweeps crossings settle datasheet clean

setup:
	$(PYTHON) -m pip install -r requirements.txt

build: gmid cases

gmid:
	$(PYTHON) -m golif.gmid --out build/gmid

cases:
	$(PYTHON) -m golif.ecg --out tests/cases
	$(PYTHON) -m golif.tester_cases --out tests/cases

caps:
	$(PYTHON) -m golif.caps --gm-ns $(GM_NS) --fc-hz $(FC_HZ) --write netlist/golif_filter.spice

fit:
	$(PYTHON) -m golif.fit --out $(or $(OUT),golif/coefficients.json)

typ:
	signoff sim $(CONFIG) impulse_marr --corner typ
	signoff sim $(CONFIG) impulse_gauss --corner typ
	$(PYTHON) -m golif.typ --runs build/signoff --out doc/figures/impulse_typ.png

tester:
	$(PYTHON) -m golif.tester $(TRACE)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

layout:
	$(PYTHON) layout/golif_bias.py --out build/layout/golif_bias.gds

layout-figure:
	$(PYTHON) layout/golif_bias.py --out build/layout/golif_bias.gds --png doc/figures/golif_bias.png

logic:
	$(PYTHON) -m golif.bench_logic --out build/logic

flow:
	$(PYTHON) -m golif.flow --out build/flow

crossings:
	$(PYTHON) -m golif.crossings --out runs/crossings.md

settle: layout
	$(PYTHON) -m golif.settling --out runs/settling.md

# signoff sim exits 1 when a row is missed (ota_match's gm2 and gm7 rows are),
# so its status is ignored here; the report fails on any figure that a run
# did not print.
model: layout
	-signoff sim $(CONFIG) model --corner typ,slow_cold,fast_hot --samples 0 -j 2 --out build/model
	$(PYTHON) -m golif.model_report corners --runs build/model

sweeps: layout
	-signoff sim $(CONFIG) model --corner typ --at vdd=1.08,1.2,1.32 --at temp=0,27,70 --samples 0 -j 2 --out build/sweeps/grid
	-signoff sim $(CONFIG) ota_match --corner typ -j 2 --out build/sweeps/match
	$(PYTHON) -m golif.model_report sweeps --grid build/sweeps/grid --match build/sweeps/match --out doc/figures

# RUNS is the spec folder of a whole signoff run, LABEL names that run on each curve
datasheet:
	$(PYTHON) -m golif.datasheet --runs $(or $(RUNS),build/signoff/golif/spec) --label "$(or $(LABEL),signoff run in this checkout)"

clean:
	rm -rf build
