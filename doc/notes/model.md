# Calibration model

model/channel.py writes the channel during the offset calibration as its equations, and
model/parameters.py fills them from the short benches of one corner and mismatch sample. The
model is what shows the residual row over 40 samples, and what predicts yield over thousands.

## Equations

All voltages are differential outputs in mV. After done, with cal_en low, the output at code c is

    V(c) = V(32) + Zt * sum over bits k of (b_k(c) - b_k(32)) * I_k
    Zt   = (V(32) - V0(32)) / 5 uA

where V(32) is the output at mid-scale with the bench's 5 µA source, V0(32) the same without it,
and Zt * I_k the output step of bit k alone (step0_mv to step5_mv of precal). Zt is the channel's
DC transimpedance, 2Rf closed-loop, so I_k is each bit's differential current with its mismatch.

While cal_en is high both centring half units feed inn, so the search sees the output half a step
lower. The model does not assume that half step: it takes the settled level at code 32 during the
search, S(32), from the step bench, and prints V(32) - S(32) as search_shift_mv. At strobe i of
the search, with codes c_0 = 32, c_1, ..., c_i set at the rising edges before each strobe,

    v_0 = the first strobe's level in the step bench
    v_i = S(32) + g * (V(c_i) - V(32) - sum over j = 1..i of (V(c_j) - V(c_j-1)) * u(i - j))

where u(0) and u(1) are the shares of a code step still unsettled 0.5 µs and 1.5 µs after it,
from the step bench; later ones are taken as zero (u(1) is about 2e-5). g is the search gain,
the step bench's code step from 32 to 16 during the search over V(16) - V(32) after done: the
DAC's gate-line bypass is closed while cal_en is high, so its units run 0.2% (ss_cold) to 0.35%
(ss_hot) higher then. The comparator decides
high when v_i lies above its trip point, the output level at which cmp flips as the trip bench
finds it with the channel's own clock, cal_en and a code step before each strobe. The search is
orit_cal's: a strobe that decides high clears the trial bit at the next edge, and the next lower
bit is set. The residual is V(c) at the final code.

The output noise at a strobe is the rms of .noise from 1 kHz to 100 MHz at code 32 with the
source, which holds the OTA's flicker and thermal noise, the DAC's and the source resistor's.
The model draws it independently at each strobe. That is an estimate: ngspice has no periodic
noise analysis, the comparator's own noise is not in it, and noise below about 100 kHz is in
fact correlated across one search. It is about
0.1 mV against a 5 mV step, so it matters only to samples whose level falls within a fraction
of a millivolt of the trip point. cal_yield draws it from a generator seeded with the sample's
seed; the agreement bench runs the model without it, because the transistors are silent in a
transient.

## Benches

| bench | kind | what it does |
| --- | --- | --- |
| benches/precal.sp | deck, run by the command benches | DC sweep over codes 0, 1, 2, 4, 8, 16, 32, 31, 63 with the source and 32 without it; then .noise at code 32 |
| benches/step.sp | deck, run by the command benches | transient with the channel's clock: cal_en rises at code 32, and two periods later the code steps to 16; levels at five strobes |
| benches/trip.sp | deck, also a bench of its own | the comparator's trip point inside the channel (doc/notes/mismatch-benches.md) |
| benches/cal_yield.py | command | runs the three decks for one corner and sample, feeds the model, prints pass and residual_mv, and keeps parameters.json for make yield |
| benches/agreement.py | command | the same, plus the whole-channel transient benches/channel.sp; prints delta_mv, model_code, transistor_code and the early and late thresholds of both |

