DAC gate line when the filter bypass opens after the search
.option gmin=1e-15 method=gear reltol=1e-4

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg

* en at 0.2 us; cal_en over the search, 2.5 to 8.5 us after en, through 50 ohm
ven enable 0 pwl(0 0 0.2u 0 0.2002u {vdd})
ren enable en 50
vcal_en cal_enable 0 pwl(0 0 2.7u 0 2.7002u {vdd} 8.7u {vdd} 8.7002u 0)
rcal_en cal_enable cal_en 50

xdut inp inn code5 code4 code3 code2 code1 code0 ib_dac en cal_en vdd vss dac
xbias iref en ib_ota ib_cmfb ib_dac vdd vss bias

* core loads on the bias outputs
xmloadota ib_ota ib_ota vss vss sg13_lv_nmos w=4u l=2u ng=2
xmloadcmfb ib_cmfb ib_cmfb vss vss sg13_lv_nmos w=4u l=2u ng=2

* code 63
vc5 code5 0 {vdd}
vc4 code4 0 {vdd}
vc3 code3 0 {vdd}
vc2 code2 0 {vdd}
vc1 code1 0 {vdd}
vc0 code0 0 {vdd}

* virtual grounds held at the nominal input common mode
vinp inp 0 {vdd/2 + 0.08}
vinn inn 0 {vdd/2 + 0.08}

.control
set num_threads=1
save vdd i(vinp) i(vinn) xdut.line ib_dac

* Every unit moves by the same fraction, so the total current shows it, and the centring
* halves, which change sides at done, leave the total alone.
tran 5n 11.7u
let total = (i(vinp) + i(vinn)) * 1e6
meas tran before find total at=8.69u
meas tran after_1us find total at=9.7u
meas tran after_3us find total at=11.7u
meas tran line_before find v(xdut.line) at=8.69u
meas tran line_after find v(xdut.line) at=8.8u
let shift_1us = (after_1us / before - 1) * 100
let shift_3us = (after_3us / before - 1) * 100
let line_step = (line_after - line_before) * 1000
set before = $&before
set shift_1us = $&shift_1us
set shift_3us = $&shift_3us
set line_step = $&line_step
let supply = v(vdd)[0]
set supply = $&supply

* settled after done: the operating point with en high and cal_en low
alter vcal_en dc = 0
alter ven dc = $supply
op
let total = (i(vinp) + i(vinn)) * 1e6
let shift_settled = (total / $before - 1) * 100
let line_drop = (v(xdut.line) - v(ib_dac)) * 1000
let shift_1us = $shift_1us
let shift_3us = $shift_3us
let line_step = $line_step

* at the end codes the differential current moves by 31.5 uA times the shift, in 1 uA steps
let worst = abs(shift_1us)
if abs(shift_3us) > worst
  let worst = abs(shift_3us)
end
if abs(shift_settled) > worst
  let worst = abs(shift_settled)
end
let end_code_lsb = worst * 31.5 / 100
echo "dac_bypass_line_step_mv = $&line_step"
echo "dac_line_drop_mv = $&line_drop"
echo "dac_bypass_shift_1us_pct = $&shift_1us"
echo "dac_bypass_shift_3us_pct = $&shift_3us"
echo "dac_bypass_shift_settled_pct = $&shift_settled"
echo "dac_bypass_end_code_lsb = $&end_code_lsb"
.endc
.end
