ORIT channel step response at the strobes, with the channel's clock and cal_en

* channel first, bench sources after it, so each device keeps its mismatch draw
.include cells/channel.spice
xdut inp inn outp outn outp outn iref en clk cal_en code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 channel

* supplies, buffers on a bench supply of their own
vdd vdd 0 {vdd}
vdigital vdigital 0 {vdd}

* reference current
iref vdd iref 10u
rref vdd iref 10meg

* transimpedance trim at mid-code 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* clock and enable through 50 Ohm, as in the channel bench, but enabled from the start
vclock clock_source 0 pulse(0 {vdd} 0.5u 200p 200p 0.4998u 1u)
rclock clock_source clk 50
venable enable_source 0 {vdd}
renable enable_source en 50

* logic levels, 100 ps after the rising edges, into kit buffers as from orit_cal
* cal_en rises with the code at mid-scale, as at the start of the search, and the code steps
* from 32 to 16 two periods later, the first step of a search that finds the output positive.
* The last strobe, 2.5 us after the step, stands for the settled level.
vcal_en cal_en_logic 0 pwl(0 0 0.5001u 0 0.5002u {vdd})
vcode5 code5_logic 0 pwl(0 {vdd} 2.5001u {vdd} 2.5002u 0)
vcode4 code4_logic 0 pwl(0 0 2.5001u 0 2.5002u {vdd})
xcal_ena cal_en_b cal_en_logic vdigital 0 sg13g2_inv_1
xcal_enb cal_en cal_en_b vdigital 0 sg13g2_inv_2
xcode5a code5_b code5_logic vdigital 0 sg13g2_inv_1
xcode5b code5 code5_b vdigital 0 sg13g2_inv_4
xcode4a code4_b code4_logic vdigital 0 sg13g2_inv_1
xcode4b code4 code4_b vdigital 0 sg13g2_inv_4
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* mixer: 5 uA offset
imixer inn inp 5u
rmixer inp inn 2k
cmixer inp inn 20p

* operating point, as in benches/trip.sp
.option rshunt=1e14
.nodeset v(inp)={vdd/2+0.08} v(inn)={vdd/2+0.08} v(outp)={vdd/2} v(outn)={vdd/2}
.ic v(xdut.xcomparator.hold)=0 v(xdut.xcomparator.holdb)={vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(cal_en)
tran 2n 5.05u 0 20n
wrdata step.txt v(outp) v(outn) v(clk) v(cal_en)
.endc

* kit cells, for runs outside signoff, which supplies them itself
.include sg13g2_stdcell.spice
.end
