* whole channel with its logic and drivers, for the calibration transients

* channel first, drivers after it, so each device keeps its mismatch draw; its OTA outputs
* joined to its feedback pins
.include cells/channel.spice
xdut inp inn outp outn outp outn iref en clk cal_en code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 channel

* supplies, drivers on a bench supply of their own
vdd vdd 0 {vdd}
vdigital vdigital 0 {vdd}

* reference current
iref vdd iref 10u
rref vdd iref 10meg

* transimpedance trim at mid-code 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* mixer: source impedance; each deck adds its own current
rmixer inp inn 2k
cmixer inp inn 20p

* clock and reset through 50 Ohm; each deck drives en
vclock clock_source 0 pulse(0 {vdd} 0.5u 200p 200p 0.4998u 1u)
rclock clock_source clk 50
* A reset pulse, not a low start, so the asynchronous clear sees an edge
vreset reset_source 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 150n 0 150.2n {vdd})
rreset reset_source rst_n 50

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

.include benches/lib/drivers.spice
xdrivers clk en rst_n cmp code5 code4 code3 code2 code1 code0 cal_en done vdigital 0 drivers
