# ORIT datasheet

ORIT is one baseband channel of a direct-conversion receiver for automotive keyless entry and
tyre-pressure radios, on IHP SG13G2. A passive mixer delivers its differential output current
into the channel's two virtual grounds, and a fully differential two-stage OTA with Rf (rppd)
and Cf (cap_cmim) in each feedback path turns it into 80 dBΩ of differential output voltage
with a pole near 1.5 MHz. The Q channel is a second instance.

The mixer's LO leakage puts an offset current on the inputs, 5 µA in the bench's source model,
which would be 50 mV at the output. At power-up a successive-approximation search in
SystemVerilog (orit_cal) drives a 6-bit current DAC at the virtual grounds until a StrongARM
comparator on the outputs sees the sign flip, so the channel starts within a few millivolts of
zero, its own offset included.

![channel layout](plots/channel_layout.png)

The channel is drawn as one cell of 454 × 756 µm by layout/channel.py, which places the four
blocks' own layouts and draws only the routes between them, a vdd and vss ring with straps and
the pins. The comparator sits at the top, the core (OTA, CMFB and feedback network,
402 × 325 µm) in the middle, and the DAC (209 × 226 µm) and the bias block (217 × 72 µm) below
it. The DAC's two outputs reach the core's virtual grounds by routes of equal length and layer
(193.8 µm of TopMetal2 and 4.1 µm of Metal4 each). Each block is clean in the kit's DRC,
matches its schematic in LVS and meets a row of its own (`signoff run signoff/BLOCK.toml`), and
so does the channel (`signoff run signoff/channel.toml`), which the channel's rows below
simulate from its flat extraction. orit_cal is routed in the kit's stock OpenROAD flow as a
separate block, and doc/integration.md says how the two are placed together.

| core | DAC | comparator | bias block |
| --- | --- | --- | --- |
| ![core layout](plots/core_layout.png) | ![DAC layout](plots/dac_layout.png) | ![comparator layout](plots/comparator_layout.png) | ![bias layout](plots/bias_layout.png) |

## Ports

The channel's pins, with their layer and position from its abstract (lef/channel.lef), in µm
from the cell's lower-left corner. The cell is 454 × 756 µm.

| pin | direction | layer | position (µm) | description |
| --- | --- | --- | --- | --- |
| inp, inn | in | TopMetal2 | (97.60, 2.55), (356.40, 2.55) | current inputs, virtual grounds near vdd/2 + 80 mV |
| outp, outn | out | TopMetal2 | (72.00, 753.45), (382.00, 753.45) | the OTA's differential output, common mode at vdd/2, 0.8 Vpp differential full scale, 1 pF load |
| fbp, fbn | inout | TopMetal2 | (64.00, 753.45), (390.00, 753.45) | feedback network and CM sense, joined to outp and outn at the level above |
| iref | in | Metal3 | (0.51, 35.10) | 10 µA reference current, sunk by the bias block |
| en | in | Metal3 | (0.51, 295.47) | power-up and calibration start, active high, asynchronous |
| cal_en | in | Metal3 | (0.51, 296.27) | comparator clock enable, from orit_cal |
| code0 to code5 | in | Metal3 | (0.51, 297.07) to (0.51, 301.07), 0.8 µm apart | DAC code, true polarity, from orit_cal |
| clk | in | Metal3 | (0.51, 301.87) | 1 MHz calibration clock, CMOS levels |
| trim0 to trim4 | in | Metal3 | (0.51, 466.13) to (0.51, 462.93), 0.8 µm apart | transimpedance trim, true polarity; code 16 is the untrimmed transimpedance, and each code up raises it by about 0.25% |
| cmp | out | Metal3 | (0.51, 306.67) | comparator decision, 1 when outp > outn at the last strobe |
| vss | supply | TopMetal1 | strips x 0 to 5 and 449 to 454, full height | ground, through the left and right edges |
| vdd | supply | TopMetal1 | strips x 6.7 to 11.7 and 442.3 to 447.3, full height | 1.08 to 1.32 V, through the left and right edges |

