ORIT bias block output currents against the reference

xdut iref en ib_ota ib_cmfb ib_dac vdd 0 bias

* supply and enable
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50

* reference current
iref vdd irefsource 10u
rref vdd irefsource 10meg
vmeasref irefsource iref 0

* loads at the levels of the pins they stand for
* ib_ota near 0.5 V and ib_cmfb near 0.45 V, as the core's bias diodes hold them; ib_dac from
* a diode of the DAC's own size, near vdd - 0.45 V
vmeasota ib_ota otaload 0
xotaload otaload otaload 0 0 sg13_lv_nmos w=1.5u l=2u
vmeascmfb ib_cmfb cmfbload 0
xcmfbload cmfbload cmfbload 0 0 sg13_lv_nmos w=2.5u l=2u
vmeasdac dacload ib_dac 0
xdacload dacload dacload vdd vdd sg13_lv_pmos w=24u l=4u ng=20

.control
set num_threads=1
save vdd ib_ota ib_cmfb ib_dac iref i(vmeasref) i(vmeasota) i(vmeascmfb) i(vmeasdac)
op

* every output mirrors iref one to one
let reference = i(vmeasref)
let ota = i(vmeasota)
let cmfb = i(vmeascmfb)
let dac = i(vmeasdac)
if reference > 1u
  let error_ota = 100 * abs(ota / reference - 1)
  let error_cmfb = 100 * abs(cmfb / reference - 1)
  let error_dac = 100 * abs(dac / reference - 1)
  let worst = error_ota
  if error_cmfb > worst
    let worst = error_cmfb
  end
  if error_dac > worst
    let worst = error_dac
  end
  let iref_ua = reference * 1e6
  let ota_ua = ota * 1e6
  let cmfb_ua = cmfb * 1e6
  let dac_ua = dac * 1e6
  let level_ota = v(ib_ota)
  let level_cmfb = v(ib_cmfb)
  let level_dac = v(vdd) - v(ib_dac)
  echo "iref_ua = $&iref_ua"
  echo "ib_ota_ua = $&ota_ua"
  echo "ib_cmfb_ua = $&cmfb_ua"
  echo "ib_dac_ua = $&dac_ua"
  echo "ib_ota_v = $&level_ota"
  echo "ib_cmfb_v = $&level_cmfb"
  echo "ib_dac_below_vdd_v = $&level_dac"
  echo "ratio_error_pct = $&worst"
end
.endc
