ORIT channel transimpedance at every trim code

.include benches/lib/channel_fixed.spice

* supply and enable
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50

* mixer source, 5 uA offset into inp
imix inn inp dc 5u ac 1
rmix inp inn 2k
cmix inp inn 20p

* switch check: a copy of the bit-4 switch with its source at the virtual ground's voltage, fed
* 1 uA, and one trim unit alone, both at the deck's corner
eswitch switch_source 0 inp 0 1
xswitch switch_drain 0 switch_source switch_source sg13_lv_pmos w=24u l=0.13u ng=4
iswitch switch_source switch_drain dc 1u
iunit 0 unit dc 1u
xunit unit 0 0 rppd w=0.5u l=19.6u b=11

.control
set num_threads=1
set numdgt=10
option gmin=1e-15

op
let supply = v(vdd)
set supply = $&supply
let switch_ohm = (v(switch_drain) - v(switch_source)) / 1u
let unit_kohm = v(unit) / 1u / 1e3
let switch_pct = switch_ohm / (unit_kohm * 1e3) * 100
let ground = v(inp)
echo "virtual_ground_v = $&ground"
echo "switch_ron_ohm = $&switch_ohm"
echo "unit_kohm = $&unit_kohm"
echo "switch_ron_pct = $&switch_pct"
destroy all
let zt = vector(32) * 0

* one operating point and one frequency a code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  set bits = $code
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4
    let level = (floor($bits / 2) * 2 ne $bits) * $supply
    alter $source dc = $&level
    let half = floor($bits / 2)
    set bits = $&half
  end
  ac lin 1 100k 100k
  let magnitude = mag(v(outp) - v(outn))
  set magnitude = "$&magnitude"
  destroy all
  let zt[$code] = $magnitude
end

* steps in percent of the lower code's transimpedance
let ratio = zt[1,31] / zt[0,30]
let step = (ratio - 1) * 100
let step_min = vecmin(step)
let step_max = vecmax(step)
let zt_low = 20 * log10(zt[0])
let zt_high = 20 * log10(zt[31])
let zt_mid = 20 * log10(zt[16])
let span_low = (zt[0] / zt[16] - 1) * 100
let span_high = (zt[31] / zt[16] - 1) * 100
print step
if vecmin(zt) > 0
  echo "step_min_pct = $&step_min"
  echo "step_max_pct = $&step_max"
  echo "zt_code0_db = $&zt_low"
  echo "zt_code16_db = $&zt_mid"
  echo "zt_code31_db = $&zt_high"
  echo "span_code0_pct = $&span_low"
  echo "span_code31_pct = $&span_high"
else
  echo "an ac run at some trim code gave no transimpedance"
end
.endc
