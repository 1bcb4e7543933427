ORIT channel noise at 100 kHz, device by device

.include benches/lib/channel_fixed.spice

* supply and enable
vsup vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 50

* mixer source, 5 uA offset into inp; its resistance left out
imix inn inp dc 5u ac 1
rmix inp inn 2k noisy=0
cmix inp inn 20p

.control
set num_threads=1
option gmin=1e-15
noise v(outp,outn) imix lin 1 100k 100k 1
setplot noise1
print all
.endc
.end
