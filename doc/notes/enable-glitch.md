# Enable glitch

## Failure

en powers the bias block, the OTA, the CMFB and the DAC directly, but orit_cal saw it only
through its two-flip-flop synchroniser. An en-low pulse that fell between two rising clk edges
powered the analog blocks down and up again while the search carried on. In
`signoff sim signoff/orit.toml glitch --corner tt` with the old logic (commit 8c7a5d4 with
build/rtl/orit_cal.vvp compiled from the previous rtl/orit_cal.sv), en low from 3.6 to 3.9 µs
made the MSB strobe at 4.0 µs see the channel still restarting. The search ended on code 32
instead of 22, done still rose 5.6 µs after the pulse, and the residual was 51.6 mV against
15 mV.

## Fix

en low is now an asynchronous clear of the synchroniser and the search (clear_n = rst_n & en),
so any en-low pulse, however short, returns code to mid-scale and drops cal_en and done at
once. The clear is released through the synchroniser: en_meta takes 1 at the first rising
edge after en returns, and the search starts as after any rise of en. The search flip-flops'
clear is released while en_sync is still low, so a release close to a clock edge leaves them
where they are. clear_n is written with always_comb, which runs once at time zero after the
flip-flops' processes have started, so an en held low from power-up clears them in Icarus
before the first edge, as it does in silicon. With a plain continuous assignment the reset
test saw unknown outputs before the first edge.

## Runs

- `sh benches/logic.sh`: the bench's new cases drop en for 1, 300 and 800 ns between two
  rising edges at the second, fourth, sixth and eighth edge of the search, and for 1 and
  300 ns after done. Each checks that the outputs are idle at once and at the end of the
  pulse, and that a full search follows (MSB trial at the third edge after the rise, done at
  the ninth, the right code). The new logic passes all of them (failures = 0,
  reset_unknowns = 0); the old logic fails 61 checks.
- `signoff sim signoff/orit.toml glitch --corner tt` with the new logic: code 22, residual
  1.88 mV, done 8.60 µs after en returned.
- `signoff sim signoff/orit.toml flow`: slack 0.275 ns (slow) and 0.116 ns (fast), no route
  violations, with en now reaching the flip-flops' clears through one AND gate.
