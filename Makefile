# ammvec build, main job and tests

BUILD ?= build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main venv test pytest signoff generated clean

all: main

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

include mk/rtl.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk
include mk/flow.mk
include mk/datasheet.mk

# trim at tt, then all 32 states, with a table and a polar plot
main: venv rtl extract
	$(PYTHON) -m ammvec.main --out $(BUILD)/main

generated: venv rtl-table-check
	$(PYTHON) -m ammvec.table > $(BUILD)/codes.spice
	cmp $(BUILD)/codes.spice benches/include/codes.spice

pytest: venv rtl
	$(PYTHON) -m pytest -q tests

signoff: venv rtl layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: generated rtl-lint pytest layout signoff

clean:
	rm -rf $(BUILD)
