PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
DESIGN ?= designs/dqdc.yaml
BUILD ?= build
export PDK_ROOT

SOURCES := $(shell find sonnet_quad -name '*.py' -o -name '*.json') $(DESIGN)
VARIANTS := $(basename $(notdir $(wildcard tests/cases/variants/*.yaml)))

.PHONY: all cells extract test check-cells note signoff variants variants-signoff mc corners clean

all: cells $(BUILD)/doc/budget.rst $(BUILD)/doc/floorplan.rst

cells: $(BUILD)/cells/.stamp

$(BUILD)/cells/.stamp: $(SOURCES)
	$(PYTHON) -m sonnet_quad.build $(DESIGN) $(BUILD)
	touch $@

# signoff's own extraction, read by the phase-symmetry check and the ac bench
extract: $(BUILD)/extracted/.stamp

$(BUILD)/extracted/.stamp: $(BUILD)/cells/.stamp
	signoff extract signoff/dqdc.toml irpf qgen
	touch $@

test: extract
	$(PYTHON) -m pytest -q

# the built cells' records and sense against their own netlists, which the planted faults break
check-cells:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_cells.py

# the budget note is generated; signoff holds the committed copy in doc/ equal to the built one
$(BUILD)/doc/budget.rst: $(SOURCES) signoff/dqdc.limits.toml signoff/dqdc_full.limits.toml
	mkdir -p $(dir $@)
	$(PYTHON) -m sonnet_quad.analysis.note $(DESIGN) $@

# the floorplan note reads the built cells; its picture is committed beside it
$(BUILD)/doc/floorplan.rst: $(BUILD)/cells/.stamp $(SOURCES)
	mkdir -p $(dir $@)
	$(PYTHON) -m sonnet_quad.analysis.floorplan $(DESIGN) $(BUILD) $@ --png $(BUILD)/doc/floorplan.png

note: $(BUILD)/doc/budget.rst $(BUILD)/doc/floorplan.rst
	cp $(BUILD)/doc/budget.rst $(BUILD)/doc/floorplan.rst $(BUILD)/doc/floorplan.png doc/

signoff: cells
	signoff run signoff/dqdc.toml

# DESCRIPTION VARIANTS
# A variant that cannot be drawn stops the target; make -k builds the others.
variants: $(VARIANTS:%=$(BUILD)/variants/%/.stamp)

$(BUILD)/variants/%/.stamp: tests/cases/variants/%.yaml $(SOURCES)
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
