ORIT comparator trip point, comparator alone with the channel's clock, cal_en and output CM

xdut inp inn clk cal_en cmp vdd 0 comparator

* supply
vsup vdd 0 {vdd}

* clock through 50 Ohm, strobing at every falling edge from 1 us on
vclock clock_source 0 pulse({vdd} 0 1u 200p 200p 0.4998u 1u)
rclock clock_source clk 50
venable enable_source 0 {vdd}
renable enable_source cal_en 50

* inputs at vdd/2, 1 V of state for 1 mV of differential input
* Each input has 1 kOhm of source and the channel's 1 pF output load, so kickback moves the pins.
binp inp_source 0 v = {vdd/2} + 0.5m * v(state)
binn inn_source 0 v = {vdd/2} - 0.5m * v(state)
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 1p
cinn inn 0 1p

* next stage, a kit buffer
xnext cmp_next cmp vdd 0 sg13g2_buf_1

* binary search on the differential input
* 150 ns after each of the 14 strobes the state moves by 32 mV, then 16 mV and so on, down when
* cmp says the input was above the trip point and up otherwise. It covers +-64 mV.
vwindow window 0 pulse(0 1 1.15u 10n 10n 80n 1u 14)
bstep stepsize 0 v = 32 * pow(0.5, floor((time - 1.1u) / 1u))
bsearch 0 state i = 1n / 90n * v(window) * v(stepsize) * (v(cmp) > {vdd/2} ? -1 : 1)
cstate state 0 1n
rstate state 0 1t

* SR latch held at cmp low, to avoid its metastable operating point
.ic v(xdut.hold)=0 v(xdut.holdb)={vdd}

.option method=gear
.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(state) v(vdd)
tran 1n 15u 0 10n
let differential = v(inp) - v(inn)

* trip point bracketed by the levels decided each way
let half = v(vdd)[0] / 2
let high = 1e3
let low = -1e3
let strobe = 1
let missing = 0
while strobe <= 14
  let before = strobe * 1u - 2n
  let after = strobe * 1u + 100n
  let level = 1e9
  let decided = 1e9
  meas tran level find differential at=$&before
  meas tran decided find v(cmp) at=$&after
  if level > 1e8
    let missing = missing + 1
  end
  if decided > 1e8
    let missing = missing + 1
  end
  if decided > half
    if level < high
      let high = level
    end
  else
    if level > low
      let low = level
    end
  end
  let strobe = strobe + 1
end
if missing = 0
  if high < 1
    if low > -1
      let trip = (high + low) / 2 * 1e3
      let trip_mag = abs(trip)
      let resolution = (high - low) * 1e3
      echo "trip_offset_mv = $&trip"
      echo "trip_offset_mag_mv = $&trip_mag"
      echo "trip_resolution_mv = $&resolution"
    end
  end
end
.endc

* kit cells, for runs outside signoff, which supplies them itself
.include sg13g2_stdcell.spice
.end
