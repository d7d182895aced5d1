# Model record: rms phase and gain error after trim across 2.2 to 2.6 GHz at every corner, 32 and 64 states

BUILD ?= build

MODEL_RECORD := $(BUILD)/model_record
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_POINTS := 81
MODEL_JOBS ?= 2
MODEL_RUNS := $(MODEL_CORNERS:%=$(MODEL_RECORD)/%.csv)

.PHONY: model-record model-record-runs

model-record: venv rtl layout
	$(MAKE) --no-print-directory -j$(MODEL_JOBS) model-record-runs
	head -n 1 $(firstword $(MODEL_RUNS)) > $(MODEL_RECORD)/record.csv
	tail -q -n +2 $(MODEL_RUNS) >> $(MODEL_RECORD)/record.csv
	head -n 1 $(firstword $(MODEL_RUNS:.csv=.transistors.csv)) > $(MODEL_RECORD)/transistors.csv
	tail -q -n +2 $(MODEL_RUNS:.csv=.transistors.csv) >> $(MODEL_RECORD)/transistors.csv
	@commit=$$(git rev-parse --short HEAD); \
	changes=$$(git --no-optional-locks status --porcelain -- spice benches python layout rtl signoff | cut -c4- | tr '\n' ' ' | sed 's/ $$//'); \
	printf 'target = make model-record\ncommand = model bench, %s points from 2.2 to 2.6 GHz\ncommit = %s\nchanges = %s\ncorner = %s\ncircuit = model\n' \
		"$(MODEL_POINTS)" "$$commit" "$${changes:-none}" "$(MODEL_CORNERS)" > $(MODEL_RECORD)/run.txt

model-record-runs: $(MODEL_RUNS)

# The model bench's own block runs, on a 5 MHz grid, each corner in its own folder
$(MODEL_RECORD)/%.csv: $(SIMULATED)
	@mkdir -p $(MODEL_RECORD)
	rm -rf $(MODEL_RECORD)/$*
	AMMVEC_MODEL_POINTS=$(MODEL_POINTS) signoff sim signoff/ammvec.toml model --corner $* --samples 0 -j 1 \
		--out $(MODEL_RECORD)/$* > $(MODEL_RECORD)/$*.txt
	cp $(MODEL_RECORD)/$*/spec/model/$*/transistors.csv $(MODEL_RECORD)/$*.transistors.csv
	cp $(MODEL_RECORD)/$*/spec/model/$*/record.csv $@
