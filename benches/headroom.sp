ORIT channel operating point at its calibrated code, for the saturation margins

.include benches/lib/channel_fixed.spice

* supply and enable
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50

* mixer source, 5 uA offset into inp
imix inn inp dc 5u
rmix inp inn 2k
cmix inp inn 20p

.control
set num_threads=1
option gmin=1e-15

* code 22, on which the search ends with the 5 uA source
alterparam code=22
reset
op
.endc
.end
