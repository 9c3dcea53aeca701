# Controller: gate level, SPICE and co-simulation

CONTROL_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONTROL_OUT := build/control/cim_control.v build/control/cim_control.spice build/control/cim_control.vvp

.PHONY: control

control: $(CONTROL_OUT)

build/control/cim_control.v: rtl/cim_control.sv synth/cim_control.tcl
	@mkdir -p $(@D)
	yosys -q -l build/control/yosys.log -c synth/cim_control.tcl

build/control/cim_control.spice: build/control/cim_control.v scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py $< -o $@ --power VDDL --rename cmp_en=CMPEN

# Icarus rejects the kit's ifnone edge paths, so drop them. Every delay in
# the kit's models is zero, so the function is unchanged.
build/control/sg13g2_stdcell.v: $(CONTROL_KIT)/verilog/sg13g2_stdcell.v
	@mkdir -p $(@D)
	sed '/^[[:space:]]*ifnone[[:space:]]*$$/{N;d}' $< > $@

build/control/cim_control.vvp: rtl/cim_control_cosim.sv build/control/cim_control.v build/control/sg13g2_stdcell.v
	iverilog -g2012 -s cim_control_cosim -o $@ $^ $(CONTROL_KIT)/verilog/sg13g2_udp.v