orit_cal adds rst_n, its asynchronous clear (active low), and done, which rises when the
calibration ends and holds until en falls. Its code[5:0] and cal_en reach the channel through
two kit inverters each, and the channel's cmp returns to it.

## Operating conditions

| condition | value |
| --- | --- |
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| reference current | 10 µA into iref |
| calibration clock | 1 MHz, 50 % duty |
| source | mixer current behind 2 kΩ and 20 pF differential |
| load | 1 pF on each output |

The figures below come at five corners: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and
125 C, resistors and capacitors at their worst case), ff_cold and ff_hot (1.32 V, -40 and 125 C,
best case).

## Calibration

| step | time after en rises |
| --- | --- |
| bias and CM loop start, outputs settle within 10 mV | 1.0 µs at the slowest corner |
| en passes orit_cal's two synchroniser flip-flops; the third rising clk edge raises cal_en with code 100000 | 2 to 3 µs |
| the comparator strobes at each falling edge while cal_en is high; each rising edge keeps or clears one bit and sets the next | one bit a cycle |
| the ninth rising edge raises done and drops cal_en; the comparator stops | 8.5 µs with a 1 MHz clock |

A strobe that sees the output above the comparator's trip point clears the trial bit. While
cal_en is high the DAC's two centring half units both feed inn, which holds the output half a
step low; after done one feeds each side, so the search ends on the code whose output lies
nearest zero rather than just below it. The DAC's unit gate line is low-pass filtered (1 MΩ,
20 pF) for noise. The filter is bypassed while en is low, for 4 to 12 µs after en rises, and
while cal_en is high, so that the search sees settled currents.
The code stays until en falls; a new en starts a full search.

en is asynchronous to clk and powers the bias block, the OTA, the CMFB and the DAC directly.
Whenever en is low, however briefly, orit_cal returns code to 100000 and drops cal_en and done
at once, and the analog blocks power down. The search then starts again in full from the next
rise of en, with the same two-flip-flop wait, so done rises at the ninth rising clk edge after
en last rose. A short en-low pulse during the search or after done therefore costs one whole
calibration: after a 0.3 µs pulse in the middle of the search, done came 8.60 µs after en
returned and the residual was within 2.61 mV at every corner (bench glitch, CI run of
de05428).

![calibration at tt](plots/calibration_tt.png)

## Performance

Every figure in the table comes from the CI run of commit de05428 (`.ci/run` on a clean
clone, 2026-12-23), which ran `signoff run` on signoff/orit.toml, signoff/channel.toml,
signoff/core.toml, signoff/dac.toml, signoff/comparator.toml and signoff/bias.toml, all ending
SIGNOFF PASS. "Extracted" means the whole channel in ngspice from the flat extraction of the
channel drawn as one cell, routes between the blocks included, its parallel fingers merged into
one finger with a multiplier (`make extract`); "model" means the calibration model fed by that
sample's short transistor benches; "40 samples" and "3 samples" are fixed-seed mismatch runs;
"alone" means a block in its own configuration from its own extraction. The limits are the
specification's, and rows marked "own" are the project's additions.

