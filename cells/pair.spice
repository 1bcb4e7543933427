* ORIT I/Q pair: two drawn channels on one vdd, vss, clk and en
.include cells/channel.spice

* Each channel's OTA outputs are joined to its feedback pins here.
.subckt pair inp_i inn_i outp_i outn_i iref_i cal_en_i code5_i code4_i code3_i code2_i code1_i code0_i
+ trim4_i trim3_i trim2_i trim1_i trim0_i cmp_i
+ inp_q inn_q outp_q outn_q iref_q cal_en_q code5_q code4_q code3_q code2_q code1_q code0_q
+ trim4_q trim3_q trim2_q trim1_q trim0_q cmp_q
+ en clk vdd vss

xi inp_i inn_i outp_i outn_i outp_i outn_i iref_i en clk cal_en_i code5_i code4_i code3_i code2_i code1_i code0_i
+ trim4_i trim3_i trim2_i trim1_i trim0_i cmp_i vdd vss channel
xq inp_q inn_q outp_q outn_q outp_q outn_q iref_q en clk cal_en_q code5_q code4_q code3_q code2_q code1_q code0_q
+ trim4_q trim3_q trim2_q trim1_q trim0_q cmp_q vdd vss channel

.ends pair
