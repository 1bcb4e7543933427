# Mismatch benches

The model takes each sample's offsets from short benches, so those benches must draw the same
mismatch as the full calibration transient. The kit draws mismatch in instance expansion order,
so every deck that feeds the model instantiates the whole channel (cells/channel.spice) first
and its sources, buffers and loads after it. Two benches do this, precal and trip, and each
prints the drawn threshold shift of an early and a late device of the channel. All figures
below come from the drawn core's extraction with the other blocks as schematics, unless a
line says schematic.

## Benches

| bench | what it measures | figures |
| --- | --- | --- |
| precal | a DC sweep of the channel (cal_en low, comparator idle) whose points are codes 0, 1, 2, 4, 8, 16, 32, 31 and 63 with the 5 µA source, and code 32 without it | offset_mv, offset_mag_mv, own_offset_mv, step0_mv to step5_mv, lsb_mv, dnl_mid_lsb, dnl_mid_mag_lsb |
| trip | a transient with the channel's 1 MHz clock, cal_en and a code step (20 to 21) at every rising edge; a search on the source offset finds the output level at which cmp flips | trip_mv, trip_width_mv, cmp_delay_ns, cmp_overdrive_mv, cmp_active_ua, cmp_after_done_ua |
| both | the drawn threshold shift ([delvto]) of the bias block's first device and of the comparator input xmin1 | early_dvth_mv, late_dvth_mv |

offset_mv is the differential output at mid-scale (code 32) before calibration, which the search
must cancel. own_offset_mv is the same without the source. Code 32 itself puts half a step on the
output (2.5 mV nominal), so the channel's own offset is own_offset_mv less half of lsb_mv. A bit's
step is the output at the code with that bit alone set, less the output at code 0, and lsb_mv is
the output span from code 0 to 63 over 63. dnl_mid_lsb is the step from 31 to 32 in LSB, less 1.

In the trip bench the comparator strobes at each falling clk edge while cal_en is high, half a
cycle after the code has stepped from 20 to 21 at the rising edge. After each of the first eight
strobes an ideal bench source moves the mixer offset by 2 µA, then 1 µA and so on, down when cmp
said the output was above the trip point. trip_mv is the middle between the highest output that
was decided low and the lowest decided high, and trip_width_mv is that bracket, about 0.3 mV. The
last two strobes see the output 0.15 µA of source current (1.3 mV or more) on the side cmp does not
show, so each flips cmp, and cmp_delay_ns is the slower of the two from the clk edge to cmp.
benches/trip_post.py reads the record, and measure/comparator.py holds the measurements, tested
in tests/test_comparator.py.

The early device is the bias block's first, because the core's devices are renumbered once the
core is extracted. [vth] moves with each device's bias, which differs between benches, so the
benches print [delvto], the drawn shift itself. A later bench can compare these two figures with
the same print from the full calibration transient.

A scratch copy of the channel bench with that print added gave the same shifts as precal and
trip for seeds 1 to 3 (4.626, 26.820, 9.760 mV early; 0.762, 1.906, −0.918 mV late with the
extracted core), so the channel-first order holds across the three decks.

## Results

`signoff sim signoff/orit.toml precal --corner ss_cold,ss_hot --samples 40 --out build/mismatch/ext_s40_precal2 -j 3`
and the same for trip, 40 fixed-seed samples each:

| figure | ss_cold | ss_hot | row |
| --- | --- | --- | --- |
| offset at code 32, with the source (mV) | 52.4 to 60.4, mean 56.4, σ 1.72 | 52.5 to 60.9, mean 56.8, σ 1.80 | magnitude at most 140 mV, every sample |
| output at code 32 without the source (mV) | −1.31 to 6.70, mean 2.71, σ 1.73 | −1.45 to 6.71, mean 2.76, σ 1.76 | |
| LSB (mV) | 5.29 to 5.44 | 5.38 to 5.50 | |
| DNL at the 31 to 32 carry (LSB) | −0.173 to 0.188, σ 0.090 | −0.121 to 0.140, σ 0.064 | magnitude at most 0.5, every sample |
| trip point (mV of output) | −4.30 to 5.10, mean 0.28, σ 2.30 | −5.89 to 6.12, mean 0.21, σ 3.12 | σ at most 4 mV |
| decision time at 1.3 mV or more (ns) | 1.16 to 1.26 | 1.23 to 1.35 | at most 300 ns, every corner, nominal |
| supply current change after done (µA) | 0.032 to 0.043 | 0.028 to 0.036 | at most 0.1 µA, every corner, nominal |
| comparator's average current while strobing (µA) | 0.155 to 0.168 | 0.217 to 0.233 | |

On the core's schematic the same runs gave a trip-point σ of 2.36 mV (ss_cold) and 3.29 mV
(ss_hot), a carry DNL within ±0.254 LSB and offsets of 53.8 to 60.7 mV. The extraction changes
the core's device count, so every later device draws another sample, and the two sets are two
draws of the same spread rather than the same samples.

