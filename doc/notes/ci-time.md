# CI time and the extracted core's fingers

## Failure

CI aims at 30 minutes on 8 cores. The `.ci/run` of commit 92f0d68 took 38.8 minutes, and those
of cd07b5a and 901c6d3 took 45.8 and 39.2 (the work took about 300 CPU minutes; the rows 26.6
minutes and the planted faults 11.9 in the run of 901c6d3). Most of it went to the 80 cal_yield
samples, which the model's fault runs a second time, the 85 start-up runs and the six
calibration transients of the agreement bench.

## Cause

Magic writes one MOS device for each drawn finger: 414 devices in the core, where its schematic
has 62, so the channel simulated 532 MOS devices, 78% of them in the core. Each Newton iteration
of the channel (2,006 equations) took about 2.2 ms, almost all in device evaluation ("Matrix load
time" 12.8 of 14.6 s in the precal DC sweep). Each cal_yield sample took about 60 CPU seconds,
timed alone on the decks of ss_cold sample 1 from the CI run of 901c6d3: precal 17.9 s, step
13.5 s and trip 30.6 s.

A second cost was found and left alone. Every operating point, and every point of precal's DC
sweep, needs dynamic gmin stepping (about 575 iterations a point, where a converging point takes
10 to 20). With gmin and source stepping turned off, plain Newton ends with NaN on every node
after its first iterations, whatever gmin (1e-15 or 1e-12), rshunt (1e10 to 1e14) or iteration
limit; source stepping alone fails. No single device removed from the channel's schematic
changes that, and a 10 uA source into a diode-connected stacked NMOS pair alone fails plain
Newton too, so it looks like the kit's PSP devices through OSDI taking an unlimited first step
from a node that a current source feeds. Smaller sweep steps made precal slower (91 points at
0.1 took 49 s against 15 s for 10 points), so the sweep stays as it is.

## Fix

The core is simulated from Magic's extraction with its parallel fingers merged
(layout/merge_fingers.py, `make extract`): fingers with the same four nets, model, length and
finger width become one instance of one finger with m set to their count, and the group's mean
junction areas and perimeters, so that their sums stay. Every net, wiring capacitor and
resistor stays as Magic wrote it. signoff takes the result as the project's own extraction
(`extracted` in signoff/orit.toml) and checks that it matches the schematic and holds at least
half of Magic's capacitance. signoff/core.toml still simulates Magic's own netlist.

The first cut merged each group into one device with ng fingers (a commit that
was replaced before it landed, so it is not in main's history). That changed
the capacitances: the kit's model card sets the outer fringe capacitance to cfrw = 2e-16 / ng
per unit width, so a device of 16 fingers keeps one sixteenth of the fringe that 16 separate
fingers have. On the CMFB's tail group at ff_hot (16 fingers of 6/1 µm, 0.6 V on gate and
drain) the gate-drain capacitance fell by 6% and the gate capacitance by 5%, with the drain
current the same to eight digits, and the loop bench at ff_hot gave a CM phase margin of
62.02° against 58.46° on Magic's netlist (72.40 against 72.14° differential). With m the same
group gives the same currents and admittances as Magic's 16 fingers to ten digits, and the loop
bench gives 58.461° and 72.137°, as on Magic's netlist.

The kit draws delvto and factuo with a sigma over the square root of m times w times l, which
is the spread of the mean of m independent fingers, so a merged device is drawn from the same
distribution. Its draws of w and l (sigma 4 nm and 2 nm) are made once for the group instead of
once a finger, which slightly overstates them. Because there are fewer devices, each mismatch
sample draws different values than before, so every sampled figure moved within its spread.

## Runs

- The precal, step and trip decks of ss_cold sample 1 (CI run of 901c6d3), rerun with the
  core merged into ng fingers at the nominal sample, tt: every precal figure the same to five
  or six digits (offset 51.6324 mV, step5 158.53 mV, output noise 0.10206 against 0.10208 mV),
  and the step and trip figures the same (first strobe 49.169 mV, trip point 0.072 mV, decision
  0.835 ns). These figures do not depend on the fringe capacitance.
- The same decks at ss_cold sample 1: precal 7.5 s, step 4.7 s and trip 11.3 s, against 17.9,
  13.5 and 30.6 s with Magic's netlist.
- `signoff sim signoff/orit.toml agreement --corner ss_cold --samples 3` on the ng cut: same
  code on all three samples (21 and 22), delta at most 0.164 mV, 154 CPU seconds for the three
  transients and their short benches.
- `signoff sim signoff/orit.toml cal_yield --corner ss_cold --samples 40` on the ng cut:
  residual_model 1 (40 of 40), trip sigma 2.43 mV, 16.1 CPU minutes, 24 CPU seconds a sample.
- `.ci/run` on a clean clone of the ng cut: green in 13.6 minutes (101 CPU minutes), rows
  528 s, faults 244 s. Its table showed the phase-margin change above, which led to m.
- `signoff sim signoff/orit.toml loop --corner ff_hot` with m: the figures of Magic's netlist.
- `.ci/run` on a clean clone of commit 60cdd30 (m): green in 14.4 minutes (106 CPU minutes),
  rows 525 s, faults 282 s.
- `.ci/run` on a clean clone of commit d184859, with the DAC, comparator and bias block drawn
  and simulated from their merged extractions as well: green in 15.0 minutes. The DAC merges
  244 fingers into 66 devices, the comparator 72 into 37 and the bias block 152 into 22.
- `.ci/run` on a clean clone of commit de05428, with the channel drawn as one cell and
  simulated from its flat extraction (882 MOS fingers merged into 187 devices): green in
  14.9 minutes.
- `.ci/run` on a clean clone of commit 5b057fb, with the trim, the antenna bench and the cmp
  bounce deck: green in 24.4 minutes, 174 CPU minutes, while a pair_cal run shared the machine.
  New benches a corner: trim_ac about 23 CPU seconds, cmp_bounce 14 to 16 s, the antenna deck
  about 20 s a cell once, pair_cal 2.2 to 3.2 CPU minutes alone (7.9 on the loaded machine at
  ss_cold). The older benches' CPU times were not measured again; those above are the last
  measured ones.
