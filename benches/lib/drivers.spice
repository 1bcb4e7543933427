* orit_cal in Icarus, with kit buffers on its outputs
.subckt drivers clk en rst_n cmp code5 code4 code3 code2 code1 code0 cal_en done vdd vss

* inputs, one threshold at vdd/2
* A band between in_low and in_high reads as unknown, and Icarus takes 0 to x and x
* to 1 as two rising edges, so both are set to vdd/2.
ain [clk rst_n en cmp] [clk_d rst_n_d en_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* logic
* build/rtl/orit_cal.vvp is compiled from rtl/orit_cal.sv. signoff replaces $ROOT with
* the project root and links the file into the run folder, since ngspice lowers the case
* of sim_args. Outside signoff, $ROOT must be replaced by hand.
alogic [clk_d rst_n_d en_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d cal_en_d done_d] orit_cal_logic
.model orit_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/orit_cal.vvp"] delay=100p

* outputs
aout [code5_d code4_d code3_d code2_d code1_d code0_d cal_en_d done_d]
+ [code5_l code4_l code3_l code2_l code1_l code0_l cal_en_l done_l] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p

* buffers
xbuffers code5_l code4_l code3_l code2_l code1_l code0_l cal_en_l done_l
+ code5 code4 code3 code2 code1 code0 cal_en done vdd vss calibration_buffers

.ends drivers

* kit buffers, and kit cells for runs outside signoff, which supplies them itself
.include benches/lib/buffers.spice
.include sg13g2_stdcell.spice
