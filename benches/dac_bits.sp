DAC bit currents and mid-scale DNL
.option gmin=1e-15

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u
rref vdd iref 10meg
ven en 0 {vdd}

xdut inp inn code5 code4 code3 code2 code1 code0 ib_dac en vss vdd vss dac
xbias iref en ib_ota ib_cmfb ib_dac vdd vss bias

* core loads on the bias outputs
xmloadota ib_ota ib_ota vss vss sg13_lv_nmos w=4u l=2u ng=2
xmloadcmfb ib_cmfb ib_cmfb vss vss sg13_lv_nmos w=4u l=2u ng=2

* code bits
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* virtual grounds held at the nominal input common mode
vinp inp 0 {vdd/2 + 0.08}
vinn inn 0 {vdd/2 + 0.08}

.control
set num_threads=1
save vdd i(vinp) i(vinn)
op
let supply = v(vdd)
set supply = $&supply

* differential current at each code, kept in order in a list
set diffs = ( )
foreach code 0 1 2 4 8 16 32 31 63
  set bits = $code
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = (floor($bits / 2) * 2 ne $bits) * $supply
    alter $source dc = $&level
    let half = floor($bits / 2)
    set bits = $&half
  end
  op
  let diff = (i(vinp) - i(vinn)) * 1e6
  set diffs = ( $diffs $&diff )
end

* bit k adds its group current to inp when high and to inn when low
set index = 2
foreach bit 0 1 2 3 4 5
  let current = ($diffs[$index] - $diffs[1]) / 2
  echo "dac_bit{$bit}_ua = $&current"
  let next = $index + 1
  set index = $&next
end

let lsb = ($diffs[9] - $diffs[1]) / 63
let dnl = ($diffs[7] - $diffs[8]) / lsb - 1
echo "dac_lsb_ua = $&lsb"
echo "dac_dnl_mid_lsb = $&dnl"
.endc
.end
