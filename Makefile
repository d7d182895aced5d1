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
include mk/touchstone.mk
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

# The configurations run side by side, because the drawn core's and the schematic's are short
# and fill the cores that the main one leaves idle at its end. Each prints its log when all are done.
signoff: venv rtl layout
	@mkdir -p $(BUILD)/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: generated rtl-lint pytest layout signoff

clean:
	rm -rf $(BUILD)
