* ORIT baseband transimpedance channel
.include cells/core.spice

.subckt channel inp inn outp outn iref en clk cal_en code5 code4 code3 code2 code1 code0 cmp vdd vss
* the OTA outputs and the feedback side are separate core pins, joined here
xcore inp inn outp outn outp outn ib_ota ib_cmfb en vdd vss core
xbias iref en ib_ota ib_cmfb ib_dac vdd vss bias
xdac inp inn code5 code4 code3 code2 code1 code0 ib_dac en cal_en vdd vss dac
xcomparator outp outn clk cal_en cmp vdd vss comparator

* wire load estimates
* The core's own wiring comes from its extraction. These stand for the routes between
* the blocks, which are not drawn: the DAC and the mixer reach the virtual grounds from
* outside the core, and the comparator sits beside it, so these nets run about 100 um.
cwire_inp inp vss 20f
cwire_inn inn vss 20f
cwire_outp outp vss 15f
cwire_outn outn vss 15f
cwire_ota ib_ota vss 10f
cwire_cmfb ib_cmfb vss 10f
cwire_dac ib_dac vss 10f
.ends channel
