ORIT channel: a 0.3 us en-low pulse in the middle of the search

.include benches/lib/channel_run.spice

* enable at 1 us through 50 Ohm, low from 3.6 to 3.9 us
* The pulse falls between the rising clk edges at 3.5 and 4.5 us, after the MSB trial is set
* at 3.5 us, so no edge of the logic sees en low. The search must still start again in full.
venable enable_source 0 pwl(0 0 1u 0 1.0002u {vdd} 3.6u {vdd} 3.6002u 0 3.9u 0 3.9002u {vdd})
renable enable_source en 50

* mixer: 5 uA offset
imixer inn inp dc 5u

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(done) v(cal_en) v(cmp) i(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 16u
wrdata glitch.txt v(outp) v(outn) v(en) v(done) v(cal_en) v(cmp) i(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
