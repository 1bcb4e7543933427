ORIT channel: calibration after enable

.include benches/lib/channel_run.spice

* mixer: 5 uA offset
imixer inn inp dc 5u

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(done) v(cal_en) v(cmp) i(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 13u
wrdata calibration.txt v(outp) v(outn) v(en) v(done) v(cal_en) v(cmp) i(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* early and late device of the channel, as in benches/precal.sp
let early = @n.xdut.xbias.xmeninvn.nsg13_lv_nmos[delvto] * 1e3
let late = @n.xdut.xcomparator.xmin1.nsg13_lv_nmos[delvto] * 1e3
echo "early_dvth_mv = $&early"
echo "late_dvth_mv = $&late"
.endc
.end
