# ammvec_ctrl: table generation, lint, benches and the Icarus build for ngspice d_cosim

BUILD ?= build
PYTHON ?= python3

RTL_DIR := rtl
RTL_BUILD := $(BUILD)/rtl
RTL_TABLE := $(RTL_DIR)/ammvec_table.svh
RTL_SOURCES := $(RTL_DIR)/ammvec_ctrl.sv $(RTL_TABLE)
RTL_COSIM := $(RTL_BUILD)/ammvec_ctrl_cosim.vvp
IVERILOG ?= iverilog

.PHONY: rtl rtl-lint rtl-table rtl-table-check logic

rtl: $(RTL_COSIM)

# Only the wrapper carries a timescale and the decoder inherits it, so that warning is off.
$(RTL_COSIM): $(RTL_DIR)/ammvec_ctrl_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -I $(RTL_DIR) -s ammvec_ctrl_cosim -o $@ \
		$(RTL_DIR)/ammvec_ctrl_cosim.sv $(RTL_DIR)/ammvec_ctrl.sv

# the logic bench of sign-off, failing on a mismatch or an unknown output
logic: $(RTL_SOURCES)
	PYTHONPATH=python $(PYTHON) -m ammvec.logic --out $(BUILD)/logic --check

rtl-lint: $(RTL_SOURCES)
	$(IVERILOG) -g2012 -Wall -t null -I $(RTL_DIR) -s ammvec_ctrl $(RTL_DIR)/ammvec_ctrl.sv

# The table is regenerated only on request, so that rtl-table-check sees the committed copy.
rtl-table:
	PYTHONPATH=python $(PYTHON) -m ammvec.rtl_table -o $(RTL_TABLE)

rtl-table-check:
	@mkdir -p $(RTL_BUILD)
	PYTHONPATH=python $(PYTHON) -m ammvec.rtl_table -o $(RTL_BUILD)/ammvec_table.svh
	@diff -u $(RTL_TABLE) $(RTL_BUILD)/ammvec_table.svh || \
		{ echo "$(RTL_TABLE) is stale, run make rtl-table"; exit 1; }
