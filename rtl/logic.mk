# Column logic: cosimulation model, trim stepper and logic benches

IVERILOG ?= iverilog
LOGIC_BUILD := build/rtl

# Synthesisable sources, in dependency order
LOGIC_RTL := rtl/column_seq.sv rtl/trim_search.sv rtl/trim_register.sv rtl/column_ctrl.sv

.PHONY: logic
logic: $(LOGIC_BUILD)/column_ctrl_cosim.vvp $(LOGIC_BUILD)/trim_stepper.vvp

# Compile with one root module, because the ivlng shim takes the first top module as the port list
$(LOGIC_BUILD)/column_ctrl_cosim.vvp: $(LOGIC_RTL) rtl/column_ctrl_cosim.sv rtl/column_ctrl_outputs.svh | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -I rtl -s column_ctrl_cosim -o $@ $(filter %.sv,$^)

$(LOGIC_BUILD)/trim_stepper.vvp: rtl/trim_search.sv rtl/trim_stepper.sv | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_stepper -o $@ $^

$(LOGIC_BUILD):
	mkdir -p $@

# Logic bench on the column model, and the reset test
VERILATOR ?= verilator
LOGIC_BENCH_BUILD := build/logic

.PHONY: logic-bench
logic-bench: $(LOGIC_BENCH_BUILD)/verilator/logic_tb $(LOGIC_BENCH_BUILD)/logic_reset.vvp

# Compile the C++ as one file without optimisation and without precompiled headers,
# because the build takes nearly all of the bench's CPU time
$(LOGIC_BENCH_BUILD)/verilator/logic_tb: $(LOGIC_RTL) model/column_model.sv benches/logic_tb.sv \
	    rtl/column_ctrl_outputs.svh | $(LOGIC_BENCH_BUILD)
	$(VERILATOR) --binary --timing --top-module logic_tb --Mdir $(LOGIC_BENCH_BUILD)/verilator -o logic_tb \
	    --build-jobs 1 -MAKEFLAGS "VM_PARALLEL_BUILDS=0 OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" -Irtl \
	    $(filter %.sv,$^)

$(LOGIC_BENCH_BUILD)/logic_reset.vvp: $(LOGIC_RTL) benches/logic_reset_tb.sv rtl/column_ctrl_outputs.svh \
	    | $(LOGIC_BENCH_BUILD)
	$(IVERILOG) -g2012 -Wall -I rtl -s logic_reset_tb -o $@ $(filter %.sv,$^)

$(LOGIC_BENCH_BUILD):
	mkdir -p $@
