# aster-rail: build and sign off one design.
#   make               generate, DRC, LVS, extraction, benches and the gate
#                      for the default design (DESIGN=slice4)
#   make test          Rust and Python tests (builds what they need)
#   make golden        rewrite the generator's goldens (structural and flattened)
# Steps: generate drc lvs pex sim em check (em: the current-density check). Outputs go to build/$(DESIGN)/.

DESIGN   ?= slice4
PARAMS   := params/$(DESIGN).toml
BUILD    := build/$(DESIGN)
PYTHON3  ?= python3
PY312    ?= /root/.pyenv/versions/3.12.1/bin/python
VENV     := .venv
PY       := $(VENV)/bin/python
KPEX_VENV := .venv-kpex
GEN      := target/release/aster-gen
export PDK_ROOT ?= /opt/pdk

.PHONY: all generate drc lvs pex sim em check test test-rust test-python golden venv clean
.DELETE_ON_ERROR:

all: check

venv: $(VENV)/.stamp $(KPEX_VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

$(KPEX_VENV)/.stamp: requirements-kpex.txt
	$(PY312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install -q uv
	$(KPEX_VENV)/bin/uv pip install -q --python $(KPEX_VENV)/bin/python -r requirements-kpex.txt
	touch $@

$(GEN): Cargo.toml Cargo.lock $(shell find gen -name '*.rs' -o -name Cargo.toml 2>/dev/null)
	cargo build --release --locked -p aster-gen

generate: $(GEN)
	$(GEN) --params $(PARAMS) --out $(BUILD)

drc: generate venv
	$(PY) -m aster drc --design $(DESIGN)

lvs: generate venv
	$(PY) -m aster lvs --design $(DESIGN)

pex: generate venv
	$(PY) -m aster pex --design $(DESIGN)

sim: generate venv
	$(PY) -m aster sim --design $(DESIGN)

# Current density of the supply and output straps and via arrays, with the
# currents of build/$(DESIGN)/sim/results.json (run sim first).
em: generate venv
	$(PY) -m aster em --design $(DESIGN)

# The whole sign-off. Each step runs even when one before it failed, so
# that the gate can print every verdict and the unmet list; the gate reads
# every step's report and exits non-zero when one is missing or failed.
check: generate venv
	rm -f $(BUILD)/*/report.json
	-$(PY) -m aster drc --design $(DESIGN)
	-$(PY) -m aster lvs --design $(DESIGN)
	-$(PY) -m aster pex --design $(DESIGN)
	-$(PY) -m aster sim --design $(DESIGN)
	-$(PY) -m aster em --design $(DESIGN)
	$(PY) -m aster check --design $(DESIGN)

# The tests: the generator's own, the whole sign-off of the default design
# (its gate must pass), then the Python tests and planted faults.
test: test-rust check test-python

test-rust:
	cargo test --release --locked -p aster-gen

test-python: venv generate
	$(PY) -m pytest -q tests

golden:
	ASTER_BLESS=1 cargo test --release --locked -p aster-gen --test golden

clean:
	rm -rf build