benches/lib/compose.py puts each deck together as signoff does for a deck bench: signoff's
header, its netlist of the listed cells (the channel's flat merged extraction), the kit's
standard cells, then the deck with its own copies of those cells dropped. The channel is the
first instance in every deck, and each run checks that all its decks print the same drawn
threshold shift for the bias block's enable inverter NMOS and the comparator's inp input
device. An extraction renames devices, so compose finds both in the netlist by their nets and
adds their probes to every deck it writes. In the flat channel it also renames a deck's probes
of inner nets, v(xdut.xcomparator.hold) to v(xdut.xcomparator_hold), as signoff names them.

## Results

From `make yield` at commit de05428 (its cal_yield run, `signoff sim signoff/orit.toml cal_yield
--corner ss_cold,ss_hot --samples 40`, the channel drawn as one cell and extracted; the same
figures as the CI run of that commit), over the 40 cal_yield samples at each corner:

| figure | ss_cold | ss_hot |
| --- | --- | --- |
| Zt at DC (kΩ) | 10.72 to 10.76 | 10.73 to 10.87 |
| search shift, V(32) - S(32) (mV) | 2.67 to 2.77 | 2.69 to 2.79 |
| search gain g | 1.0019 | 1.0034 to 1.0035 |
| unsettled share 0.5 µs after the step | 0.0232 to 0.0238 | 0.0331 to 0.0339 |
| output noise at a strobe (mV rms) | 0.085 | 0.115 |
| final codes | 20 (1), 21 (15), 22 (24) | 20 (2), 21 (15), 22 (20), 23 (3) |
| worst modelled residual (mV) | 5.05 | 9.69 |
| samples within 15 mV | 40 of 40 | 40 of 40 |

The flat extraction orders the devices differently from the four blocks' extractions, so each
sample draws other mismatch values than in the runs of commit d184859 quoted elsewhere.

The search shift is the half step the centring half units hold while cal_en is high, and the
unsettled share is the closed loop's: 2.4 % (ss_cold) to 3.4 % (ss_hot) of an 88 mV step is still missing half a
cycle later. On the three agreement samples at each corner, the model and the whole-channel
transient ended on the same code every time, and their residuals differ by 0.14 to 0.22 mV
(CI run of de05428).
The early and late devices' drawn threshold shifts were the same in precal, step, trip and
the transient on all six samples.

## Failures met

The first version of precal ran its .noise with cal_en high, so that the DAC's gate line would
be bypassed as during the search. In the first whole `signoff run signoff/orit.toml`, 16 of the
80 cal_yield samples (and 2 of the 6 agreement samples) stopped there: the operating point for
.noise failed through gmin and source stepping, with trouble at an rppd node of the extracted
core. The DC sweep before it had converged on every sample, with cal_en low. The .noise now
runs with cal_en low, after done's state. At code 32 the gate line's noise nearly cancels: the
nominal sample at ss_cold gave 0.08508 mV with cal_en high and 0.08511 mV with it low
(`signoff sim` of precal at ss_cold, both versions).

### Search gain

The first CI run with all four blocks extracted (`.ci/run` on a clean clone of commit 6713097)
failed model_agreement at ss_hot sample 2: the model ended on code 21 with -2.16 mV and the
transistors on code 22 with +2.92 mV, 5.08 mV apart against 5 mV. Reading the six agreement
samples' records, the model's strobe levels from the second strobe on were 0.18 to 0.29 mV
above the transient's at ss_hot and 0.11 to 0.12 mV above at ss_cold, and at code 22 the model
put sample 2's strobe 0.07 mV above the trip point where the transient was 0.12 mV below it.
The model took every code step from precal, after done, while during the search the gate-line
bypass is closed and the units run higher by the shift in doc/notes/dac-gate-line-noise.md; the
step bench's 32 to 16 step was larger than precal's by 0.35% at ss_hot and 0.19% at ss_cold.
The model now scales the code steps during the search by that ratio (g above). On the same six
samples' records, which are the ones that showed the failure and so are not held out, the
model's strobe levels then lie within 0.04 mV of the transient's and every sample ends on the
transistors' code, 0.16 to 0.24 mV apart.

## Fault

tests/faults/cmp_xn_strap_detour.patch draws the comparator's xn strap on Metal2 round the
left of the cell instead of straight down its Metal4 link column. LVS still matches, but xn
carries about 5 fF more than xp, and the comparator alone trips at -13.7 mV at ss_cold and
-25.5 mV at ss_hot instead of within 0.05 mV (signoff/comparator.toml's bench, on a copy of the
tree with the patch, doc/notes/comparator-layout.md). The fault's build redraws and
re-extracts the comparator, so the channel simulates the slip. In cal_yield on the nominal
sample at ss_hot (`signoff sim signoff/orit.toml cal_yield --corner ss_hot --samples 0` on such
a copy) the trip bench found -26.4 mV, and the model ended on code 17 with -24.6 mV, which
fails the 15 mV bound. The same slip fails the comparator's own trip-offset row.

An earlier fault drew the comparator's inn input device with 6 fingers instead of 8 in
cells/comparator.spice. It stopped reaching the simulated netlist once the comparator was
simulated from its extraction, and LVS would see it, so it was replaced.

signoff gives each planted fault an equal share of its jobs and runs the faults after the
rows. This fault reruns all 80 cal_yield samples, so the Makefile runs signoff with three jobs
a core, which keeps every core busy while it does.
