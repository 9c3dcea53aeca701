* cim_control through d_cosim

* The digital part runs in Icarus from the synthesized gate-level netlist.
* Each input is received by a kit buffer, so the driver sees a real gate,
* and each output is driven by a kit buffer on VDDL.
.subckt cim_control CLK RST_N START CMP RSTI INTEG DISCH CMPEN AZ READY VALID
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDDL VSS

* Receive the inputs
Xin_clk clk_in CLK VDDL VSS sg13g2_buf_1
Xin_rst_n rst_n_in RST_N VDDL VSS sg13g2_buf_1
Xin_start start_in START VDDL VSS sg13g2_buf_1
Xin_cmp cmp_in CMP VDDL VSS sg13g2_buf_1

* Convert to digital
Ainputs [%vd(clk_in VSS) %vd(rst_n_in VSS) %vd(start_in VSS) %vd(cmp_in VSS)]
+ [clk_d rst_n_d start_d cmp_d] control_adc
.model control_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=10p fall_delay=10p

* Run the gate-level netlist
Acontrol [clk_d rst_n_d start_d cmp_d]
+ [rsti_d integ_d disch_d cmpen_d az_d ready_d valid_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ cim_control_vvp

* Convert back to levels
Aoutputs [rsti_d integ_d disch_d cmpen_d az_d ready_d valid_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [rsti_a integ_a disch_a cmpen_a az_a ready_a valid_a code5_a code4_a code3_a code2_a code1_a code0_a]
+ control_dac
.model control_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=50p t_fall=50p input_load=1e-15

* Drive the outputs from VDDL
Xout_rsti RSTI rsti_a VDDL VSS sg13g2_buf_1
Xout_integ INTEG integ_a VDDL VSS sg13g2_buf_1
Xout_disch DISCH disch_a VDDL VSS sg13g2_buf_1
Xout_cmpen CMPEN cmpen_a VDDL VSS sg13g2_buf_1
Xout_az AZ az_a VDDL VSS sg13g2_buf_1
Xout_ready READY ready_a VDDL VSS sg13g2_buf_1
Xout_valid VALID valid_a VDDL VSS sg13g2_buf_1
Xout_code5 CODE5 code5_a VDDL VSS sg13g2_buf_1
Xout_code4 CODE4 code4_a VDDL VSS sg13g2_buf_1
Xout_code3 CODE3 code3_a VDDL VSS sg13g2_buf_1
Xout_code2 CODE2 code2_a VDDL VSS sg13g2_buf_1
Xout_code1 CODE1 code1_a VDDL VSS sg13g2_buf_1
Xout_code0 CODE0 code0_a VDDL VSS sg13g2_buf_1
.ends cim_control

.model cim_control_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/control/cim_control.vvp"]
