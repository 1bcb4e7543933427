ORIT offset DAC alone: mid-scale carry and output noise
.option gmin=1e-15

* supply, enable, search over
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vcal_en cal_en 0 0

* unit gate line: 10 uA sunk from ib, as the bias block does
iib ib 0 dc 10u ac 1
rib ib 0 10meg

* code bits
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* virtual grounds held at the nominal input common mode
vcm cm 0 {vdd/2 + 0.08}
vinp inp cm 0
vinn inn cm 0

* differential output current as a voltage, 1 V per A, for .noise
hsensep sensep 0 vinp 1
hsensen sensen 0 vinn 1

xdut inp inn code5 code4 code3 code2 code1 code0 ib en cal_en vdd vss dac

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
set solved = 0

* codes 0, 31, 32 and 63
foreach code 0 31 32 63
  set bits = $code
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = (floor($bits / 2) * 2 ne $bits) * $supply
    alter $source dc = $&level
    let half = floor($bits / 2)
    set bits = $&half
  end
  op
  let diff = (i(vinp) - i(vinn)) * 1e6
  if $code = 0
    set current_0 = $&diff
  end
  if $code = 31
    set current_31 = $&diff
  end
  if $code = 32
    set current_32 = $&diff
  end
  if $code = 63
    set current_63 = $&diff
  end
  let count = $solved + 1
  set solved = $&count
end

* One code step moves one unit from inn to inp, so an LSB is 1 uA of differential current.
let lsb = ($current_63 - $current_0) / 63
let dnl = ($current_32 - $current_31) / lsb - 1
let dnl_mag = abs(dnl)
if $solved = 4
  if lsb > 0.5
    echo "lsb_ua = $&lsb"
    echo "carry_dnl_lsb = $&dnl"
    echo "carry_dnl_mag_lsb = $&dnl_mag"
  end
end

* output noise at code 63, where the gate line's share is largest
* It is given as the channel counts input noise, half the difference of the two currents.
noise v(sensep, sensen) iib lin 1 100k 100k
if length(onoise_spectrum) = 1
  let noise_pa = onoise_spectrum * 0.5e12
  echo "noise_code63_pa = $&noise_pa"
end
.endc
.end
