# Layout of the CDS core

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-picture

layout: build/gds/cds_core.gds

# Magic goes on after a script error and exits 0, so the rule requires the GDS that the script writes last
build/gds/cds_core.gds: layout/cds_core.tcl pdm/ota_sizes.spice
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cds_core.tcl </dev/null > build/gds/cds_core.log 2>&1; \
	  status=$$?; grep '^layout:' build/gds/cds_core.log; \
	  if grep -q '^Error' build/gds/cds_core.log; then grep '^Error' build/gds/cds_core.log; status=1; fi; \
	  test $$status -eq 0 && test -s $@ || { rm -f $@; echo "layout: cds_core.tcl failed, see build/gds/cds_core.log" >&2; exit 1; }

# Draw the core into the documentation
layout-picture: build/gds/cds_core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cds_core_picture.tcl </dev/null > build/gds/cds_core_picture.log 2>&1; \
	  status=$$?; grep '^picture:' build/gds/cds_core_picture.log; \
	  if grep -q '^Error' build/gds/cds_core_picture.log; then grep '^Error' build/gds/cds_core_picture.log; status=1; fi; \
	  test $$status -eq 0 || { echo "layout: cds_core_picture.tcl failed, see build/gds/cds_core_picture.log" >&2; exit 1; }
