# Touchstone views of every 6-bit state and mute after trim at the four corners, outside CI

BUILD ?= build

TOUCHSTONE_CONFIG := crossings/touchstone.toml
TOUCHSTONE_OUT := $(BUILD)/touchstone
TOUCHSTONE_CORNERS := tt ss_hot ss_cold ff_cold
TOUCHSTONE_STATES := 65
TOUCHSTONE_JOBS ?= 2
TOUCHSTONE_RUNS := $(TOUCHSTONE_CORNERS:%=$(TOUCHSTONE_OUT)/%/run.txt)

.PHONY: touchstone touchstone-runs

touchstone: venv layout
	$(MAKE) --no-print-directory -j$(TOUCHSTONE_JOBS) touchstone-runs
	@for run in $(TOUCHSTONE_RUNS); do echo "$$run:"; sed 's/^/  /' $$run; done

touchstone-runs: $(TOUCHSTONE_RUNS)

# One corner: the bench writes its files into its signoff folder, and they are copied out
# only when every state is there, so a failed run leaves no folder that looks complete.
$(TOUCHSTONE_OUT)/%/run.txt: $(TOUCHSTONE_CONFIG) $(SIMULATED)
	@rm -rf $(TOUCHSTONE_OUT)/$* $(TOUCHSTONE_OUT)/$*.part $(TOUCHSTONE_OUT)/runs/$*
	@mkdir -p $(TOUCHSTONE_OUT)/runs
	@commit=$$(git rev-parse --short HEAD); \
	changes=$$(git --no-optional-locks status --porcelain -- spice benches python layout rtl crossings | cut -c4- | tr '\n' ' ' | sed 's/ $$//'); \
	echo "signoff sim $(TOUCHSTONE_CONFIG) touchstone --corner $*"; \
	/usr/bin/time -f "%e %U %S" -o $(TOUCHSTONE_OUT)/runs/$*.time \
		signoff sim $(TOUCHSTONE_CONFIG) touchstone --corner $* -j 1 --out $(TOUCHSTONE_OUT)/runs/$* \
		> $(TOUCHSTONE_OUT)/runs/$*.txt 2>&1 || { cat $(TOUCHSTONE_OUT)/runs/$*.txt; exit 1; }; \
	written=$(TOUCHSTONE_OUT)/runs/$*/spec/touchstone/$*/s4p; \
	count=$$(ls $$written/*.s4p 2>/dev/null | wc -l); \
	if [ "$$count" -ne $(TOUCHSTONE_STATES) ]; then \
		cat $(TOUCHSTONE_OUT)/runs/$*.txt; \
		echo "touchstone $*: $$count files written, $(TOUCHSTONE_STATES) expected"; exit 1; \
	fi; \
	mkdir -p $(TOUCHSTONE_OUT)/$*.part && cp $$written/*.s4p $(TOUCHSTONE_OUT)/$*.part/; \
	set -- $$(tail -n 1 $(TOUCHSTONE_OUT)/runs/$*.time); \
	printf 'target = make touchstone\ncommand = signoff sim %s touchstone --corner %s\ncommit = %s\nchanges = %s\nfiles = %s\nfigures = %s\nwall_s = %s\ncpu_s = %s\n' \
		"$(TOUCHSTONE_CONFIG)" "$*" "$$commit" "$${changes:-none}" "$$count" \
		"$$(grep '^touchstone $*:' $(TOUCHSTONE_OUT)/runs/$*.txt | cut -d: -f2- | sed 's/^ //')" \
		"$$1" "$$(echo $$2 $$3 | awk '{ print $$1 + $$2 }')" > $(TOUCHSTONE_OUT)/$*.part/run.txt; \
	mv $(TOUCHSTONE_OUT)/$*.part $(TOUCHSTONE_OUT)/$*
