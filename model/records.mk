# Long records on the column model, outside CI

RECORDS := build/records
RECORD_CORNERS := tt ss_3v0_m20c ss_3v0_85c ff_3v6_m20c
RECORD_STEP = $(TCLSH) benches/records.tcl
CORNER_INPUTS := $(wildcard cells/*.spice) build/gds/cds_core.gds pdm/ota_sizes.spice \
	signoff/column.toml signoff/column.limits.toml
RECORD_EMPTY :=
RECORD_SPACE := $(RECORD_EMPTY) $(RECORD_EMPTY)

.PHONY: records records-runs

# Run every step two at a time, going on past a failed one, then write the summary,
# which lists what failed and fails with it
records: all layout
	@mkdir -p $(RECORDS)/logs
	@status=0; $(MAKE) --no-print-directory -j2 -k records-runs || status=1; \
	  $(RECORD_STEP) summary > $(RECORDS)/logs/summary.log 2>&1 || status=1; \
	  echo "records: summary in $(RECORDS)/summary.md"; exit $$status

records-runs: doc/mc_gain.png $(RECORDS)/ramp_inl.png $(RECORDS)/ktc.txt

# Run a step of a long run into its folder's log, and show the log's end when it fails
# (1 name of the run, 2 its script, 3 its folder, 4 the step and its arguments)
define logged_step
	@mkdir -p $(3)/logs
	@echo "$(1): $(4)"
	@$(2) $(4) > $(3)/logs/$(subst $(RECORD_SPACE),_,$(4)).log 2>&1 \
	  || { tail -n 5 $(3)/logs/$(subst $(RECORD_SPACE),_,$(4)).log; exit 1; }
endef
record_step = $(call logged_step,records,$(RECORD_STEP),$(RECORDS),$(1))

# signoff empties its folders and runs its own extraction, so its runs follow one another:
# the corners in turn, then the noise bench
build/corners/tt/header.spice: $(CORNER_INPUTS)
	$(call record_step,corner tt)
build/corners/ss_3v0_m20c/header.spice: $(CORNER_INPUTS) | build/corners/tt/header.spice
	$(call record_step,corner ss_3v0_m20c)
build/corners/ss_3v0_85c/header.spice: $(CORNER_INPUTS) | build/corners/ss_3v0_m20c/header.spice
	$(call record_step,corner ss_3v0_85c)
build/corners/ff_3v6_m20c/header.spice: $(CORNER_INPUTS) | build/corners/ss_3v0_85c/header.spice
	$(call record_step,corner ff_3v6_m20c)
$(RECORDS)/noise.txt: benches/noise.sp $(CORNER_INPUTS) | build/corners/ff_3v6_m20c/header.spice
	$(call record_step,noise)

# Model parameters at each corner's trim condition, then at the corner
$(RECORDS)/parameters/%_trim.par: build/corners/%/header.spice tcl/blocks.tcl
	$(call record_step,parameters $* trim)
$(RECORDS)/parameters/%_hold.par: $(RECORDS)/parameters/%_trim.par
	$(call record_step,parameters $* hold)

$(RECORDS)/offset.txt: build/corners/tt/header.spice tcl/blocks.tcl tcl/records.tcl
	$(call record_step,offset)

# Model runs
$(RECORDS)/ramp_%.txt: $(RECORDS)/parameters/%_trim.par $(RECORDS)/parameters/%_hold.par build/model/column_run \
		tcl/records.tcl
	$(call record_step,ramp $*)
$(RECORDS)/ktc.txt: $(RECORDS)/parameters/tt_hold.par $(RECORDS)/noise.txt build/model/column_run \
		tcl/records.tcl
	$(call record_step,ktc)
$(RECORDS)/mc_%.txt: $(RECORDS)/parameters/%_trim.par $(RECORDS)/parameters/%_hold.par $(RECORDS)/offset.txt \
		build/model/column_run tcl/records.tcl cells/cf_trim.spice cells/cds_stage.spice layout/cds_core.tcl
	$(call record_step,mc $*)

# Plots for the datasheet
doc/mc_gain.png $(RECORDS)/ramp_inl.png &: $(foreach corner,$(RECORD_CORNERS),$(RECORDS)/mc_$(corner).txt $(RECORDS)/ramp_$(corner).txt) \
		tcl/record_plots.tcl
	@echo "records: plots"
	@$(TCLSH) tcl/record_plots.tcl > $(RECORDS)/logs/plots.log 2>&1 || { tail -n 5 $(RECORDS)/logs/plots.log; exit 1; }

.PRECIOUS: $(RECORDS)/parameters/%_trim.par $(RECORDS)/parameters/%_hold.par
