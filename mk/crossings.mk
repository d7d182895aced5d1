# Crossings and mismatch at the other corners: one-off runs outside CI, with their tables

BUILD ?= build
PYTHON ?= python3

CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_OUT := $(BUILD)/crossings
CROSSINGS_DOC := doc/crossings.rst
CROSSINGS_CORNERS := ss_cold_high ff_hot_low ss_rc_low ff_rc_high
CROSSINGS_BENCHES := tran trim idd kstab s11 qaf_trim dac_trim noise steer headroom
# steer and headroom read devices by their schematic names, which the extracted core renumbers
CROSSINGS_SCHEMATIC := steer headroom
CROSSINGS_JOBS ?= 2
CROSSINGS_RUNS := $(foreach corner,$(CROSSINGS_CORNERS),\
	$(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_OUT)/$(bench).$(corner).txt))

MISMATCH_CONFIG := crossings/mismatch.toml
MISMATCH_OUT := $(BUILD)/mismatch
MISMATCH_DOC := doc/mismatch.rst
MISMATCH_CORNERS := ss_hot ff_cold
MISMATCH_OPTIONS :=
MISMATCH_CORES ?= 2
MISMATCH_RUNS := $(MISMATCH_CORNERS:%=$(MISMATCH_OUT)/trim.%.txt)

# A run is made again when its circuit, layout, bench, command or configuration changes.
SIMULATED := $(wildcard spice/*.spice benches/*.spice benches/include/*.spice layout/*.py) \
	$(filter-out python/ammvec/report.py,$(wildcard python/ammvec/*.py)) $(RTL_COSIM)

.PHONY: crossings crossings-runs mismatch mismatch-runs

crossings: venv rtl layout
	$(MAKE) --no-print-directory -j$(CROSSINGS_JOBS) crossings-runs
	$(PYTHON) -m ammvec.report --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_OUT) \
		--corners $(CROSSINGS_CORNERS) --intro crossings/crossings.intro.rst \
		--made-by "make crossings" --out $(CROSSINGS_DOC)

crossings-runs: $(CROSSINGS_RUNS)

# Each corner's trim runs share MISMATCH_CORES cores, so the corners go one after the other.
mismatch: venv rtl layout
	$(MAKE) --no-print-directory -j1 mismatch-runs
	$(PYTHON) -m ammvec.report --config $(MISMATCH_CONFIG) --runs $(MISMATCH_OUT) \
		--corners $(MISMATCH_CORNERS) --intro crossings/mismatch.intro.rst \
		--made-by "make mismatch" --out $(MISMATCH_DOC)

mismatch-runs: $(MISMATCH_RUNS)

# sim_run(config, cores, options): one bench at one corner, named BENCH.CORNER by its target
# Its printout, CPU time and the commit it ran on are kept beside its signoff folder.
define sim_run
	@mkdir -p $(@D)
	@rm -f $@ $(basename $@).run
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	commit=$$(git rev-parse HEAD); \
	changes=$$(git --no-optional-locks status --porcelain -- spice benches python rtl crossings | cut -c4- | tr '\n' ' ' | sed 's/ $$//'); \
	echo "signoff sim $(1) $$bench --corner $$corner $(3)"; \
	status=0; \
	/usr/bin/time -f "%U %S" -o $(basename $@).cpu \
		signoff sim $(1) $$bench --corner $$corner -j $(2) --out $(basename $@) $(3) > $@.part 2>&1 || status=$$?; \
	printf 'bench = %s\ncorner = %s\ncommit = %s\nchanges = %s\noptions = %s\nexit = %s\ncpu_s = %s\n' \
		"$$bench" "$$corner" "$$commit" "$${changes:-none}" "$(strip $(3))" "$$status" \
		"$$(tail -n 1 $(basename $@).cpu | awk '{ print $$1 + $$2 }')" > $(basename $@).run
	@mv $@.part $@
endef

$(foreach bench,$(CROSSINGS_SCHEMATIC),$(CROSSINGS_OUT)/$(bench).%.txt): CROSSINGS_OPTIONS := --schematic

$(CROSSINGS_OUT)/%.txt: $(CROSSINGS_CONFIG) $(SIMULATED)
	$(call sim_run,$(CROSSINGS_CONFIG),1,$(CROSSINGS_OPTIONS))

# The options are kept in a file, so that a run made with other options is made again.
$(MISMATCH_OUT)/options: FORCE
	@mkdir -p $(@D)
	@echo '$(MISMATCH_OPTIONS)' | cmp -s - $@ || echo '$(MISMATCH_OPTIONS)' > $@

$(MISMATCH_OUT)/%.txt: $(MISMATCH_CONFIG) $(SIMULATED) $(MISMATCH_OUT)/options
	$(call sim_run,$(MISMATCH_CONFIG),$(MISMATCH_CORES),$(MISMATCH_OPTIONS))

FORCE:
