# Kit rule measurements on the drawn core

RULES_GDS ?= build/gds/cds_core.gds
RULES_TOP ?= cds_core

# Run both measurements, then fail if either found a violation or could not read the layout
rules: layout
	@status=0; \
	$(TCLSH) layout/check_latchup.tcl $(RULES_GDS) $(RULES_TOP) || status=1; \
	$(TCLSH) layout/check_wide_spacing.tcl $(RULES_GDS) $(RULES_TOP) || status=1; \
	exit $$status
