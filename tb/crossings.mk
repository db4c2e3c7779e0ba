CROSSINGS_CONFIG := tb/crossings.toml
CROSSINGS_BUILD := build/crossings
CROSSINGS_CORNERS := ss_hi ff_lo ss_bcs ff_wcs
CROSSINGS_BENCHES := power_array_dc comparator comparator_offset loopgain sink_window mismatch regulation
CROSSINGS_JOBS ?= 1
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(bench).$(corner)))
CROSSINGS_SOURCES := $(CROSSINGS_CONFIG) signoff/spur_sink.toml signoff/spur_sink.limits.toml \
  $(wildcard tb/*.sp tb/*.inc spice/*.spice) $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: crossings

# every run is made and collected first, then a missed row or a failed run fails the target
crossings: $(CROSSINGS_BUILD)/figures.csv
	@! grep ',exit_status,[1-9]' $<

$(CROSSINGS_BUILD)/figures.csv: $(addprefix $(CROSSINGS_BUILD)/,$(addsuffix .csv,$(CROSSINGS_RUNS)))
	@echo "bench,run,figure,value" > $@
	@cat $^ >> $@
	@echo "figures of $(words $^) runs in $@"

# one bench at one crossing
# no samples are drawn, so the mismatch bench runs once on the corner's plain models
# a missed row or a failed run is kept as its exit status
$(CROSSINGS_BUILD)/%.csv: $(CROSSINGS_SOURCES)
	@mkdir -p $(CROSSINGS_BUILD)
	@echo "signoff sim $(CROSSINGS_CONFIG) $(basename $*) --corner $(patsubst .%,%,$(suffix $*))"
	@signoff sim $(CROSSINGS_CONFIG) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) \
	  --samples 0 -j $(CROSSINGS_JOBS) --out $(CROSSINGS_BUILD)/$* > $(CROSSINGS_BUILD)/$*.log 2>&1; \
	  echo "$(basename $*),$(patsubst .%,%,$(suffix $*)),exit_status,$$?" > $@.part; \
	  cat $(CROSSINGS_BUILD)/$*.log
	@for log in $(CROSSINGS_BUILD)/$*/spec/$(basename $*)/*/run.log; do \
	  test -f $$log || continue; \
	  run=$$(basename $$(dirname $$log)); \
	  sed -n 's/^\([A-Za-z_][A-Za-z0-9_]*\) *= *\([-+0-9.eE]*\).*$$/$(basename $*),'"$$run"',\1,\2/p' $$log; \
	done >> $@.part
	@mv $@.part $@
