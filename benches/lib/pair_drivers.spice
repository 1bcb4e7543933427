* orit_pair in Icarus, with kit buffers on both channels' outputs
.subckt pair_drivers clk en rst_n cmp_i cmp_q
+ code5_i code4_i code3_i code2_i code1_i code0_i cal_en_i done_i
+ code5_q code4_q code3_q code2_q code1_q code0_q cal_en_q done_q vdd vss

* inputs, one threshold at vdd/2
* A band between in_low and in_high reads as unknown, and Icarus takes 0 to x and x
* to 1 as two rising edges, so both are set to vdd/2.
ain [clk rst_n en cmp_i cmp_q] [clk_d rst_n_d en_d cmp_i_d cmp_q_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* logic
* Both channels' logic runs in one d_cosim instance, because a second instance of a vvp stops
* ngspice. The vectors are listed most significant bit first: inputs[4:0] is cmp_q, cmp_i, en,
* rst_n, clk, and outputs[15:0] is q's done, cal_en and code, then i's. signoff replaces $ROOT
* with the project root and links the file into the run folder.
alogic [cmp_q_d cmp_i_d en_d rst_n_d clk_d]
+ [done_q_d cal_en_q_d code5_q_d code4_q_d code3_q_d code2_q_d code1_q_d code0_q_d
+ done_i_d cal_en_i_d code5_i_d code4_i_d code3_i_d code2_i_d code1_i_d code0_i_d] orit_pair_logic
.model orit_pair_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/orit_pair.vvp"] delay=100p

* outputs
aout [code5_i_d code4_i_d code3_i_d code2_i_d code1_i_d code0_i_d cal_en_i_d done_i_d
+ code5_q_d code4_q_d code3_q_d code2_q_d code1_q_d code0_q_d cal_en_q_d done_q_d]
+ [code5_i_l code4_i_l code3_i_l code2_i_l code1_i_l code0_i_l cal_en_i_l done_i_l
+ code5_q_l code4_q_l code3_q_l code2_q_l code1_q_l code0_q_l cal_en_q_l done_q_l] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p

* buffers
xbuffers_i code5_i_l code4_i_l code3_i_l code2_i_l code1_i_l code0_i_l cal_en_i_l done_i_l
+ code5_i code4_i code3_i code2_i code1_i code0_i cal_en_i done_i vdd vss calibration_buffers
xbuffers_q code5_q_l code4_q_l code3_q_l code2_q_l code1_q_l code0_q_l cal_en_q_l done_q_l
+ code5_q code4_q code3_q code2_q code1_q code0_q cal_en_q done_q vdd vss calibration_buffers

.ends pair_drivers

* kit buffers, and kit cells for runs outside signoff, which supplies them itself
.include benches/lib/buffers.spice
.include sg13g2_stdcell.spice
