# Controller RTL

BUILD ?= build

RTL_VVP    := $(BUILD)/rtl/estero_ctrl.vvp
RTL_TB_VVP := $(BUILD)/rtl/tb_estero_ctrl.vvp

.PHONY: rtl rtl-test

rtl: $(RTL_VVP)

# Compile the controller for d_cosim
$(RTL_VVP): rtl/estero_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# Compile and run the self-checking bench
$(RTL_TB_VVP): tests/tb_estero_ctrl.sv rtl/estero_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s tb_estero_ctrl $^

rtl-test: $(RTL_TB_VVP)
	vvp -N $(RTL_TB_VVP)
