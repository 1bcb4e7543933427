DAC noise at the code that cancels the mixer offset and at the top of the range
.option gmin=1e-15

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u ac 1
rref vdd iref 10meg
ven en 0 {vdd}
vcal_en cal_en 0 0

* after done: en high, cal_en low, gate-line filter in circuit
xdut inp inn code5 code4 code3 code2 code1 code0 ib_dac en cal_en vdd vss dac
xbias iref en ib_ota ib_cmfb ib_dac vdd vss bias

* core loads on the bias outputs
xmloadota ib_ota ib_ota vss vss sg13_lv_nmos w=4u l=2u ng=2
xmloadcmfb ib_cmfb ib_cmfb vss vss sg13_lv_nmos w=4u l=2u ng=2

* code 21
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 {vdd}
vc0 code0 0 {vdd}

* virtual grounds held at the nominal input common mode
vinp inp 0 {vdd/2 + 0.08}
vinn inn 0 {vdd/2 + 0.08}

* (I(inp) - I(inn)) / 2 as a voltage, 1 V per A
hdiff diff 0 poly(2) vinp vinn 0 0.5 -0.5
rdiff diff 0 1g

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply

* code 21, then code 32, where the bias line nearly cancels
noise v(diff) iref dec 10 1k 10meg
setplot noise1
let at_21 = onoise_spectrum[20]
set at_21 = $&at_21
alter vc5 dc = $supply
alter vc3 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
noise v(diff) iref dec 10 1k 10meg
setplot noise3
let at_32 = onoise_spectrum[20]
set at_32 = $&at_32
let frequency_check = frequency[20]
set frequency_check = $&frequency_check

* code 63, the end of the range
alter vc4 dc = $supply
alter vc3 dc = $supply
alter vc2 dc = $supply
alter vc1 dc = $supply
alter vc0 dc = $supply
noise v(diff) iref dec 10 1k 10meg
setplot noise5
let at_63 = onoise_spectrum[20]
let at_21 = $at_21
let at_32 = $at_32
let frequency_check = $frequency_check
let end_pa = at_63 * 1e12
echo "dac_noise_end_pa = $&end_pa"

* the line's share grows as the square of the distance from mid-scale
let total_pa = at_21 * 1e12
let units_pa = sqrt(at_32^2 - (at_21^2 - at_32^2) * 0.25 / 110) * 1e12
let line_pa = sqrt((at_21^2 - at_32^2) * 110.25 / 110) * 1e12
let frequency_khz = frequency_check / 1000
echo "dac_noise_pa = $&total_pa"
echo "dac_noise_units_pa = $&units_pa"
echo "dac_noise_line_pa = $&line_pa"
echo "dac_noise_frequency_khz = $&frequency_khz"
.endc
.end
