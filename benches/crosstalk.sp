ORIT I/Q pair: i calibrates and amplifies a 100 kHz tone while q idles at mid-scale

.include benches/lib/pair_bench.spice

* drivers after the pair: i's logic alone, q's code pins at mid-scale and its cal_en low
.include benches/lib/pair_clocks.spice
.include benches/lib/drivers.spice
xdrivers clk en rst_n cmp_i code5_i code4_i code3_i code2_i code1_i code0_i cal_en_i done_i vdd vss drivers
vtie_code5_q code5_q vdd 0
vtie_code4_q code4_q vss 0
vtie_code3_q code3_q vss 0
vtie_code2_q code2_q vss 0
vtie_code1_q code1_q vss 0
vtie_code0_q code0_q vss 0
vtie_cal_en_q cal_en_q vss 0

* enable at 1 us
venable enable_source vss pulse(0 {vdd} 1u 200p 200p 1 2)

* mixers: i gets the 5 uA offset and a 10 uA tone from 14 us, q no current
imixer_i inn_i inp_i dc 5u sin(5u 10u 100k 14u)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(en) v(clk) v(done_i) v(cal_en_i) v(cmp_i)
+ v(code5_i) v(code4_i) v(code3_i) v(code2_i) v(code1_i) v(code0_i)
tran 2n 36u
wrdata crosstalk.txt v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(en) v(clk) v(done_i) v(cal_en_i) v(cmp_i)
+ v(code5_i) v(code4_i) v(code3_i) v(code2_i) v(code1_i) v(code0_i)
.endc
.end
