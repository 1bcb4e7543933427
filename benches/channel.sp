ORIT channel: calibration after enable, then a 100 kHz tone

.include benches/lib/channel_run.spice

* enable at 1 us through 50 Ohm
venable enable_source 0 pulse(0 {vdd} 1u 200p 200p 1 2)
renable enable_source en 50

* mixer: 5 uA offset, 10 uA tone from 14 us
imixer inn inp dc 5u sin(5u 10u 100k 14u)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(done) v(cal_en) v(cmp) i(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 36u
wrdata channel.txt v(outp) v(outn) v(en) v(done) v(cal_en) v(cmp) i(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.endc
.end
