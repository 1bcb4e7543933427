ORIT core transimpedance, core alone

.include cells/core.spice
xcore inp inn outp outn outp outn ib_ota ib_cmfb en trim4 trim3 trim2 trim1 trim0 vdd 0 core

* supply and enable
vsup vdd 0 {vdd}
ven en 0 {vdd}

* transimpedance trim at mid-code 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* bias currents as the bias block gives them
iota vdd ib_ota 10u
icmfb vdd ib_cmfb 10u

* DAC at mid-scale
idacp vdd inp 15.75u
idacn vdd inn 15.75u

* mixer source, 5 uA offset into inp
imix inn inp dc 5u ac 1
rmix inp inn 2k
cmix inp inn 20p

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* operating-point guess on the pins alone, since the drawn core has no inner nodes
.nodeset v(ib_ota)=0.5 v(ib_cmfb)=0.45 v(outp)={vdd/2-0.03} v(outn)={vdd/2-0.03} v(inp)={vdd/2+0.05} v(inn)={vdd/2+0.05}

.control
set num_threads=1
option gmin=1e-15
ac dec 10 10k 1meg
let zt = db(v(outp)-v(outn))
meas ac zt_100k find zt at=100k
if zt_100k > 0
  echo "zt_db = $&zt_100k"
end
.endc
