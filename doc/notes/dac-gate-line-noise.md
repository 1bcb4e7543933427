# DAC gate-line noise

Noise on the DAC's unit gate line is common to every unit, so it reaches the input in
proportion to the code's distance from mid-scale. The line was driven straight from the
diode node ib, which carries about 21 to 32 nV/√Hz at 100 kHz from the diode and the bias
sink. At code 56, which cancels a −12.5 µA source, the noise bench gave 6.27 pA/√Hz at
ff_hot, 6.22 at ss_hot and 5.20 at tt, over the specification's 6 pA/√Hz, although the DAC is
built to cancel up to ±15.75 µA.

## Filter

The unit gates now sit behind an RC low-pass with its corner near 8 kHz. An rppd of 1 MΩ
(0.5 µm wide, 40 segments of 48.5 µm) runs from ib to the gate line, and 20 pF of cap_cmim
holds the line: two units of 6.2 pF to vdd and one of 7.5 pF to the start-up kick node,
which is held at vss by a wide inverter while en is high. At 100 kHz the filter takes the
diode node's noise down twelvefold, and what is left on the line is mostly the resistor's
own thermal noise, √(4kT/R)/(2πfC), 7 to 12 nV/√Hz.

The resistor is a compromise between noise and offset. The units' gate leakage, about 1 nA
at ff_hot in the kit's models, flows through it and lifts the line above ib once the bypass
is open. A larger resistor with a smaller capacitor would be as quiet but would move the
units further after done (see below).

Figures from `signoff sim signoff/orit.toml noise_codes --corner X` and
`signoff sim signoff/orit.toml noise --corner X`, schematic:

| corner | input noise, codes 0 and 63 (pA/√Hz) | input noise, code 21 (pA/√Hz) | gate line (nV/√Hz) | diode node (nV/√Hz) | ratio |
| --- | --- | --- | --- | --- | --- |
| tt | 4.41 | 4.22 | 9.2 | 25.8 | 0.35 |
| ss_cold | 3.68 | 3.50 | 7.1 | 21.9 | 0.32 |
| ss_hot | 5.52 | 5.41 | 9.2 | 31.8 | 0.29 |
| ff_cold | 3.82 | 3.49 | 9.4 | 21.6 | 0.43 |
| ff_hot | 5.62 | 5.42 | 12.1 | 30.9 | 0.39 |

Code 0 and code 63 give the same figure to three digits, each with the source that it
cancels (+15.75 and −15.75 µA). The gate line's share at the end codes is now about 1.5
pA/√Hz at ff_hot, against about 4 pA/√Hz before. The DAC alone gives 1.62 pA/√Hz at code 21
and 2.06 pA/√Hz at code 63 at tt (dac_noise, a DAC-alone .noise bench removed since), with the line's share at code 21 down from 1.44
to 0.50 pA/√Hz.

Both noise benches run .noise at the operating point of the settled channel, en high and
cal_en low, where the bypass is open. Each prints the ratio of the gate line's noise to the
diode node's and withholds its figure unless the ratio is under 0.6 (about 1 with the
bypass closed). noise_codes also withholds it unless a resistor of the filter's geometry, simulated alone,
shows at least 0.8 of the thermal noise of its own resistance (0.998 at tt,
`signoff sim signoff/orit.toml noise_codes --corner tt`). The filter inside the drawn DAC has
no stable device names, so its own noise on the line cannot be read.

## Bypass

Charging 20 pF through 1 MΩ takes about 100 µs, so the resistor is shorted from power-down
through start-up and the search. Three switches lie across it.

| switch | gate | closed |
| --- | --- | --- |
| PMOS 4/0.13 µm | en | en low, while ib is near vdd |
| NMOS 8/1 µm | start | from en until the search begins, or for 4 to 12 µs without a search |
| NMOS 2/1 µm | cal_en | during the search |

The NMOS switches see vdd minus the ib node, which is the diode's Vsg (0.44 to 0.59 V over the
corners), and the long channel keeps their threshold low enough for that. start comes from a
5 pF MOS capacitor that is held at vdd while en is low and drained by a 0.15/80 µm NMOS once en
is high, through two inverters; cal_en clears it as soon as the search starts.