At the five corners without mismatch, on the schematic (`signoff sim signoff/orit.toml trip
precal --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`), the decision time is 0.56 ns
(ff_cold) to 1.33 ns (ss_hot), the change after done 0.015 to 0.040 µA, and the offset at code 32
46.5 to 56.7 mV. The crossings, in the note Crossings, stay within the same rows.

The 140 mV limit on the offset is the DAC's span of 157 mV less three comparator σ (12 mV) and a
slow-corner step (5.6 mV), so that the search never runs out of code. A comparator that kept
strobing after done would add its strobing current, 0.15 µA or more, to the change after done.

The full calibration transient on three samples, `signoff sim` of the channel bench with
`--samples 3` at ss_cold and ss_hot, reached done 8.500 µs after enable in every run. The final
codes were 22, 22 and 21 at ss_cold with residuals of 0.59, 1.38 and −1.53 mV, and 23, 22 and 21
at ss_hot with 5.48, 1.31 and −2.03 mV; the trip bench put those samples' trip points at 2.84,
0.77 and −1.45 mV (ss_cold) and 3.93, 0.24 and −2.37 mV (ss_hot). On the core's schematic the
same command gave residuals of −0.73 to 7.94 mV. The rows calibration_time_samples and
calibration_residual_samples hold these runs.

CPU time is over the 10 s a sample that these benches aim at once the core is extracted. On the
schematic precal took 3 to 6 s and trip 8.5 to 8.7 s of ngspice time a sample at ss_cold and
ss_hot. With the extracted core, on a machine shared with other runs, precal took 23 s and trip
37 s; the schematic trip took 10.4 s in the same conditions, so the extraction costs about 3.5
times. ac, loop and noise slow down alike.

## What failed

**Operating point on mismatch samples.** `signoff sim signoff/orit.toml ac --corner ss_cold
--samples 8` stopped on samples 5 and 7 with "Transient op failed, timestep too small". The logs
show NaN on every node after gmin and source stepping, with "singular matrix" warnings at the
rppd units' internal nodes. A nodeset on the ports only failed on other samples (3 and 6), as did
no nodeset, KLU, and source stepping alone; which samples failed moved with every change. A node
held only by off devices leaves the matrix near singular at the benches' gmin of 1e-15. With
`.option rshunt=1e14` (100 TΩ from every node to ground) a bare operating point converged on all
80 samples at ss_cold and ss_hot, with or without a nodeset, on the same output common mode and
supply current as a start-up transient of each sample. benches/lib/channel_fixed.spice and
benches/loop.sp now carry that option and a nodeset on inp, inn, outp and outn only.

On the schematic, run before and after the change with the same cells at the five corners, ac,
loop, noise and hd3 print the same figures. startup prints the same cm_error_mv, and its
settle_us moves by 2 ns at most (0.59903 to 0.60099 µs at ff_cold), because that figure is the
last time step outside the 10 mV band and the steps, up to 5 ns, follow the operating point's
last digits. A 1 TΩ shunt moved the loop and noise figures in the fifth digit, 100 TΩ in none.
Every sampled bench converged on all 40 samples at ss_cold and at ss_hot
(`signoff sim signoff/orit.toml BENCH --corner ss_cold,ss_hot --samples 40 -j 3`): ac, loop,
noise, hd3, startup, precal and trip with the extracted core, and ac, loop, noise, startup,
precal and trip on the core's schematic as well.

Each point of precal needs gmin stepping, on the extracted core about 2 s. A DC sweep over the
points does not carry the solution from one to the next in this circuit either, but it gives the
same figures as separate operating points in a little less time, so precal is one sweep.

**A second operating point with cal_en high.** precal first also measured the DAC's centring
step at code 32 with cal_en high. That operating point failed at ss_cold without mismatch even
with the shunt, so the step was dropped; the DAC's own notes give it.

**A metastable latch in the trip bench.** The trip bench starts from its operating point with en
high. In some samples that point left the comparator's SR latch metastable, which drew up to
22 µA through both NOR gates until the first strobe and showed as a change after done of 3 to
22 µA. A nodeset on the latch let Newton drift back to the metastable point in 8 of 80 samples,
so the operating point is now solved with the latch held at cmp low (.ic without uic). The trip
points did not move, and every change after done is now 0.029 to 0.042 µA.

**Benches that drew other mismatch.** The review of the first cut (design review, findings 13
and 14) found that the comparator's standalone offset bench gave a pair threshold difference of
−4.16 mV for seed 1 at tt where the channel gives −0.45 mV, because its devices came first in the
deck. It is replaced by the trip bench. The standalone benches of the comparator (decision time,
idle current), the DAC bits, the bias block and a behavioural calibration loop were run by no row
and are removed. Their figures now come from precal and trip, or, for the bias block, only from
the channel's start-up, supply and small-signal rows.
