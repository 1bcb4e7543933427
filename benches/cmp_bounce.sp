ORIT channel: cmp at the rising clk edge with 50 ps clock edges and a top-level load on cmp

* channel first, bench sources after it, so each device keeps its mismatch draw
.include cells/channel.spice
xdut inp inn outp outn outp outn iref en clk cal_en code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 channel

* supplies, buffers on a bench supply of their own
vdd vdd 0 {vdd}
vdigital vdigital 0 {vdd}

* reference current
iref vdd iref 10u
rref vdd iref 10meg

* enabled from the start, cal_en high from 0.1 us through kit buffers as from orit_cal
* With cal_en high at the operating point, none was found at ss_cold.
venable enable_source 0 {vdd}
renable enable_source en 50
vcal_en cal_en_logic 0 pwl(0 0 0.1u 0 0.1001u {vdd})
xcal_ena cal_en_b cal_en_logic vdigital 0 sg13g2_inv_1
xcal_enb cal_en cal_en_b vdigital 0 sg13g2_inv_2

* clock through 50 Ohm with 50 ps edges: it falls at 0.5 and 1.5 us, where the comparator
* decides, and rises at 1 and 2 us, where orit_cal samples cmp
vclock clock_source 0 pulse({vdd} 0 0.5u 50p 50p 0.49995u 1u)
rclock clock_source clk 50

* DAC at code 21
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 {vdd}
vcode0 code0 0 0

* trim at mid-code 16
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* mixer: -5 uA, which code 21 cancels with cal_en high (0.6 mV at the output at tt), then 20 uA
* more one way or the other, about 200 mV at the output, so that the comparator holds cmp high
* in one run and low in the other. The 20 uA ramps in over 0.2 us, because at ss_cold no
* operating point was found with it there from the start.
.param side=1
bmixer inn inp i = -5u + {side} * 20u * min(time / 0.2u, 1)
rmixer inp inn 2k
cmixer inp inn 20p

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* top-level load on cmp
* orit_cal's first synchroniser input, taken as a kit buffer's input, and 15 fF of wire, about
* 100 um of Metal2 or Metal3 from the channel's cmp pin to orit_cal placed beside it.
xload cmp_next cmp vdigital 0 sg13g2_buf_1
cwire cmp 0 15f

* operating point, as in the trip bench: the SR latch held at cmp low until the first strobe
.option rshunt=1e14
.nodeset v(inp)={vdd/2+0.08} v(inn)={vdd/2+0.08} v(outp)={vdd/2} v(outn)={vdd/2}
.ic v(xdut.xcomparator.hold)=0 v(xdut.xcomparator.holdb)={vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(cmp) v(vdd)
let worst_low = -1
let worst_high = -1
let missing = 0
let run = 1
while run <= 2
  if run = 2
    alterparam side=-1
    reset
  end
  tran 10p 2.1u 0 2n
  let supply = v(vdd)[0]

  * cmp before each rising clk edge, and its furthest excursion in the 50 ns after it
  let edge = 1
  while edge <= 2
    let before_at = edge * 1u - 5n
    let from_at = edge * 1u - 1n
    let to_at = edge * 1u + 50n
    let level = 1e9
    let peak = 1e9
    let trough = 1e9
    meas tran level find v(cmp) at=$&before_at
    meas tran peak max v(cmp) from=$&from_at to=$&to_at
    meas tran trough min v(cmp) from=$&from_at to=$&to_at
    if level > 1e8 | peak > 1e8 | trough > 1e8
      echo "cmp_bounce: a measure failed at the edge at $&edge us of run $&run"
      let missing = missing + 1
    else
      if level < 0.1 * supply
        let bounce = (peak - level) / supply
        if bounce > worst_low
          let worst_low = bounce
        end
      else
        if level > 0.9 * supply
          let bounce = (level - trough) / supply
          if bounce > worst_high
            let worst_high = bounce
          end
        else
          echo "cmp_bounce: cmp at $&level V before the edge at $&edge us of run $&run, neither low nor high"
          let missing = missing + 1
        end
      end
    end
    let edge = edge + 1
  end
  let run = run + 1
end

* figures only when every edge was measured and one run held cmp low, the other high
if missing = 0 & worst_low >= 0 & worst_high >= 0
  let worst = worst_low
  if worst_high > worst
    let worst = worst_high
  end
  echo "bounce_low_vdd = $&worst_low"
  echo "bounce_high_vdd = $&worst_high"
  echo "bounce_vdd = $&worst"
end
.endc

* kit cells, for runs outside signoff, which supplies them itself
.include sg13g2_stdcell.spice
.end
