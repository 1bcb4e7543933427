DAC output current against the input voltage
.option gmin=1e-15

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg
ven en 0 {vdd}

* core loads on the bias outputs
xmloadota ib_ota ib_ota vss vss sg13_lv_nmos w=4u l=2u ng=2
xmloadcmfb ib_cmfb ib_cmfb vss vss sg13_lv_nmos w=4u l=2u ng=2

xbias iref en ib_ota ib_cmfb ib_dac vdd vss bias
xdut inp inn code5 code4 code3 code2 code1 code0 ib_dac en cal_en vdd vss dac

* cal_en low: after done, centring halves on both sides
vcal_en cal_en 0 0

* code bits
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* virtual grounds held by the bench
vcm cm 0 {vdd/2 + 0.08}
vinp inp cm 0
vinn inn cm 0

.control
set num_threads=1
save vdd cm i(vinp) i(vinn) xdut.drain0 xdut.drain1 xdut.drain2 xdut.drain3 xdut.drain4 xdut.drain5
op
let supply = v(vdd)
set supply = $&supply
set worst_switch = 0
set worst_change = 0
set swept = 0

* virtual grounds 0.1 V either side of vdd/2 + 80 mV, the middle point 10
* The 0.1 V covers the output common mode anywhere the start-up row allows.
let low = $supply / 2 - 0.02
let high = $supply / 2 + 0.18
set low = $&low
set high = $&high

* codes 0, 21 and 63
foreach code 0 21 63
  set bits = $code
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = (floor($bits / 2) * 2 ne $bits) * $supply
    alter $source dc = $&level
    let half = floor($bits / 2)
    set bits = $&half
  end
  dc vcm $low $high 0.01
  let diff = (i(vinp) - i(vinn)) * 1e6
  let common = (i(vinp) + i(vinn)) * 1e6
  let diff_mid = diff[10]
  let common_mid = common[10]
  echo "dac_diff_code{$code}_ua = $&diff_mid"
  echo "dac_common_code{$code}_ua = $&common_mid"
  let change = (maximum(diff) - minimum(diff)) / abs(diff_mid) * 100
  if change > $worst_change
    set worst_change = $&change
  end
  if $code = 21
    echo "dac_diff_change_pct = $&change"
    echo "dac_common_ua = $&common_mid"
  end
  foreach bit 0 1 2 3 4 5
    let switch = v(xdut.drain{$bit}) - v(cm)
    let highest = maximum(switch)
    if highest > $worst_switch
      set worst_switch = $&highest
    end
  end
  let swept_codes = $swept + 1
  set swept = $&swept_codes
end

let switch_mv = $worst_switch * 1000
echo "dac_switch_vds_mv = $&switch_mv"
if $swept = 3
  echo "dac_compliance_pct = $worst_change"
end

* centring step at code 32 and vdd/2 + 80 mV: cal_en high sends both halves to inn
* Near mid-scale the step barely depends on the filter bypass, which cal_en also closes.
alter vc5 dc = $supply
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vcm dc = $supply / 2 + 0.08
op
let after_done = (i(vinp) - i(vinn)) * 1e6
set after_done = $&after_done
alter vcal_en dc = $supply
op
let during_search = (i(vinp) - i(vinn)) * 1e6
let centring = during_search - $after_done
echo "dac_centring_ua = $&centring"
.endc
.end