| row | limit | worst | where | range | from |
| --- | --- | --- | --- | --- | --- |
| transimpedance at 100 kHz | 78 to 82 dBΩ | 78.93 dBΩ | ff_cold | 78.93 to 80.64 | extracted |
| -3 dB bandwidth | ≥ 1.0 MHz | 1.129 MHz | ss_hot | 1.129 to 1.862 | extracted |
| loop phase margin with the mixer source | ≥ 55° | 66.5° | ff_cold | 66.5 to 76.7 | extracted |
| CM loop phase margin | ≥ 45° | 58.5° | ff_hot | 58.5 to 87.2 | extracted |
| input noise at 100 kHz, code 21, DAC included | ≤ 6 pA/√Hz | 5.42 pA/√Hz | ff_hot | 3.49 to 5.42 | extracted |
| input noise at codes 0 and 63 (own) | ≤ 6 pA/√Hz | 5.62 pA/√Hz | ff_hot | 3.69 to 5.62 | extracted |
| noise at tt (stretch) | ≤ 4 pA/√Hz | 4.22 pA/√Hz, missed | tt | | extracted |
| HD3 at 0.8 Vpp, 100 kHz (stretch) | ≤ -50 dBc | -78.6 dBc | tt | | extracted |
| calibration done after enable, 1 MHz clock | ≤ 10 µs | 8.50 µs | every corner | | extracted, logic in d_cosim |
| residual offset after calibration | ≤ 15 mV | 2.61 mV | ss_cold | 0.84 to 2.61 | extracted, logic in d_cosim |
| calibration done after a 0.3 µs en-low pulse in the search, from the end of the pulse (own) | ≤ 10 µs | 8.60 µs | every corner | | extracted, logic in d_cosim |
| residual offset after that calibration (own) | ≤ 15 mV | 2.61 mV | ss_cold | 0.84 to 2.61 | extracted, logic in d_cosim |
| transimpedance of a tone through the calibrated channel | 78 to 82 dBΩ | 78.93 dBΩ | ff_cold | 78.93 to 80.63 | extracted, transient |
| supply current, 1.2 V, 27 C, tt | ≤ 1.0 mA | 0.850 mA | tt | | extracted |
| start-up from enable | ≤ 2 µs | 1.07 µs | ss_hot | 0.68 to 1.07 | extracted |
| residual within 15 mV, 40 samples at ss_cold and ss_hot | share ≥ 0.95 | 1.00 at both | | worst residual 5.05 mV (ss_cold), 9.69 mV (ss_hot) | model |
| model against the full transient, 3 samples at ss_cold and ss_hot | ≤ 5 mV | 0.22 mV, same code on all six | ss_hot | 0.14 to 0.22 | model and extracted |
| calibration done, 3 samples at ss_cold and ss_hot (own) | ≤ 10 µs | 8.50 µs | | | extracted |
| residual offset, 3 samples at ss_cold and ss_hot (own) | ≤ 15 mV | 5.39 mV | ss_hot | 0.54 to 5.39 | extracted |
| output CM after start-up from power-down or either rail (own) | ≤ 100 mV | 30.5 mV | ff_cold | 11.8 to 30.5 | extracted |
| output CM, 40 samples at ff_cold and ss_hot (own) | ≤ 100 mV | 65.4 mV | ff_cold | | extracted |
| start-up, 40 samples at ss_hot (own) | ≤ 2 µs | 1.09 µs | | | extracted |
| comparator trip-point sigma, 40 samples (own) | ≤ 4 mV | 2.73 mV | ss_hot | 1.60 to 2.73 | extracted |
| DNL at the mid-scale carry, 40 samples (own) | ≤ 0.5 LSB | 0.27 LSB | ss_cold | | extracted |
| offset before calibration, 40 samples (own) | ≤ 140 mV | 59.8 mV | ss_hot | 52.5 to 59.8 | extracted |
| comparator decision time at 1.3 mV (own) | ≤ 300 ns | 2.55 ns | ss_hot | 1.00 to 2.55 | extracted |
| supply change after done, comparator stopped (own) | ≤ 0.1 µA | 0.070 µA | ss_hot | 0.00003 to 0.070 | extracted |
| channel transimpedance, channel alone (own) | 78 to 82 dBΩ | 78.93 dBΩ | ff_cold | 78.93 to 80.64 | channel alone |
| core transimpedance, bench bias currents (own) | 78 to 82 dBΩ | 78.93 dBΩ | ff_cold | 78.93 to 80.64 | core alone |
| DAC mid-scale carry DNL, nominal sample (own) | ≤ 0.1 LSB | 0.00004 LSB | ss_cold | | DAC alone |
| DAC compliance at 1.08 V (own) | ≤ 1 % | 0.70 % | ss_hot | 0.61 to 0.70 | DAC and bias block alone |
| DAC error left by the filter bypass (own) | ≤ 0.5 LSB | 0.27 LSB | ff_hot | 0.06 to 0.27 | DAC and bias block alone |
| comparator trip offset, nominal sample (own) | ≤ 0.5 mV | 0.099 mV | ff_hot | 0.017 to 0.099 | comparator alone |
| bias output currents against iref (own) | ≤ 3 % | 1.92 % | ff_hot | 0.19 to 1.92 | bias block alone |
| logic bench failures, unknowns after reset | 0, 0 | 0, 0 | Icarus | | RTL |
| worst slack, slow corner, 5% derate | ≥ 0 ns | 0.275 ns | 1.08 V, 125 C | | routed logic |
| worst slack, fast corner, 5% derate | ≥ 0 ns | 0.116 ns | 1.32 V, -40 C | | routed logic |
| detailed router violations | 0 | 0 | | | routed logic |
| DRC errors, LVS of the channel and of each block; the channel's LEF | 0, match; passes | 0, match; passes | | | each cell drawn |

