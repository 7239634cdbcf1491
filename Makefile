# Pantas: sizing, netlists, layouts and sign-off of the track-and-hold

PYTHON_VERSION ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZING := sizing/tha.toml

.PHONY: all venv render cells devices hand hand-check layout guard test pytest signoff pending clean

all: render layout

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# hand point and its report, from the specification and the device facts
hand: venv
	$(PYTHON) -m pantas hand

# fresh hand point for the rebuilt check
hand-check: venv
	$(PYTHON) -m pantas hand --out build/hand/tha.toml --report build/hand/hand_point.md

# committed netlists and generated benches
render: venv
	$(PYTHON) -m pantas render --sizing $(SIZING) --out cells --benches benches

# fresh ones for the rebuilt check
cells: venv
	$(PYTHON) -m pantas render --sizing $(SIZING) --out build/cells --benches build/benches

# device facts from the kit's models, one ngspice run per corner
devices: venv
	$(PYTHON) -m pantas devices

layout: build/gds/tha_sef.gds

build/gds/tha_sef.gds: $(SIZING) pantas/sizing.py $(wildcard pantas/layout/*.py)
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r pantas/layout/sef.py -rd sizing=$(SIZING) -rd out=$@

guard: layout venv
	$(PYTHON) -m pantas.layout.guard_ring build/gds/tha_sef.gds tha_sef

pytest: venv cells layout
	$(PYTHON) -m pytest -q

signoff: cells layout hand-check
	signoff run signoff/tha.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# every step runs; the target fails if any did
test: venv cells layout hand-check
	@status=0; \
	echo "== pytest ($$(date -u +%H:%M:%S))"; $(PYTHON) -m pytest -q || status=1; \
	echo "== signoff ($$(date -u +%H:%M:%S))"; signoff run signoff/tha.toml || status=1; \
	echo "== pending ($$(date -u +%H:%M:%S))"; $(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
