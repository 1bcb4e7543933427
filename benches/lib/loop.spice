* channel loop gain, differential and common mode, for the loop decks

* device under test: the channel at code 21 with its comparator idle, its OTA outputs
* (drivep, driven) and feedback pins (outp, outn) apart
.include cells/channel.spice
xdut inp inn drivep driven outp outn iref en clock_idle cal_en_idle code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 channel
iref vdd iref 10u
rref vdd iref 10meg
vclock_idle clock_idle 0 0
vcal_en_idle cal_en_idle 0 0
vcode5 code5 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 {vdd}
vcode1 code1 0 0
vcode0 code0 0 {vdd}

* transimpedance trim, mid-code 16 unless the deck sets trim after its include
.param trim=16
vtrim4 trim4 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim - 2*floor(trim/2))}

* operating point, as in benches/lib/channel_fixed.spice
.option rshunt=1e14
.nodeset v(inp)={vdd/2+0.08} v(inn)={vdd/2+0.08} v(outp)={vdd/2} v(outn)={vdd/2}

* loop break: series voltage and shunt current injection at each output
vbreakp outp drivep dc 0 ac {vinject}
vbreakn outn driven dc 0 ac {vinject*vsign}
iinjectp 0 drivep dc 0 ac {iinject}
iinjectn 0 driven dc 0 ac {iinject*vsign}
.param vinject=1 iinject=0 vsign=-1

* supply and enable
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50

* mixer source, 5 uA offset into inp
imix inn inp dc 5u
rmix inp inn 2k
cmix inp inn 20p

* next-stage load
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
option gmin=1e-15

* trim code on the pins
op
let trim_code = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(vdd)
echo "trim_code = $&trim_code"
destroy all

* Middlebrook double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2)
ac dec 40 10k 1g
let tv = -(v(drivep) - v(driven))/(v(outp) - v(outn))
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 10k 1g
let iload = -(i(vbreakp) - i(vbreakn))
let ti = (2 - iload)/iload
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_mag = mag(tdm)
let tdm_deg = 180/pi*cph(tdm)
meas ac f_dm when tdm_mag=1 fall=1
meas ac ph_dm find tdm_deg at=f_dm
meas ac t_dm_low find tdm_mag at=10k
if f_dm > 0
  let pm = 180 + ph_dm
  let fc = f_dm/1e6
  echo "pm_deg = $&pm"
  echo "dm_crossover_mhz = $&fc"
end

alterparam vsign=1
alterparam vinject=1
alterparam iinject=0
reset
ac dec 40 10k 1g
let tv = -(v(drivep) + v(driven))/(v(outp) + v(outn))
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 10k 1g
let iload = -(i(vbreakp) + i(vbreakn))
let ti = (2 - iload)/iload
let tcm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tcm_mag = mag(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac f_cm when tcm_mag=1 fall=1
meas ac ph_cm find tcm_deg at=f_cm
meas ac t_cm_low find tcm_mag at=10k
if f_cm > 0
  let cmpm = 180 + ph_cm
  let fcm = f_cm/1e6
  echo "cm_pm_deg = $&cmpm"
  echo "cm_crossover_mhz = $&fcm"
end
.endc
