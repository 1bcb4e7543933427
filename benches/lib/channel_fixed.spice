* channel at a fixed code with its comparator idle, for the small-signal benches
* Include this first in a deck so each device keeps its mismatch draw.
.include cells/channel.spice
xdut inp inn outp outn iref en clock_idle cal_en_idle code5 code4 code3 code2 code1 code0 cmp vdd 0 channel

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

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* operating-point guess
* The start-up path leaves Newton a second, dead solution to wander to.
.nodeset v(xdut.ib_ota)=0.5 v(xdut.ib_cmfb)=0.45 v(xdut.xcore.xota.ibmid)=0.08 v(xdut.xcore.xcmfb.ibmid)=0.05
+ v(xdut.xcore.xota.tail)={vdd/2-0.25} v(xdut.xcore.xota.tailmid)=0.08 v(xdut.xcore.xota.loadbiasmid)=0.085 v(xdut.xcore.xota.loadbias)={vdd-0.66}
+ v(xdut.xcore.xota.stage1p)={vdd-0.5} v(xdut.xcore.xota.stage1n)={vdd-0.5} v(xdut.xcore.loadgate)={vdd-0.66} v(xdut.xcore.xota.startp)=0 v(xdut.xcore.xota.startn)=0 v(xdut.xcore.startup)=0
+ v(outp)={vdd/2-0.03} v(outn)={vdd/2-0.03} v(inp)={vdd/2+0.05} v(inn)={vdd/2+0.05}
+ v(xdut.xcore.xcmfb.outcm)={vdd/2-0.03} v(xdut.xcore.xcmfb.ref)={vdd/2} v(xdut.xcore.xcmfb.tail1)={vdd/2-0.3} v(xdut.xcore.xcmfb.tail2)={vdd/2-0.3}
+ v(xdut.xcore.xcmfb.tail1mid)=0.05 v(xdut.xcore.xcmfb.tail2mid)=0.05 v(xdut.xcore.xcmfb.errorp)={vdd-0.5} v(xdut.xcore.xcmfb.errorn)={vdd-0.46} v(xdut.xcore.xcmfb.errormid)={vdd-0.05}
+ v(xdut.xcore.xcmfb.fold)=0.38 v(xdut.xcore.xcmfb.foldmid)={vdd-0.05} v(xdut.xcore.xcmfb.foldlow)=0.08 v(xdut.xcore.xcmfb.loadgatemid)=0.085
