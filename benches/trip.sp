ORIT comparator trip point inside the channel, with the channel's clock and strobe timing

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
* cal_en is high from 0.5 us to 10.5 us, 10 strobes. Each rising edge in that time steps
* the code from 20 to 21, and it returns to 20 0.1 us after the strobe.
vcal_en cal_en_logic 0 pwl(0 0 0.5001u 0 0.5002u {vdd} 10.5001u {vdd} 10.5002u 0)
vcode0 code0_logic 0 pulse(0 {vdd} 0.5001u 100p 100p 0.5999u 1u 10)
xcal_ena cal_en_b cal_en_logic vdigital 0 sg13g2_inv_1
xcal_enb cal_en cal_en_b vdigital 0 sg13g2_inv_2
xcode0a code0_b code0_logic vdigital 0 sg13g2_inv_1
xcode0b code0 code0_b vdigital 0 sg13g2_inv_2
vcode5 code5 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 {vdd}
vcode1 code1 0 0

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* mixer: 5 uA offset plus the search's correction, 1 V of state per uA
bmixer inn inp i = 5u + 1u * (v(state) + v(nudge))
rmixer inp inn 2k
cmixer inp inn 20p

* successive approximation on the source offset
* 100 ns after each of the first eight strobes, the state moves by 2 uA, then 1 uA and so on,
* down when cmp says the output was above the trip point and up otherwise.
vwindow window 0 pulse(0 1 1.1u 10n 10n 80n 1u 8)
bstep stepsize 0 v = 2 * pow(0.5, floor((time - 1.05u) / 1u))
bsearch 0 state i = 1n / 90n * v(window) * v(stepsize) * (v(cmp) > {vdd/2} ? -1 : 1)
cstate state 0 1n
rstate state 0 1t

* decision time: for the last two strobes the source moves 0.15 uA, at least 1.3 mV at the
* output, to the side that cmp does not show, so each of them flips cmp
vnudging nudging 0 pwl(0 0 8.5u 0 8.5001u 1 10.5u 1 10.5001u 0)
bnudge nudge 0 v = v(nudging) * (v(cmp) > {vdd/2} ? -0.15 : 0.15)

* operating point, as in benches/lib/channel_fixed.spice
* The comparator's SR latch is bistable until the first strobe, and a metastable operating
* point there draws up to 20 uA through both NOR gates. A nodeset let Newton drift back to
* it, so the operating point is solved with the latch held at cmp low.
.option rshunt=1e14
.nodeset v(inp)={vdd/2+0.08} v(inn)={vdd/2+0.08} v(outp)={vdd/2} v(outn)={vdd/2}
.ic v(xdut.xcomparator.hold)=0 v(xdut.xcomparator.holdb)={vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(cal_en) v(cmp) i(vdd)
tran 2n 11u 0 20n
wrdata trip.txt v(outp) v(outn) v(clk) v(cal_en) v(cmp) i(vdd)
.endc

* kit cells, for runs outside signoff, which supplies them itself
.include sg13g2_stdcell.spice
.end
