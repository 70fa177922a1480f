# okacolumn build and sign-off

SHELL := bash
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all pdm pdm-rebuilt logic layout rules test signoff check demo curves clean

all: logic

-include rtl/logic.mk
-include layout/layout.mk
-include layout/rules.mk
-include flow/flow.mk
-include model/model.mk
-include model/records.mk
-include benches/characterise.mk

# Size the OTA by the potential distribution method
pdm:
	$(TCLSH) pdm/pdm.tcl

# Size again into build/ and require the committed sizes file to match
pdm-rebuilt:
	mkdir -p build/pdm
	$(TCLSH) pdm/pdm.tcl build/pdm/ota_sizes.spice
	diff pdm/ota_sizes.spice build/pdm/ota_sizes.spice

# Run the Tcl tests of the measurement, trim and sizing code
test: all pdm-rebuilt
	$(TCLSH) tests/all.tcl

# Run every sign-off configuration whole, then show what is still open
signoff: all layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test layout rules signoff

# Trim the column at tt on the extracted core, read it at the code found and plot it
demo: all layout
	$(TCLSH) benches/demo.tcl

# Measure the gain at every trim code at each corner on the extracted core and plot it
# (about 20 minutes on five cores; CURVES_JOBS=3 measures three corners at a time, and
# tclsh benches/curves.tcl plot redraws the plot from the last tables)
curves: all layout
	$(TCLSH) benches/curves.tcl

clean:
	rm -rf build
