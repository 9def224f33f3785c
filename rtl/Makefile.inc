# Controller build for d_cosim and the synthesis check

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/hf_ctrl.sv

.PHONY: rtl rtl-synth rtl-test

rtl: $(RTL_BUILD)/hf_ctrl.vvp $(RTL_BUILD)/hf_ctrl64.vvp

# Compile the image that ivlng loads
$(RTL_BUILD)/hf_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s hf_ctrl -o $@ $(RTL_SOURCES)

# Compile the image of hayfuse64's controller
$(RTL_BUILD)/hf_ctrl64.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s hf_ctrl -Phf_ctrl.ROWS=64 -o $@ $(RTL_SOURCES)

# Synthesise with read_slang and fail on a latch, an undriven net or a loop
rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/hf_ctrl_synth.log \
	    -p 'read_slang $(RTL_SOURCES); synth -top hf_ctrl; check -assert; select -assert-none t:$$_DLATCH*; stat' \
	    -o $(RTL_BUILD)/hf_ctrl_synth.v
	yosys -q -l $(RTL_BUILD)/hf_ctrl64_synth.log \
	    -p 'read_slang -G ROWS=64 $(RTL_SOURCES); synth -top hf_ctrl; check -assert; select -assert-none t:$$_DLATCH*; stat' \
	    -o $(RTL_BUILD)/hf_ctrl64_synth.v

# Run the self-checking testbench
rtl-test: $(RTL_SOURCES) rtl/tb/tb_hf_ctrl.sv rtl/tb/tb_hf_ctrl64.sv rtl/tb/tb_check.svh rtl/tb/run.tcl
	tclsh rtl/tb/run.tcl
