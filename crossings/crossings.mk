CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_JOBS ?= 2
CROSSINGS_CORNERS := ss_198_0 ff_162_70 ss_162_70 ff_198_0 tt_0 tt_70 ss_lowrc ff_highrc ff_198_0_highrc ss_162_70_lowrc
CROSSINGS_BENCHES := idd ota_ol pm_ota pm_fvf startup ac noise offset trim wake restore
CROSSINGS_CODE_CORNERS := ss ff $(filter ss_% ff_%,$(CROSSINGS_CORNERS))
CROSSINGS_LOGS := $(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_CORNERS:%=build/crossings/$(bench)/%.log)) \
	$(CROSSINGS_CODE_CORNERS:%=build/crossings/ota_ol_codes/%.log)
CROSSINGS_INPUTS := $(NETLISTS) spice/bioamp.spice $(wildcard benches/*) $(wildcard bioamp/*.py) \
	$(CROSSINGS_CONFIG) signoff/bioamp.toml signoff/bioamp.limits.toml $(LAYOUTS) $(PEX)

.PHONY: crossings crossings-runs

# CROSSINGS_JOBS runs at a time (two unless set) on one core each, and -k so that a
# miss does not stop the sweep
crossings: netlist layout pex
	$(MAKE) --no-print-directory -k -j $(CROSSINGS_JOBS) crossings-runs

crossings-runs: $(CROSSINGS_LOGS)

build/crossings/trim/%.log build/crossings/wake/%.log build/crossings/restore/%.log: CROSSINGS_OPTIONS = --samples 2
build/crossings/ota_ol_codes/%.log: CROSSINGS_BENCH = ota_ol
build/crossings/ota_ol_codes/%.log: CROSSINGS_OPTIONS = --at code=0,15

# each run keeps its own out folder beside its log, and a run that misses a row or
# cannot run leaves NAME.failed.log in place of NAME.log, so the next sweep repeats it
define crossings-run
@mkdir -p $(@D)
@rm -f $(basename $@).failed.log
signoff sim $(CROSSINGS_CONFIG) $(or $(CROSSINGS_BENCH),$(notdir $(@D))) --corner $(basename $(@F)) -j 1 $(CROSSINGS_OPTIONS) \
	--out $(basename $@) >$@.partial 2>&1 && mv $@.partial $@ \
	|| { mv $@.partial $(basename $@).failed.log; echo "crossings: $(notdir $(@D)) at $(basename $(@F)) missed a row or failed, see $(basename $@).failed.log"; exit 1; }
endef

build/crossings/%.log: $(CROSSINGS_INPUTS)
	$(crossings-run)

# --at code reaches the trim pins only through a .param code in the deck
build/crossings/ota_ol_codes/%.log: $(CROSSINGS_INPUTS)
	@grep -Eq '^\.param\s+code\s*=' benches/ota_ol.sp || { echo "crossings: benches/ota_ol.sp has no .param code, so --at code would run code 7"; exit 1; }
	$(crossings-run)
