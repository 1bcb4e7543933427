* kit buffers on one channel's calibration lines, two inverting stages so that every line keeps its polarity
.subckt calibration_buffers code5_l code4_l code3_l code2_l code1_l code0_l cal_en_l done_l
+ code5 code4 code3 code2 code1 code0 cal_en done vdd vss
xcode5a code5_b code5_l vdd vss sg13g2_inv_1
xcode5b code5 code5_b vdd vss sg13g2_inv_4
xcode4a code4_b code4_l vdd vss sg13g2_inv_1
xcode4b code4 code4_b vdd vss sg13g2_inv_4
xcode3a code3_b code3_l vdd vss sg13g2_inv_1
xcode3b code3 code3_b vdd vss sg13g2_inv_4
xcode2a code2_b code2_l vdd vss sg13g2_inv_1
xcode2b code2 code2_b vdd vss sg13g2_inv_2
xcode1a code1_b code1_l vdd vss sg13g2_inv_1
xcode1b code1 code1_b vdd vss sg13g2_inv_2
xcode0a code0_b code0_l vdd vss sg13g2_inv_1
xcode0b code0 code0_b vdd vss sg13g2_inv_2
xcal_ena cal_en_b cal_en_l vdd vss sg13g2_inv_1
xcal_enb cal_en cal_en_b vdd vss sg13g2_inv_2
xdonea done_b done_l vdd vss sg13g2_inv_1
xdoneb done done_b vdd vss sg13g2_inv_1
.ends calibration_buffers
