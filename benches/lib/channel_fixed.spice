* channel at a fixed code with its comparator idle, for the small-signal benches
* Include this first in a deck so each device keeps its mismatch draw. The OTA outputs are
* joined to the feedback pins here.
.include cells/channel.spice
xdut inp inn outp outn outp outn iref en clock_idle cal_en_idle code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 channel

* reference current
iref vdd iref 10u
rref vdd iref 10meg

* comparator idle
vclock_idle clock_idle 0 0
vcal_en_idle cal_en_idle 0 0

* DAC code, 21 by default: it cancels the 5 uA source offset
.param code=21
vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}

* transimpedance trim, mid-code 16 by default
.param trim=16
vtrim4 trim4 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim - 2*floor(trim/2))}

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* operating point
* On some mismatch samples the kit's models drove Newton to NaN on every node: a node held
* only by off devices leaves the matrix near singular at gmin 1e-15. 100 Tohm from each node
* to ground keeps it regular and moves no printed figure. The guess names ports only,
* because the core's inner nodes vanish once it is extracted.
.option rshunt=1e14
.nodeset v(inp)={vdd/2+0.08} v(inn)={vdd/2+0.08} v(outp)={vdd/2} v(outn)={vdd/2}
