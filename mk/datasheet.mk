# Datasheet plots: the main job, return loss and noise sweeps at tt, pictures of the drawn blocks

BUILD ?= build
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

DATASHEET_RUNS := $(BUILD)/datasheet
DATASHEET_PLOTS := doc/datasheet
DATASHEET_CORNER := tt, 1.8 V, 27 C
DATASHEET_CIRCUIT := every block extracted, wiring between them estimated

# A run is made again when its circuit, bench or command changes, not when a plot does.
DATASHEET_SIMULATED := $(wildcard spice/*.spice benches/include/*.spice) \
	$(filter-out python/ammvec/plots.py python/ammvec/report.py,$(wildcard python/ammvec/*.py)) \
	$(wildcard layout/*.py)
DATASHEET_RECORDS := $(foreach run,main s11 noise layout,$(DATASHEET_RUNS)/$(run)/run.txt)

.PHONY: datasheet-plots datasheet-runs

datasheet-plots: venv extract
	$(MAKE) --no-print-directory datasheet-runs
	$(PYTHON) -m ammvec.plots --runs $(DATASHEET_RUNS) --out $(DATASHEET_PLOTS) --model-record $(MODEL_RECORD)/record.csv

datasheet-runs: $(DATASHEET_RECORDS)

# record_run(command, corner, circuit): what made the run in this folder, written once it has finished
define record_run
	@commit=$$(git rev-parse --short HEAD); \
	changes=$$(git --no-optional-locks status --porcelain -- spice benches python layout rtl | cut -c4- | tr '\n' ' ' | sed 's/ $$//'); \
	printf 'target = make datasheet-plots\ncommand = %s\ncommit = %s\nchanges = %s\ncorner = %s\ncircuit = %s\n' \
		"$(1)" "$$commit" "$${changes:-none}" "$(2)" "$(3)" > $@
endef

$(DATASHEET_RUNS)/main/run.txt: $(DATASHEET_SIMULATED)
	@rm -f $@
	$(PYTHON) -m ammvec.main --out $(@D) --plot $(@D)/polar_tt.png
	$(call record_run,python -m ammvec.main,$(DATASHEET_CORNER),$(DATASHEET_CIRCUIT))

$(DATASHEET_RUNS)/s11/run.txt $(DATASHEET_RUNS)/noise/run.txt: $(DATASHEET_RUNS)/%/run.txt: $(DATASHEET_SIMULATED)
	@rm -f $@
	$(PYTHON) -m ammvec.sweeps $* --out $(@D)
	$(call record_run,python -m ammvec.sweeps $*,$(DATASHEET_CORNER),$(DATASHEET_CIRCUIT))

# smaller pictures than make layout-png draws, to keep the files small
$(DATASHEET_RUNS)/layout/run.txt: $(wildcard layout/*.py)
	@rm -f $@
	@mkdir -p $(@D)
	@for cell in $(LAYOUT_CELLS); do \
		$(KLAYOUT_PYTHON) layout/$$cell.py -o $(@D)/$$cell.gds && \
		$(KLAYOUT_PYTHON) layout/picture.py $(@D)/$$cell.gds $(@D)/$$cell.png --width 1000 || exit 1; \
	done
	$(call record_run,layout/picture.py,none,drawn blocks)
