ORIT I/Q pair: gain and phase of q against i at 100 kHz, both channels driven alike

.include benches/lib/pair_bench.spice

* both at code 21, which cancels the +5 uA source offset that both get; comparators idle
.param code=21
vcode5_i code5_i vss {vdd*(floor(code/32) - 2*floor(code/64))}
vcode4_i code4_i vss {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3_i code3_i vss {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2_i code2_i vss {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1_i code1_i vss {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0_i code0_i vss {vdd*(code - 2*floor(code/2))}
vcode5_q code5_q vss {vdd*(floor(code/32) - 2*floor(code/64))}
vcode4_q code4_q vss {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3_q code3_q vss {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2_q code2_q vss {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1_q code1_q vss {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0_q code0_q vss {vdd*(code - 2*floor(code/2))}
vcal_en_i cal_en_i vss 0
vcal_en_q cal_en_q vss 0
vclock_idle clk vss 0
venable enable_source vss {vdd}
renable enable_source en 50

* mixers: the same offset and the same unit current into each channel
imixer_i inn_i inp_i dc 5u ac 1
imixer_q inn_q inp_q dc 5u ac 1

* operating point
* 100 Tohm from each node to ground keeps the matrix regular on the mismatch samples on which
* a node held only by off devices drove Newton to NaN; it moves no printed figure.
.option rshunt=1e14
.nodeset v(inp_i)={vdd/2+0.08} v(inn_i)={vdd/2+0.08} v(outp_i)={vdd/2} v(outn_i)={vdd/2}
.nodeset v(inp_q)={vdd/2+0.08} v(inn_q)={vdd/2+0.08} v(outp_q)={vdd/2} v(outn_q)={vdd/2}

.control
set num_threads=1
option gmin=1e-15
ac lin 1 100k 100k
let zt_i = v(outp_i) - v(outn_i)
let zt_q = v(outp_q) - v(outn_q)
let ratio = zt_q / zt_i
let gain = real(mag(ratio))
let phase_rad = real(cph(ratio))
let gain_error_pct = (gain - 1) * 100
let phase_error_deg = phase_rad * 180 / pi
let irr = (1 + 2*gain*cos(phase_rad) + gain^2) / (1 - 2*gain*cos(phase_rad) + gain^2)
let irr_db = 10 * log10(irr)
let zt_i_db = real(db(zt_i))
if zt_i_db > 0
  echo "zt_i_db = $&zt_i_db"
  echo "gain_error_pct = $&gain_error_pct"
  echo "phase_error_deg = $&phase_error_deg"
  echo "irr_db = $&irr_db"
end
.endc
