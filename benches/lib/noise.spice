* channel input-referred noise, for the noise decks

.include benches/lib/channel_fixed.spice

* supply and enable
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50

* rppd check: one Rf unit fed 1 uA, so v(rcheck) reads its resistance in MOhm
icheck 0 rcheck dc 1u ac 1
xrcheck rcheck 0 0 rppd w=2u l=19.95u b=0
iideal 0 rideal dc 0 ac 1
rideal rideal 0 1k

* mixer source, 5 uA offset into inp
imix inn inp dc 5u ac 1
* source resistance left out of the figure
rmix inp inn 2k noisy=0
cmix inp inn 20p

.control
set num_threads=1
option gmin=1e-15

* DAC gate-line filter in circuit, as after done
noise v(xdut.xdac.line) imix lin 1 100k 100k 1
let line_nv = onoise_spectrum * 1e9
set line_nv = $&line_nv
destroy all
noise v(xdut.ib_dac) imix lin 1 100k 100k 1
let filter_ratio = $line_nv / (onoise_spectrum * 1e9)
set filter_ratio = $&filter_ratio
destroy all

noise v(outp,outn) imix lin 1 100k 100k 1
let in_spot = inoise_spectrum*1e12
set in_spot = $&in_spot
destroy all

* rppd thermal noise check
* The feedback resistors sit inside the drawn core, whose extracted devices have no stable
* names, so one Rf unit of the same size is checked on its own against an ideal 1 kOhm
* at the same temperature, scaled by the square root of the resistance ratio.
op
let rcheck_ohm = v(rcheck)/1u
set rcheck_ohm = $&rcheck_ohm
let trim_code = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(vdd)
echo "trim_code = $&trim_code"
destroy all
noise v(rideal) iideal lin 1 100k 100k 1
let ideal = onoise_spectrum
set ideal = $&ideal
destroy all
noise v(rcheck) icheck lin 1 100k 100k 1
let check_ratio = onoise_spectrum / ($ideal * sqrt($rcheck_ohm / 1000))
set check_ratio = $&check_ratio

echo "dac_filter_ratio = $filter_ratio"
echo "rppd_noise_ratio = $check_ratio"
if $filter_ratio < 0.6
  if $check_ratio > 0.8
    echo "in_pa = $in_spot"
  else
    echo "rppd shows no thermal noise"
  end
else
  echo "the DAC gate-line filter is not in circuit"
end

* spectrum for the datasheet
destroy all
noise v(outp,outn) imix dec 10 1k 100meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
