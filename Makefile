# nanostack-shifter: one target per step; `make help` lists them. `make` runs B's sign-off flow at
# typical, `make test` the tests. The kit is IHP SG13G2 under $PDK_ROOT, whatever PDK the shell names.
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)
BUILD := build
VENV := .venv
PY := $(VENV)/bin/python
PEX_VENV := .venv-pex
# klayout-pex needs Python 3.12: pyenv's newest 3.12, else a python3.12 on PATH
PY312 ?= $(or $(shell v=$$(pyenv versions --bare 2>/dev/null | grep -E '^3\.12(\.[0-9]+)?$$' | tail -1); \
             test -n "$$v" && echo "$$(pyenv prefix $$v)/bin/python3.12"),$(shell command -v python3.12))
# Per-user files of the tools stay in build/, so that HOME is left as it was (.ci/run fails on
# anything new there): pip's and uv's caches; matplotlib's font cache and config (MPLCONFIGDIR,
# else it writes HOME/.cache and HOME/.config); any other tool that follows the XDG folders; and
# rustup's settings, which the rustup proxy writes when pip runs `rustc --version` for its
# user-agent string (the project builds nothing with Rust, so that probe may fail: pip ignores it).
HOMEFILES := $(CURDIR)/$(BUILD)/cache
export UV_CACHE_DIR := $(HOMEFILES)/uv
export PIP_CACHE_DIR := $(HOMEFILES)/pip
export MPLCONFIGDIR := $(HOMEFILES)/matplotlib
export XDG_CACHE_HOME := $(HOMEFILES)/xdg-cache
export XDG_CONFIG_HOME := $(HOMEFILES)/xdg-config
export XDG_DATA_HOME := $(HOMEFILES)/xdg-data
export RUSTUP_HOME := $(HOMEFILES)/rustup

LDIR := $(BUILD)/layout
# gate inputs: pass a damaged copy through the same gate with GDS=, CDL=, PEX_CDL=, EXTRACTED=, REPORT=, RAW=
GDS ?= $(LDIR)/ls_b.gds
CDL ?= $(LDIR)/ls_b.cdl
PEX_CDL ?= $(LDIR)/ls_b_pex.cdl
EXTRACTED ?= $(BUILD)/pex/ls_b/ls_b_extracted.spice
REPORT ?= $(BUILD)/bench/schematic/typical/results.json
RAW ?= $(BUILD)/sim/bench/schematic/typical/prbs/out.raw
REPORT_EXT ?= $(BUILD)/bench/extracted/typical/results.json
RAW_EXT ?= $(BUILD)/sim/bench/extracted/typical/prbs/out.raw

.DEFAULT_GOAL := all
.PHONY: help venv pex-venv env netlists bench layout drc lvs pex post check unmet all test clean

help: ## list the targets
	@grep -hE '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-10s %s\n", $$1, $$2}'

$(VENV)/.done: requirements.txt
	@command -v python3 >/dev/null || { echo "error: tool not on PATH: python3 (it makes the project's venv $(VENV))" >&2; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/.done ## the project's Python venv from requirements.txt

$(PEX_VENV)/.done: requirements-pex.txt
	@test -x "$(PY312)" || { echo "error: no Python 3.12 found (pyenv or python3.12 on PATH): klayout-pex needs it" >&2; exit 1; }
	$(PY312) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install -q --upgrade pip
	$(PEX_VENV)/bin/pip install -q -r requirements-pex.txt
	touch $@

pex-venv: $(PEX_VENV)/.done ## klayout-pex in its own Python 3.12 venv

# a miss prints 'error:' lines naming each missing thing; nss.envcheck exits 1, so make exits 2
env: $(VENV)/.done ## check PDK_ROOT, the kit, every tool on PATH and Python 3.12 (names what is missing)
	PY312='$(PY312)' $(PY) -m nss.envcheck

netlists: env ## render B's netlist three ways (ngspice, kit-LVS CDL, kpex CDL) into build/netlists
	$(PY) -m nss.netlist $(BUILD)/netlists

bench: env ## B's schematic bench at typical: PRBS7 at 10 Gb/s and the static points, measured twice
	$(PY) -m nss.bench

layout: env ## B's layout (GDS, its PNG) and the CDLs for LVS and kpex into build/layout
	$(PY) -m nss.netlist $(LDIR)
	$(PY) -m layout.ls_b $(LDIR)
	$(PY) -m layout.render $(LDIR)/ls_b.gds $(LDIR)/ls_b.png --top ls_b

drc: env ## the kit's full DRC deck (density off) on GDS=; fails on any result
	$(PY) -m verification.drc $(GDS) --top ls_b --run-dir $(BUILD)/drc/$(notdir $(basename $(GDS)))

lvs: env ## the kit's LVS of GDS= against CDL=, plus the port-order and tub-tie checks
	$(PY) -m verification.lvs $(GDS) $(CDL) --top ls_b --run-dir $(BUILD)/lvs/$(notdir $(basename $(GDS)))-$(notdir $(basename $(CDL)))

pex: env $(PEX_VENV)/.done ## RC extraction of GDS= with klayout-pex (its own LVS must match)
	$(PY) -m verification.pex $(GDS) $(PEX_CDL) --top ls_b --run-dir $(BUILD)/pex/$(notdir $(basename $(GDS)))

post: env ## the same bench on the extracted netlist (after `make pex`)
	$(PY) -m nss.bench --dut $(EXTRACTED) --label extracted

check: env ## the spec check of REPORT=/RAW= (schematic) and REPORT_EXT=/RAW_EXT= (extracted); prints the unmet list
	$(PY) -m nss.check --report schematic=$(REPORT) --raw schematic=$(RAW) \
	  --report extracted=$(REPORT_EXT) --raw extracted=$(RAW_EXT) --gds $(GDS) --extraction $(EXTRACTED)

unmet: env ## print the unmet list (from the last check, else the committed list)
	@$(PY) -m nss.check --unmet-only

all: env bench layout drc lvs pex post check ## the main job: B's sign-off at typical, bench to post-layout check

test: env $(PEX_VENV)/.done ## the tests (every gate and its must-fail cases), then the unmet list
	$(PY) -m pytest -q tests
	@$(PY) -m nss.check --unmet-only

clean: ## remove build/ (the venvs stay)
	rm -rf $(BUILD)