Every gate in the bypass is either driven by en or cal_en directly or is low after done. An
operating point with en high and cal_en low is then the settled channel, filter in circuit,
and gmin and source stepping never flip a switch on the way to it.

The kick capacitor is what keeps start-up fast. With all 20 pF to vdd, the bias sink's 10 µA
had to slew the line by its full Vsg, and the start-up bench went from 0.73 to 1.35 µs at tt
and from 0.97 to 1.65 µs at ss_hot. With 7.5 pF on the kick node, en rising pulls the line
down by about a third of vdd at once, never past its working point at the fast corners, and
start-up is back at 0.73 (tt), 0.82 (ss_cold), 0.99 (ss_hot), 0.60 (ff_cold) and 0.78 µs
(ff_hot), from `signoff sim signoff/orit.toml startup --corner X`.

## Opening after done

When cal_en falls the search switch opens. Its channel charge steps the line down by 0.12 to
0.15 mV, which decays through the resistor, and then the leakage drop builds up with the same
20 µs time constant and lifts the line by 0.2 to 1.1 mV. Every unit moves by the same
fraction, so the error grows with the code's distance from mid-scale. The dac_bypass bench runs
a search at code 63 and measures the DAC's total current relative to its value just before
done (`signoff sim signoff/orit.toml dac_bypass --corner X`, schematic):

| corner | line step (mV) | 1 µs after done | 3 µs after done | settled | at codes 0 and 63 (LSB) |
| --- | --- | --- | --- | --- | --- |
| tt | −0.137 | +0.111% | +0.073% | −0.35% | 0.11 |
| ss_cold | −0.118 | +0.119% | +0.097% | −0.19% | 0.06 |
| ss_hot | −0.135 | +0.091% | +0.060% | −0.36% | 0.11 |
| ff_cold | −0.138 | +0.124% | +0.065% | −0.45% | 0.14 |
| ff_hot | −0.155 | +0.079% | −0.013% | −0.84% | 0.27 |

One LSB is 1 µA of differential current, about 5 mV at the output. At the slow corners where
the calibration yield is judged, the bypass moves the calibrated output by at most 0.11 LSB,
about 0.6 mV, and at code 21, the bench's own case, by a third of that. The calibration
residual row is not at risk from it. The charge injection alone, seen 1 to 3 µs after done,
is under 0.04 LSB.

The DAC-only benches (dac_dc, and dac_noise before it was removed) and the channel's precal bench solve the settled state
after done, so the DAC steps that precal reports are those after done. During the search the units run
higher by the settled shift in the table, 0.19% to 0.36% at the slow corners.

## What failed on the way

**Noise over the row at the end codes.** Shown by the noise bench at code 56 as above. The
cause was the unfiltered gate line. Fixed by the filter.

**Operating point with a stateful bypass.** The first bypass control was a NOR latch set by
cal_en and cleared by en low, and then a flag charged by a 12 nA trickle. Both made the
operating point of the small-signal benches, where en is high and cal_en low from the start,
hard to find. In a trial .noise run of the channel at codes 0, 21 and 63 the latch sat
metastable at ss_hot (both outputs at 0.58 V) and in the wrong state at ff_hot at code 63,
despite a nodeset. With the flag, noise and ac at tt and ss_cold and loop at ss_cold failed
gmin and source stepping and fell back to a transient operating point, which left the slow
nodes unsettled (`signoff sim signoff/orit.toml noise --corner ss_cold`, and ac and loop
likewise). Every variant that converged kept the switches across the resistor in one state
through gmin and source stepping, so we take a weakly held node that flips such a switch part
way, and with it the DAC's current, as the cause. Fixed by the gate rule above; noise, ac and
loop now converge without fallback at all five corners.

**Start-up slowed by the filter capacitor.** Shown by the start-up bench as above. Fixed by
the kick capacitor.

**Start-up switch too weak.** An NMOS of 2/1 µm saturated near 5 µA, and 1.5 µs after en the
DAC's current was still 44% low at tt (a transient of the DAC and bias with en stepped). It is
now 8/1 µm.
