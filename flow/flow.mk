# column_ctrl through the stock OpenROAD flow

.PHONY: flow

# Route column_ctrl and print its slack, violations and power (about 2 minutes of one core)
flow:
	$(TCLSH) flow/column_ctrl.tcl
