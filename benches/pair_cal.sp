ORIT I/Q pair: both offset calibrations at once from one clock, on a supply network

.include benches/lib/pair_bench.spice

* drivers after the pair
.include benches/lib/pair_clocks.spice
.include benches/lib/pair_drivers.spice
xdrivers clk en rst_n cmp_i cmp_q
+ code5_i code4_i code3_i code2_i code1_i code0_i cal_en_i done_i
+ code5_q code4_q code3_q code2_q code1_q code0_q cal_en_q done_q vdd vss pair_drivers

* enable at 1 us
venable enable_source vss pulse(0 {vdd} 1u 200p 200p 1 2)

* mixers: opposite offsets, so the two searches flip different bits at the same edges
imixer_i inn_i inp_i dc 5u
imixer_q inn_q inp_q dc -5u

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(en) v(vdd) v(vss) i(vsupply)
+ v(done_i) v(cal_en_i) v(cmp_i) v(code5_i) v(code4_i) v(code3_i) v(code2_i) v(code1_i) v(code0_i)
+ v(done_q) v(cal_en_q) v(cmp_q) v(code5_q) v(code4_q) v(code3_q) v(code2_q) v(code1_q) v(code0_q)
tran 2n 13u
wrdata pair_cal.txt v(outp_i) v(outn_i) v(outp_q) v(outn_q) v(en) v(vdd) v(vss) i(vsupply)
+ v(done_i) v(cal_en_i) v(cmp_i) v(code5_i) v(code4_i) v(code3_i) v(code2_i) v(code1_i) v(code0_i)
+ v(done_q) v(cal_en_q) v(cmp_q) v(code5_q) v(code4_q) v(code3_q) v(code2_q) v(code1_q) v(code0_q)
.endc
.end
