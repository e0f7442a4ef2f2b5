# Real-number model: Verilator image of the model bench

VERILATOR     ?= verilator
MODEL_BUILD   := build/model
MODEL_SOURCES := rtl/sar_ctrl.sv model/daecal_model.sv model/model_bench.sv

.PHONY: model model-single model-clean

model: $(MODEL_BUILD)/model_bench

# The controller with one decision on each of the last two bits of a search, for the noise study
model-single: $(MODEL_BUILD)/single/model_bench

model-clean:
	rm -rf $(MODEL_BUILD)

# The model's timing controls need --timing; lint warnings of the bench's real arithmetic are
# left to Icarus, which compiles the same sources with -Wall in the logic bench.
$(MODEL_BUILD)/model_bench: $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --binary --timing -Wno-fatal -Wno-lint -Wno-style -j 2 --top-module model_bench \
	  --Mdir $(MODEL_BUILD)/obj -o ../model_bench $(MODEL_SOURCES) > $(MODEL_BUILD)/verilator.log

$(MODEL_BUILD)/single/sar_ctrl.sv: rtl/sar_ctrl.sv
	mkdir -p $(MODEL_BUILD)/single
	sed 's/= majority;/= search_up;/g' $< > $@
	grep -q '= search_up;' $@
	! grep -q '= majority;' $@

$(MODEL_BUILD)/single/model_bench: $(MODEL_BUILD)/single/sar_ctrl.sv model/daecal_model.sv model/model_bench.sv
	$(VERILATOR) --binary --timing -Wno-fatal -Wno-lint -Wno-style -j 2 --top-module model_bench \
	  --Mdir $(MODEL_BUILD)/single/obj -o ../model_bench $^ > $(MODEL_BUILD)/single/verilator.log
