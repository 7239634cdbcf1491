# Pantas: sizing, netlists, layouts and sign-off of the track-and-hold

PYTHON_VERSION ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZING := sizing/tha.toml
EDGES := low high
CELLS := tha_sef tha_spa tha_clock tha_bias
LAYOUT_SOURCES := pantas/sizing.py $(wildcard pantas/layout/*.py)

# The kit's PCell library writes its modules under fixed names in the temporary folder, so KLayout runs side
# by side break each other. Each run gets a folder of its own.
define klayout
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $(1); status=$$?; rm -rf $$tmp; exit $$status
endef

.PHONY: all venv render cells devices hand hand-check compose layout guard edges signoff-edges test pytest signoff pending clean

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

# the SPA's gain composition on its committed netlist at tt
compose: venv
	$(PYTHON) -m pantas compose

# device facts from the kit's models, one ngspice run per corner
devices: venv
	$(PYTHON) -m pantas devices

layout: $(foreach cell,$(CELLS),build/gds/$(cell).gds)

build/gds/tha_%.gds: $(SIZING) pantas/cells/%.py $(LAYOUT_SOURCES)
	mkdir -p build/gds
	$(call klayout,pantas/layout/$*.py -rd sizing=$(SIZING) -rd out=$@)

# tha_sef with every size at the low or the high end of its range
.SECONDARY: $(foreach edge,$(EDGES),build/edge/$(edge)/tha.toml)

edges: $(foreach edge,$(EDGES),$(foreach cell,$(CELLS),build/edge/$(edge)/cells/$(cell).spice build/edge/$(edge)/gds/$(cell).gds))

build/edge/%/tha.toml: $(SIZING) pantas/cells/sef.py | venv
	$(PYTHON) -m pantas edge $* --sizing $(SIZING) --out $@

# the other cells keep their committed sizes there, but sign-off at the edges reads every cell of the library
define edge_netlist
build/edge/%/cells/$(1).spice: build/edge/%/tha.toml pantas/netlist.py $$(wildcard pantas/templates/*.j2)
	$$(PYTHON) -m pantas render --sizing $$< --out $$(@D) $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call edge_netlist,$(cell))))

define edge_layout
build/edge/%/gds/tha_$(1).gds: build/edge/%/tha.toml pantas/cells/$(1).py $$(LAYOUT_SOURCES)
	mkdir -p $$(@D)
	$$(call klayout,pantas/layout/$(1).py -rd sizing=$$< -rd out=$$@)
endef
$(foreach cell,$(CELLS),$(eval $(call edge_layout,$(cell:tha_%=%))))

signoff-edges: edges
	@status=0; for edge in $(EDGES); do \
	  signoff run signoff/tha.toml -D variant=$$edge -D gds=build/edge/$$edge/gds -D netlists=build/edge/$$edge/cells \
	    --only drc,lvs,pex || status=1; \
	done; exit $$status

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
test: venv cells layout edges hand-check
	@status=0; \
	echo "== pytest ($$(date -u +%H:%M:%S))"; $(PYTHON) -m pytest -q || status=1; \
	echo "== signoff ($$(date -u +%H:%M:%S))"; signoff run signoff/tha.toml || status=1; \
	echo "== signoff at the sizing edges ($$(date -u +%H:%M:%S))"; $(MAKE) --no-print-directory signoff-edges || status=1; \
	echo "== pending ($$(date -u +%H:%M:%S))"; $(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
