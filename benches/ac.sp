ORIT channel transimpedance

.include benches/lib/channel_fixed.spice

* supply and enable
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50

* mixer source, 5 uA offset into inp
imix inn inp dc 5u ac 1
rmix inp inn 2k
cmix inp inn 20p

.control
set num_threads=1
option gmin=1e-15
ac dec 50 10k 100meg
let zt = db(v(outp)-v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt zt
meas ac zt_100k find zt at=100k
let zt_ref = zt_100k - 3
meas ac f3db when zt=zt_ref fall=1
if zt_100k > 0
  let bw = f3db/1e6
  echo "zt_db = $&zt_100k"
  echo "bw_mhz = $&bw"
end
.endc
