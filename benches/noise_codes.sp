ORIT channel input-referred noise at the end codes

.include benches/lib/channel_fixed.spice

* supply and enable
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50

* rppd check: a resistor of the gate-line filter's geometry, alone, against an ideal one
* The filter inside the drawn DAC has no stable device names, so its own noise cannot be read.
* 0.1 uA makes v(rfilter) its resistance in units of 10 MOhm.
ifilter 0 rfilter dc 0.1u ac 1
xrfilter_check rfilter 0 0 rppd w=0.5u l=48.5u b=39
iideal 0 rideal dc 0 ac 1
rideal rideal 0 1k

* mixer source, its offset set per code below
imix inn inp dc 5u ac 1
* source resistance left out of the figure
rmix inp inn 2k noisy=0
cmix inp inn 20p

.control
set num_threads=1
option gmin=1e-15

op
let supply = v(vdd)
set supply = $&supply
destroy all
set worst = 0
set runs = 0

* Code 21 cancels 5 uA and a code step moves 1 uA between the inputs, so code c cancels
* (31.5 - c)/2 uA: +15.75 uA at code 0 and -15.75 uA at code 63.
foreach code 0 63
  set bits = $code
  foreach source vcode0 vcode1 vcode2 vcode3 vcode4 vcode5
    let level = (floor($bits / 2) * 2 ne $bits) * $supply
    alter $source dc = $&level
    let half = floor($bits / 2)
    set bits = $&half
  end
  let offset = (31.5 - $code) * 0.5e-6
  alter imix dc = $&offset
  noise v(outp,outn) imix lin 1 100k 100k 1
  let in_spot = inoise_spectrum * 1e12
  echo "in_code{$code}_pa = $&in_spot"
  if in_spot > 0
    let done_runs = $runs + 1
    set runs = $&done_runs
    if in_spot > $worst
      set worst = $&in_spot
    end
  end
  destroy all
end

* filter in circuit, at code 63
* The gate line must be quieter than the diode node feeding it.
noise v(xdut.xdac.line) imix lin 1 100k 100k 1
let line_nv = onoise_spectrum * 1e9
set line_nv = $&line_nv
destroy all
noise v(xdut.ib_dac) imix lin 1 100k 100k 1
let diode_nv = onoise_spectrum * 1e9
let line_nv = $line_nv
let filter_ratio = line_nv / diode_nv
echo "dac_line_nv = $&line_nv"
echo "dac_diode_node_nv = $&diode_nv"
echo "dac_filter_ratio = $&filter_ratio"
set filter_ratio = $&filter_ratio
destroy all

* the filter's resistor must make thermal noise, 4kTR at its own resistance
op
let filter_ohm = v(rfilter) / 0.1u
let filter_mohm = filter_ohm / 1e6
echo "dac_filter_resistor_mohm = $&filter_mohm"
set filter_ohm = $&filter_ohm
destroy all
noise v(rideal) iideal lin 1 100k 100k 1
let ideal = onoise_spectrum
set ideal = $&ideal
destroy all
noise v(rfilter) ifilter lin 1 100k 100k 1
let resistor_ratio = onoise_spectrum / ($ideal * sqrt($filter_ohm / 1000))
echo "dac_filter_resistor_noise_ratio = $&resistor_ratio"

if $filter_ratio < 0.6
  if resistor_ratio > 0.8
    if $runs = 2
      echo "in_end_pa = $worst"
    end
  else
    echo "the gate-line filter resistor shows no thermal noise"
  end
else
  echo "the gate-line filter is not in circuit"
end
.endc
.end
