PDK_ROOT ?= /opt/pdk
DESIGN ?= designs/dqdc.yaml
BUILD ?= build
export PDK_ROOT

# PYTHON ENVIRONMENT
# Unless PYTHON is given, make keeps its own environment with the packages that pyproject.toml
# names. It stays in build/venv whatever BUILD is, so a variant's build shares it, and it is made
# only where it is missing, so that a copy of the project with its build never reinstalls.
VENV := build/venv
ifeq ($(origin PYTHON),undefined)
PYTHON := $(VENV)/bin/python
READY := $(VENV)/.ready
endif

SOURCES := $(shell find sonnet_quad -name '*.py' -o -name '*.json') $(DESIGN)
VARIANTS := $(basename $(notdir $(wildcard tests/cases/variants/*.yaml)))
BUILT_FROM := $(BUILD)/description.id

.PHONY: all cells extract test check-cells check-dummies note signoff variants variants-signoff mc corners clean FORCE

all: cells $(BUILD)/doc/budget.rst $(BUILD)/doc/floorplan.rst

$(VENV)/.ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print("\n".join(project["dependencies"] + [name for extra in project["optional-dependencies"].values() for name in extra]))' \
	  > $(VENV)/requirements.txt
	$(VENV)/bin/python -m pip install -q -r $(VENV)/requirements.txt
	touch $@

# DESCRIPTION RECORD
# The build records the path and content of the description it was made from, and a change of
# either, not only a newer file, rebuilds the cells and the notes.
$(BUILT_FROM): FORCE
	@mkdir -p $(@D)
	@{ echo "$(DESIGN)"; sha256sum < $(DESIGN); } > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

cells: $(BUILD)/cells/.stamp

$(BUILD)/cells/.stamp: $(SOURCES) $(BUILT_FROM) | $(READY)
	$(PYTHON) -m sonnet_quad.build $(DESIGN) $(BUILD)
	touch $@

# signoff's own extraction, read by the phase-symmetry check and the ac bench
extract: $(BUILD)/extracted/.stamp

$(BUILD)/extracted/.stamp: $(BUILD)/cells/.stamp
	signoff extract signoff/dqdc.toml -D build=$(BUILD) irpf qgen
	touch $@

test: extract | $(READY)
	$(PYTHON) -m pytest -q

# the built cells' records and sense against their own netlists, which the planted faults break
check-cells: cells
	SONNET_BUILD=$(BUILD) $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_cells.py

# the edge-dummy check on every built cell
check-dummies: cells
	@failed=; for gds in $(BUILD)/gds/*.gds; do $(PYTHON) -m sonnet_quad.checks.edge_dummies $$gds || failed="$$failed $$gds"; done; \
	  if [ -n "$$failed" ]; then echo "check-dummies: failed:$$failed" >&2; false; fi

# the budget note is generated; signoff holds the committed copy in doc/ equal to the built one
$(BUILD)/doc/budget.rst: $(SOURCES) $(BUILT_FROM) signoff/dqdc.limits.toml signoff/dqdc_full.limits.toml | $(READY)
	mkdir -p $(dir $@)
	$(PYTHON) -m sonnet_quad.analysis.note $(DESIGN) $@

# the floorplan note reads the built cells; its picture is committed beside it
$(BUILD)/doc/floorplan.rst: $(BUILD)/cells/.stamp $(SOURCES) $(BUILT_FROM)
	mkdir -p $(dir $@)
	$(PYTHON) -m sonnet_quad.analysis.floorplan $(DESIGN) $(BUILD) $@ --png $(BUILD)/doc/floorplan.png

note: $(BUILD)/doc/budget.rst $(BUILD)/doc/floorplan.rst
	cp $(BUILD)/doc/budget.rst $(BUILD)/doc/floorplan.rst $(BUILD)/doc/floorplan.png doc/

signoff: cells
	signoff run signoff/dqdc.toml

# DESCRIPTION VARIANTS
# A variant that cannot be drawn stops the target; make -k builds the others.
variants: $(VARIANTS:%=$(BUILD)/variants/%/.stamp)

$(BUILD)/variants/%/.stamp: tests/cases/variants/%.yaml $(SOURCES) | $(READY)
	$(PYTHON) -m sonnet_quad.build $< $(@D)
	touch $@

# drc and lvs of each built variant, each reported in build/signoff/dqdc-NAME
variants-signoff:
	@failed=; for name in $(VARIANTS); do \
	  if [ ! -f $(BUILD)/variants/$$name/.stamp ]; then echo "$$name: not built (make variants)"; failed="$$failed $$name"; continue; fi; \
	  signoff run signoff/dqdc.toml -D build=$(BUILD)/variants/$$name -D variant=-$$name --only drc,lvs || failed="$$failed $$name"; \
	done; if [ -n "$$failed" ]; then echo "variants-signoff: failed:$$failed" >&2; false; fi

# the full corner set and 500 samples need the whole block, and their sign-off file comes with it
mc corners:
	@echo "$@: the full corner set and 500 mismatch samples need the assembled block, which is not built yet (the dqdc_full rows of signoff/pending)" >&2
	@false

clean:
	rm -rf $(BUILD)
