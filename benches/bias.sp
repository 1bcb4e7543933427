Bias distribution into core and DAC loads
.option gmin=1e-15 method=gear reltol=1e-4

* bias supply, reference and enable
vddb vddb 0 {vdd}
vss vss 0 0
vddr vddr 0 {vdd}
iref vddr iref dc 10u
rref vddr iref 10meg
ven enable 0 pulse(0 {vdd} 1u 200p 200p 4u 10u)
ren enable en 50

xbias iref en ib_ota ib_cmfb ib_dac vddb vss bias

* core diodes, 10 uA at gm/ID about 10
vmota ib_ota ota_diode 0
xmdiodeota ota_diode ota_diode vss vss sg13_lv_nmos w=4u l=2u ng=2
vmcmfb ib_cmfb cmfb_diode 0
xmdiodecmfb cmfb_diode cmfb_diode vss vss sg13_lv_nmos w=4u l=2u ng=2

* DAC at code 21 with its own supply
vdda vdda 0 {vdd}
vmdac dac_ib ib_dac 0
xdac inp inn code5 code4 code3 code2 code1 code0 dac_ib en vss vdda vss dac
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 {vdd}
vc0 code0 0 {vdd}
vinp inp 0 {vdd/2 + 0.08}
vinn inn 0 {vdd/2 + 0.08}

* second bias for the compliance sweeps
vddc vddc 0 {vdd}
irefc vddc irefc dc 10u
rrefc vddc irefc 10meg
xbiasc irefc vddc outota outcmfb outdac vddc vss bias
vout outota 0 0.45
vcmfbout outcmfb outota 0
vdacout outdac 0 {vdd - 0.55}

.control
set num_threads=1
op
set supply = $&v(vddb)

* en low to 1 us, high to 5.2 us, then low again
save vddb ib_dac enable i(vddb) i(vddr) i(vmota) i(vmcmfb) i(vmdac) i(vdda)
tran 2n 5.8u
meas tran ota_on avg i(vmota) from=4.5u to=4.8u
meas tran cmfb_on avg i(vmcmfb) from=4.5u to=4.8u
meas tran dac_on avg i(vmdac) from=4.5u to=4.8u
meas tran idd_on avg i(vddb) from=4.5u to=4.8u
meas tran ota_off avg i(vmota) from=0.5u to=0.95u
meas tran cmfb_off avg i(vmcmfb) from=0.5u to=0.95u
meas tran dac_off avg i(vmdac) from=0.5u to=0.95u
meas tran idd_off avg i(vddb) from=0.5u to=0.95u
meas tran iref_on avg i(vddr) from=4.5u to=4.8u
meas tran iref_off avg i(vddr) from=0.5u to=0.95u
meas tran ota_off_late avg i(vmota) from=5.6u to=5.8u
meas tran dac_node avg v(ib_dac) from=4.5u to=4.8u
let ota_ua = ota_on * 1e6
let cmfb_ua = cmfb_on * 1e6
let dac_ua = dac_on * 1e6
let idd_on_ua = -(idd_on + iref_on) * 1e6
let idd_off_ua = -idd_off * 1e6
let iref_off_ua = -iref_off * 1e6
let leak_ua = (abs(ota_off) + abs(cmfb_off) + abs(dac_off)) * 1e6
echo "bias_ota_ua = $&ota_ua"
echo "bias_cmfb_ua = $&cmfb_ua"
echo "bias_dac_ua = $&dac_ua"
echo "bias_idd_on_ua = $&idd_on_ua"
echo "bias_idd_off_ua = $&idd_off_ua"
echo "bias_iref_off_ua = $&iref_off_ua"
echo "bias_out_off_ua = $&leak_ua"
echo "bias_dac_node_v = $&dac_node"

* release: every output within 1% of its on value
let ota_error = abs(i(vmota) - ota_on) / ota_on
let cmfb_error = abs(i(vmcmfb) - cmfb_on) / cmfb_on
let dac_error = abs(i(vmdac) - dac_on) / dac_on
let worst_error = ota_error
let worst_error = (cmfb_error gt worst_error) * cmfb_error + (cmfb_error le worst_error) * worst_error
let worst_error = (dac_error gt worst_error) * dac_error + (dac_error le worst_error) * worst_error
meas tran settled when worst_error = 0.01 fall=last from=1u to=4.8u
let release_ns = (settled - 1u) * 1e9
echo "bias_release_ns = $&release_ns"
let ota_after_ua = ota_off_late * 1e6
echo "bias_ota_after_off_ua = $&ota_after_ua"

* compliance of the PMOS outputs
save outota outdac i(vout) i(vcmfbout) i(vdacout) xbiasc.xpota xbiasc.xndac
+ @n.xbiasc.xmpota.nsg13_lv_pmos[vdss] @n.xbiasc.xmpotac.nsg13_lv_pmos[vdss]
+ @n.xbiasc.xmndac.nsg13_lv_nmos[vdss] @n.xbiasc.xmndacc.nsg13_lv_nmos[vdss]
dc vout 0.3 0.6 0.01
let source = -i(vout)
let change = (maximum(source) - minimum(source)) / abs(source[15]) * 100
let mirror = $supply - v(xbiasc.xpota) - abs(@n.xbiasc.xmpota.nsg13_lv_pmos[vdss])
let cascode = v(xbiasc.xpota) - v(outota) - abs(@n.xbiasc.xmpotac.nsg13_lv_pmos[vdss])
let margin = minimum(mirror)
let margin_c = minimum(cascode)
let margin = (margin_c lt margin) * margin_c + (margin_c ge margin) * margin
let margin_mv = margin * 1000
echo "bias_ota_change_pct = $&change"
echo "bias_ota_margin_mv = $&margin_mv"

* compliance of the DAC sink, vdd - 0.62 to vdd - 0.42
let low = $supply - 0.62
let high = $supply - 0.42
dc vdacout $&low $&high 0.01
let sink = i(vdacout)
let change = (maximum(sink) - minimum(sink)) / abs(sink[15]) * 100
let mirror = v(xbiasc.xndac) - abs(@n.xbiasc.xmndac.nsg13_lv_nmos[vdss])
let cascode = v(outdac) - v(xbiasc.xndac) - abs(@n.xbiasc.xmndacc.nsg13_lv_nmos[vdss])
let margin = minimum(mirror)
let margin_c = minimum(cascode)
let margin = (margin_c lt margin) * margin_c + (margin_c ge margin) * margin
let margin_mv = margin * 1000
echo "bias_dac_change_pct = $&change"
echo "bias_dac_margin_mv = $&margin_mv"
.endc
.end
