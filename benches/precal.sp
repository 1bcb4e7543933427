ORIT channel offset and DAC steps before calibration

* channel first, bench sources after it, so each device keeps its mismatch draw
.include cells/channel.spice
xdut inp inn outp outn outp outn iref en clock_idle cal_en_idle code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 channel

* supply, enable and reference current
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
iref vdd iref 10u
rref vdd iref 10meg

* transimpedance trim at mid-code 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* comparator idle
vclock_idle clock_idle 0 0
vcal_en_idle cal_en_idle 0 0

* code and source at each point of a DC sweep of vpoint
* Points 0 to 8 are codes 0 1 2 4 8 16 32 31 63 with the 5 uA source, and point 9 is code 32
* without it. One sweep lets each point start from the last one's solution, and bits that
* move linearly between points let Newton follow them.
vpoint point 0 0
bcode5 code5 0 v = {vdd} * pwl(v(point), 0,0, 5,0, 6,1, 7,0, 8,1, 9,1)
bcode4 code4 0 v = {vdd} * pwl(v(point), 0,0, 4,0, 5,1, 6,0, 7,1, 8,1, 9,0)
bcode3 code3 0 v = {vdd} * pwl(v(point), 0,0, 3,0, 4,1, 5,0, 6,0, 7,1, 8,1, 9,0)
bcode2 code2 0 v = {vdd} * pwl(v(point), 0,0, 2,0, 3,1, 4,0, 6,0, 7,1, 8,1, 9,0)
bcode1 code1 0 v = {vdd} * pwl(v(point), 0,0, 1,0, 2,1, 3,0, 6,0, 7,1, 8,1, 9,0)
bcode0 code0 0 v = {vdd} * pwl(v(point), 0,0, 1,1, 2,0, 6,0, 7,1, 8,1, 9,0)

* mixer source, 5 uA offset into inp
bmix inn inp i = pwl(v(point), 0,5u, 8,5u, 9,0)
rmix inp inn 2k
cmix inp inn 20p

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* operating point, as in benches/lib/channel_fixed.spice
.option rshunt=1e14
.nodeset v(inp)={vdd/2+0.08} v(inn)={vdd/2+0.08} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
option gmin=1e-15
dc vpoint 0 9 1

* The output common mode stays within 0.2 V of vdd/2 unless the channel sits in its dead state.
let common = abs(v(outp) + v(outn) - v(vdd))
if maximum(common) > 0.4
  echo "Error: the channel is not at its operating point"
end
let out = (v(outp) - v(outn)) * 1e3

let offset = out[6]
let magnitude = abs(offset)
let own = out[9]
echo "offset_mv = $&offset"
echo "offset_mag_mv = $&magnitude"
echo "own_offset_mv = $&own"
set index = 1
foreach bit 0 1 2 3 4 5
  let step = out[$index] - out[0]
  echo "step{$bit}_mv = $&step"
  let next = $index + 1
  set index = $&next
end
let lsb = (out[8] - out[0]) / 63
let dnl = (out[6] - out[7]) / lsb - 1
let dnl_magnitude = abs(dnl)
echo "lsb_mv = $&lsb"
echo "dnl_mid_lsb = $&dnl"
echo "dnl_mid_mag_lsb = $&dnl_magnitude"

* output noise at the strobes, for the model
* From .noise at code 32 with the source, 1 kHz to 100 MHz, which takes in the flicker noise
* that moves within one search and everything the comparator's input can follow. cal_en stays
* low: with it high, Newton found no operating point on 16 of 80 mismatch samples. At code 32
* the DAC's gate line adds almost nothing either way (0.0851 mV both ways at ss_cold).
alter vpoint dc = 6
alter vpoint ac = 1
noise v(outp,outn) vpoint dec 10 1k 100meg
setplot noise2
let output_noise = onoise_total * 1e3
echo "output_noise_mv = $&output_noise"
.endc
