PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
DESIGN ?= designs/dqdc.yaml
BUILD ?= build
export PDK_ROOT

SOURCES := $(shell find sonnet_quad -name '*.py') $(DESIGN)

.PHONY: all cells test signoff mc corners clean

all: cells

cells: $(BUILD)/cells/.stamp

$(BUILD)/cells/.stamp: $(SOURCES)
	$(PYTHON) -m sonnet_quad.build $(DESIGN) $(BUILD)
	touch $@

test:
	$(PYTHON) -m pytest -q

signoff: cells
	signoff run signoff/dqdc.toml

# the full corner set and 500 samples need the whole block, which is not built yet
mc corners:
	@echo "$@: signoff/dqdc_full.toml needs the assembled block, which is not built yet" >&2
	@false

clean:
	rm -rf $(BUILD)