The search ends on code 22 at tt, as a hand calculation of the centred search expects for the
5 µA source: 50 mV of offset is ten steps of 5 mV, and the half step held while cal_en is high
puts the last decision between codes 22 and 23. On the six agreement samples the model and
the transistors ended on the same code every time (21 or 22), and their residuals differ
by 0.14 to 0.22 mV. The model's residual is the settled output of the DC sweep at the final
code, the transistors' is the mean output 1 to 3 µs after done in the transient. Hold on the
enable synchroniser sets the slack at both corners, and setup slack is near 800 ns
(doc/notes/flow.md).

## Curves

![transimpedance](plots/transimpedance.png)

![input noise](plots/input_noise.png)

Both come from the `ac` and `noise` benches of the CI run of commit de05428 (`.ci/run`
on a clean clone, 2026-12-23), drawn by `scripts/plot_datasheet.py build/signoff/orit/spec
doc/plots`. The noise curve is at code 21 with the DAC's gate-line filter in circuit, as after done, and leaves out the source resistor's
own noise. The calibration transient above is benches/channel.sp at tt in the same run, drawn
by `scripts/plot_channel.py`.

## Calibration yield

`make yield` at commit de05428 (2026-12-23, in the clone of that CI run) ran cal_yield on 40 fixed-seed mismatch samples at
ss_cold and at ss_hot, fitted a normal distribution (means and full covariance) to the model
parameters those samples gave, drew 10,000 channels at each corner from it (seed 2026), and ran
the calibration model on each with its output noise. Its printout, in full:

```
ss_cold: 40 measured samples, 10000 drawn, seed 2026
  worst modelled residual: measured samples 5.05 mV, drawn 8.30 mV
  yield at 15 mV: 100.00% (95% interval 99.96 to 100.00%), measured samples 40 of 40
  yield at 10 mV: 100.00% (95% interval 99.96 to 100.00%), measured samples 40 of 40
ss_hot: 40 measured samples, 10000 drawn, seed 2026
  worst modelled residual: measured samples 9.69 mV, drawn 14.87 mV
  yield at 15 mV: 100.00% (95% interval 99.96 to 100.00%), measured samples 40 of 40
  yield at 10 mV: 99.77% (95% interval 99.66 to 99.85%), measured samples 40 of 40
```

![residual histogram](plots/residual_histogram.png)

The histogram is drawn by scripts/plot_residuals.py from that run. The intervals are Wilson
score intervals over the 10,000 draws; they leave out the uncertainty of a distribution
estimated from 40 samples, and the normal fit says nothing about tails beyond what 40 samples
show. Most channels end within one 5.4 mV step of zero. The tails come from the comparator's trip
point, whose sigma over the 40 samples was 1.6 mV at ss_cold and 2.7 mV at ss_hot.

## Noise of the clocked search

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
noise that the search sees is an estimate. The model takes the rms output noise from .noise
over 1 kHz to 100 MHz at code 32 (about 0.1 mV, against a 5 mV step) and draws it afresh at
each strobe. The comparator's own noise is not in it.
