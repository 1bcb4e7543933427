* ORIT baseband transimpedance channel
.include cells/core.spice
.include cells/bias.spice
.include cells/dac.spice
.include cells/comparator.spice

* outp and outn are the OTA's own outputs, which the comparator senses; fbp and fbn carry the
* feedback network and the CM sense. The level above joins each pair, so a loop-break bench
* can open the loop at the channel's pins.
.subckt channel inp inn outp outn fbp fbn iref en clk cal_en code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cmp vdd vss
xcore inp inn outp outn fbp fbn ib_ota ib_cmfb en trim4 trim3 trim2 trim1 trim0 vdd vss core
xbias iref en ib_ota ib_cmfb ib_dac vdd vss bias
xdac inp inn code5 code4 code3 code2 code1 code0 ib_dac en cal_en vdd vss dac
xcomparator outp outn clk cal_en cmp vdd vss comparator

* antenna diodes at the digital input pins, the kit's dpantenna (cathode on the NWell at vdd)
xantenna_en en vdd dpantenna w=0.78u l=0.78u
xantenna_clk clk vdd dpantenna w=0.78u l=0.78u
xantenna_cal_en cal_en vdd dpantenna w=0.78u l=0.78u
xantenna_code5 code5 vdd dpantenna w=0.78u l=0.78u
xantenna_code4 code4 vdd dpantenna w=0.78u l=0.78u
xantenna_code3 code3 vdd dpantenna w=0.78u l=0.78u
xantenna_code2 code2 vdd dpantenna w=0.78u l=0.78u
xantenna_code1 code1 vdd dpantenna w=0.78u l=0.78u
xantenna_code0 code0 vdd dpantenna w=0.78u l=0.78u
xantenna_trim4 trim4 vdd dpantenna w=0.78u l=0.78u
xantenna_trim3 trim3 vdd dpantenna w=0.78u l=0.78u
xantenna_trim2 trim2 vdd dpantenna w=0.78u l=0.78u
xantenna_trim1 trim1 vdd dpantenna w=0.78u l=0.78u
xantenna_trim0 trim0 vdd dpantenna w=0.78u l=0.78u
* and on the branches of en to the DAC and the bias block and of clk and cal_en to the comparator
xantenna_en_dac en vdd dpantenna w=0.78u l=0.78u
xantenna_en_bias en vdd dpantenna w=0.78u l=0.78u
xantenna_clk_comparator clk vdd dpantenna w=0.78u l=0.78u
xantenna_cal_en_comparator cal_en vdd dpantenna w=0.78u l=0.78u

.ends channel
