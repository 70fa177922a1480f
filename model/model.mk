# Real-number column model in Verilator

VERILATOR ?= verilator
MODEL_BUILD := build/model

# Same logic sources as the synthesised column_ctrl, then the model and its command-line top
MODEL_SOURCES := rtl/column_seq.sv rtl/trim_search.sv rtl/trim_register.sv rtl/column_ctrl.sv \
	model/column_model.sv model/column_run.sv

.PHONY: model
all: model
model: $(MODEL_BUILD)/column_run

# The model's processes are behavioural and assign with = on their edges, so BLKSEQ is off
$(MODEL_BUILD)/column_run: $(MODEL_SOURCES) rtl/column_ctrl_outputs.svh
	@mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --binary --timing -Wall -Wno-PINCONNECTEMPTY -Wno-BLKSEQ -Irtl --top-module column_run \
	  --Mdir $(MODEL_BUILD)/obj -o ../column_run $(MODEL_SOURCES) > $(MODEL_BUILD)/verilator.log 2>&1 \
	  || { cat $(MODEL_BUILD)/verilator.log; exit 1; }
