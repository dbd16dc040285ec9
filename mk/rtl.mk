# Controller RTL

BUILD ?= build

RTL_LOGIC  := $(BUILD)/rtl/estero_ctrl_logic.spice
RTL_TB_VVP := $(BUILD)/rtl/tb_estero_ctrl.vvp

.PHONY: rtl rtl-test

rtl: $(RTL_LOGIC)

# Synthesise the controller into XSPICE gates for the decks, and into Verilog for the bench
$(RTL_LOGIC): rtl/estero_ctrl.sv scripts/ctrl_logic.tcl
	tclsh scripts/ctrl_logic.tcl rtl/estero_ctrl.sv $(dir $@)

# Compile and run the self-checking bench
$(RTL_TB_VVP): tests/tb_estero_ctrl.sv rtl/estero_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s tb_estero_ctrl $^

rtl-test: $(RTL_TB_VVP)
	vvp -N $(RTL_TB_VVP)
