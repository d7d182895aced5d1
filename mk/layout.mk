# ammvec_core layout: the GDS from the layout script, and a picture of it

BUILD ?= build
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_GDS := $(BUILD)/gds/ammvec_core.gds
LAYOUT_PNG := $(BUILD)/ammvec_core_layout.png

.PHONY: layout layout-png extract

# Always redrawn, so that a changed script or a planted fault reaches the GDS.
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE or KLAYOUT_PYTHON to a Python with the klayout module"; exit 1; }
	@mkdir -p $(dir $(LAYOUT_GDS))
	$(KLAYOUT_PYTHON) layout/ammvec_core.py -o $(LAYOUT_GDS)

layout-png: layout
	$(KLAYOUT_PYTHON) layout/picture.py $(LAYOUT_GDS) $(LAYOUT_PNG)

# the extracted core for runs outside sign-off (make main)
extract: layout
	signoff extract signoff/ammvec_core.toml ammvec_core
