# Controller RTL: d_cosim image and logic testbench

IVERILOG    ?= iverilog
VVP         ?= vvp
RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/sar_ctrl.sv
MODEL_RTL   := model/daecal_model.sv
RTL_FLAGS   := -g2012 -Wall

.PHONY: rtl rtl-test logic-bench rtl-clean

rtl: $(RTL_BUILD)/sar_cosim.vvp

# Check the last line too, because vvp exits with 0 after failed checks
rtl-test: $(RTL_BUILD)/tb_sar_ctrl.vvp $(RTL_BUILD)/tb_reset.vvp
	$(VVP) -n $(RTL_BUILD)/tb_reset.vvp | tee $(RTL_BUILD)/tb_reset.log
	$(VVP) -n $(RTL_BUILD)/tb_sar_ctrl.vvp | tee $(RTL_BUILD)/tb_sar_ctrl.log
	grep -q '^reset_unknowns = 0$$' $(RTL_BUILD)/tb_reset.log
	tail -n 1 $(RTL_BUILD)/tb_sar_ctrl.log | grep -q '^[0-9]* passed, 0 failed$$'

# Figures for the logic bench; failed checks show in the figures, so the target fails only when
# a bench did not run to its end
logic-bench: $(RTL_BUILD)/tb_sar_ctrl.vvp $(RTL_BUILD)/tb_reset.vvp
	$(VVP) -n $(RTL_BUILD)/tb_reset.vvp > $(RTL_BUILD)/tb_reset.log
	$(VVP) -n $(RTL_BUILD)/tb_sar_ctrl.vvp > $(RTL_BUILD)/tb_sar_ctrl.log
	grep -h '^\[.*FAIL\|^\[.*LISTED MISS\|^[a-z_]* = [0-9]*$$' $(RTL_BUILD)/tb_reset.log $(RTL_BUILD)/tb_sar_ctrl.log
	grep -q '^reset_unknowns = [0-9]*$$' $(RTL_BUILD)/tb_reset.log
	tail -n 1 $(RTL_BUILD)/tb_sar_ctrl.log | grep -q '^[0-9]* passed, [0-9]* failed$$'

rtl-clean:
	rm -rf $(RTL_BUILD)

$(RTL_BUILD)/sar_cosim.vvp: rtl/sar_cosim.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s sar_cosim -o $@ rtl/sar_cosim.sv $(RTL_SOURCES)

$(RTL_BUILD)/tb_reset.vvp: tests/rtl/tb_reset.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s tb_reset -o $@ $(RTL_SOURCES) tests/rtl/tb_reset.sv

$(RTL_BUILD)/tb_sar_ctrl.vvp: tests/rtl/tb_sar_ctrl.sv $(RTL_SOURCES) $(MODEL_RTL)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s tb_sar_ctrl -o $@ $(RTL_SOURCES) $(MODEL_RTL) tests/rtl/tb_sar_ctrl.sv
