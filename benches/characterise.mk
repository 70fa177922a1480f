# Datasheet characterisation on the column with the extracted core, outside CI

CHARACTERISE := build/characterise
CHARACTERISE_STEP = $(TCLSH) benches/characterise.tcl
CHARACTERISE_SOURCES := benches/characterise.tcl tcl/column.tcl tcl/production.tcl benches/settle.tcl \
	benches/power.tcl benches/column_fixture.spice

.PHONY: characterise characterise-runs

# Run every step two at a time, going on past a failed one, then show the figures
characterise: all layout
	@mkdir -p $(CHARACTERISE)/logs
	@status=0; $(MAKE) --no-print-directory -j2 -k characterise-runs || status=1; \
	  cat $(CHARACTERISE)/*.txt; exit $$status

characterise-runs: $(addprefix $(CHARACTERISE)/,dark_tt.txt dark_ss_3v0_85c.txt iref_0.9.txt iref_1.0.txt \
	iref_1.1.txt supply.txt powerup.txt lag_tt.txt lag_ss_3v0_85c.txt power.txt)

# Run a step into its log, as the long records do
characterise_step = $(call logged_step,characterise,$(CHARACTERISE_STEP),$(CHARACTERISE),$(1))

# The corner netlists come from the rules of the long records, one signoff run at a time
$(CHARACTERISE)/%_tt.txt: build/corners/tt/header.spice $(CHARACTERISE_SOURCES)
	$(call characterise_step,$* tt)
$(CHARACTERISE)/%_ss_3v0_85c.txt: build/corners/ss_3v0_85c/header.spice $(CHARACTERISE_SOURCES)
	$(call characterise_step,$* ss_3v0_85c)
$(CHARACTERISE)/iref_%.txt: build/corners/tt/header.spice $(CHARACTERISE_SOURCES)
	$(call characterise_step,iref $*)
$(CHARACTERISE)/supply.txt: build/corners/tt/header.spice $(CHARACTERISE_SOURCES)
	$(call characterise_step,supply)
$(CHARACTERISE)/powerup.txt: build/corners/tt/header.spice $(CHARACTERISE_SOURCES)
	$(call characterise_step,powerup)
$(CHARACTERISE)/power.txt: $(CHARACTERISE_SOURCES) | build/corners/ss_3v0_85c/header.spice
	$(call characterise_step,power)
