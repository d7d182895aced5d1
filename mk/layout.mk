# Drawn blocks: each layout script writes its GDS, and a picture of the core

BUILD ?= build
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_CELLS := $(basename $(notdir $(filter-out layout/draw.py layout/picture.py,$(wildcard layout/*.py))))
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)
LAYOUT_PNG := $(BUILD)/ammvec_core_layout.png

.PHONY: layout layout-png extract

# Always redrawn, so that a changed script or a planted fault reaches the GDS.
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE or KLAYOUT_PYTHON to a Python with the klayout module"; exit 1; }
	@mkdir -p $(BUILD)/gds
	@for cell in $(LAYOUT_CELLS); do \
		echo "$(KLAYOUT_PYTHON) layout/$$cell.py -o $(BUILD)/gds/$$cell.gds"; \
		$(KLAYOUT_PYTHON) layout/$$cell.py -o $(BUILD)/gds/$$cell.gds || exit 1; \
	done

layout-png: layout
	$(KLAYOUT_PYTHON) layout/picture.py $(BUILD)/gds/ammvec_core.gds $(LAYOUT_PNG)

# the extracted blocks for runs outside sign-off (make main)
extract: layout
	signoff extract signoff/ammvec.toml $(LAYOUT_CELLS)
