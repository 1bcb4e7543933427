ORIT channel input-referred noise at the end codes

.include benches/lib/channel_fixed.spice

* supply and enable
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50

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
* The gate line must be quieter than the diode node feeding it, and the filter resistor
* must show its own thermal noise.
noise v(xdut.xdac.line) imix lin 1 100k 100k 1
let line_nv = onoise_spectrum * 1e9
let resistor_nv = onoise_n.xdut.xdac.xrfilter.nr1 * 1e9
set line_nv = $&line_nv
set resistor_nv = $&resistor_nv
destroy all
noise v(xdut.ib_dac) imix lin 1 100k 100k 1
let diode_nv = onoise_spectrum * 1e9
let line_nv = $line_nv
let resistor_nv = $resistor_nv
let filter_ratio = line_nv / diode_nv
echo "dac_line_nv = $&line_nv"
echo "dac_diode_node_nv = $&diode_nv"
echo "dac_filter_resistor_nv = $&resistor_nv"
echo "dac_filter_ratio = $&filter_ratio"

if filter_ratio < 0.6
  if resistor_nv > 3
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
