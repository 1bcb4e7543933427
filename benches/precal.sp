ORIT channel offset and DAC steps before calibration

* channel first, bench sources after it, so each device keeps its mismatch draw
.include cells/channel.spice
xdut inp inn outp outn iref en clock_idle cal_en_idle code5 code4 code3 code2 code1 code0 cmp vdd 0 channel

* supply, enable and reference current
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50
iref vdd iref 10u
rref vdd iref 10meg

* comparator idle
vclock_idle clock_idle 0 0
vcal_en_idle cal_en_idle 0 0

* code and source at each point of a DC sweep of vpoint
* Points 0 to 8 are codes 0 1 2 4 8 16 32 31 63 with the 5 uA source, and point 9 is code 32
* without it. One sweep lets each point start from the last one's solution.
vpoint point 0 0
bcode code 0 v = pwl(v(point), 0,0, 1,1, 2,2, 3,4, 4,8, 5,16, 6,32, 7,31, 8,63, 9,32)
bcode5 code5 0 v = {vdd} * (floor(v(code) / 32 + 0.01) - 2 * floor(v(code) / 64 + 0.01))
bcode4 code4 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
bcode3 code3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
bcode2 code2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bcode1 code1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bcode0 code0 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))

* mixer source, 5 uA offset into inp
bmix inn inp i = v(point) < 8.5 ? 5u : 0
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

* early and late device of the channel
* The core's devices are renumbered once it is extracted, so the early device is the bias
* block's first. [vth] moves with each device's bias, which differs from bench to bench;
* [delvto] is the drawn threshold shift itself.
let early = @n.xdut.xbias.xmeninvn.nsg13_lv_nmos[delvto] * 1e3
let late = @n.xdut.xcomparator.xmin1.nsg13_lv_nmos[delvto] * 1e3
echo "early_dvth_mv = $&early"
echo "late_dvth_mv = $&late"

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
.endc
