# DAC sizing

The DAC has 63 PMOS unit sources of 0.5 µA in binary groups. A group of 2^k units is one
sg13_lv_pmos with ng = 2^k fingers of the unit's width, so its mismatch draw scales with its
area like 2^k separate units would. Each group is steered by a pair of PMOS switches (1 µm per
unit, L 0.13 µm) to inp when its code bit is high and to inn when it is low. The switches' gates
swing between vss and vdd from two inverters per bit inside the DAC, so an on switch runs in
triode and the unit below it is the only device that needs saturation. There is no cascode,
because at 1.08 V only about 0.45 V lies between vdd and the virtual ground.

The unit gate line comes from a PMOS diode of twenty unit widths fed by the 10 µA that the bias
block sinks from the ib pin, through an RC filter of 1 MΩ and 20 pF that is bypassed from
power-down until the search has ended. The filter and its bypass are described in the note on
the DAC's gate-line noise. Two half units on the same line centre the calibration residual, as
the note on the centred residual describes. The DAC draws about 32 µA from vdd into the
virtual grounds, plus the 10 µA of its diode; its logic draws no static current.

## Ports

| port | direction | description |
| --- | --- | --- |
| inp, inn | out | unit currents into the virtual grounds |
| code5 to code0 | in | code, true polarity; a high bit sends its group to inp |
| ib | in | diode node, sunk by the bias block |
| en | in | high while the channel is enabled; low closes the filter bypass and resets the start-up timer |
| cal_en | in | high during the search; closes the filter bypass and sends both centring halves to inn |
| vdd, vss | supply | |

## Unit

| quantity | value |
| --- | --- |
| W / L | 1.2 µm / 4 µm (one finger) |
| gm/ID at 0.5 µA | 9.5 (tt), 11.0 (ss_cold), 7.8 (ss_hot), 11.1 (ff_cold), 8.0 (ff_hot) |
| Vdsat | 0.19 V (tt), 0.16 to 0.24 V over the corners |
| Vsg (the ib node sits at vdd minus this) | 0.53 V (tt), 0.59 V (ss_cold), 0.54 V (ss_hot), 0.49 V (ff_cold), 0.44 V (ff_hot) |
| gm/gds from the tables | about 200 |

The kit's mismatch model gives σ(Vth) = 2.2 mV·µm/√(WL) and σ(β) = 0.33%·µm/√(WL) for
sg13_lv_pmos. At WL = 4.8 µm² and gm/ID 9.5 that is about 1.0% per unit, inside the 1.5% target.

A centring half unit is 1.2 µm / 8 µm, a unit's width at twice its length. A half unit of
0.6 µm / 4 µm gave 0.26 to 0.29 µA instead of 0.25 µA, because the narrow device carries more
than its width's share, while the long one stays within 1% of half an LSB at every corner
(table below).

## Measured

These come from `signoff sim signoff/orit.toml BENCH --corner X` on the schematic, with BENCH
dac_dc and the DAC-alone benches dac_bits and bias, removed since, and from the same command on a working configuration that also listed
dac_noise, a DAC-alone noise bench removed since. dac_dc no longer prints the unit margin,
which it read from device parameters that the drawn DAC's extraction renames; the headroom
table of the extracted channel (doc/notes/channel-headroom.md) now gives it.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| code 21 differential current (µA), dac_dc at vdd/2 + 80 mV | −10.58 | −10.49 | −10.56 | −10.63 | −10.75 |
| common current (µA) | 32.24 | 31.97 | 32.20 | 32.41 | 32.79 |
| worst change at codes 0, 21 and 63 over vdd/2 + 80 mV ± 0.1 V (%) | 0.65 | 0.61 | 0.70 | 0.67 | 0.53 |
| worst unit Vds − Vdsat over that range (mV) | 225 | 191 | 120 | 317 | 247 |
| worst on-switch Vds over that range (mV) | 11 | 87 | 22 | 5 | 4 |
| centring step at code 32 (µA), cal_en high minus low | −0.507 | −0.504 | −0.505 | −0.510 | −0.514 |
| LSB (µA), former dac_bits | 1.008 | 0.999 | 1.006 | 1.013 | 1.024 |
| noise at code 21 (pA/√Hz), dac_noise | 1.62 | 1.54 | 1.65 | 1.59 | 1.72 |
| noise at code 63 (pA/√Hz) | 2.06 | 1.91 | 1.95 | 2.20 | 2.24 |
| units' share (pA/√Hz) | 1.54 | 1.48 | 1.60 | 1.48 | 1.62 |
| gate line's share at code 21 (pA/√Hz) | 0.50 | 0.44 | 0.41 | 0.59 | 0.56 |

The unit margin is worst at the top of the range (vdd/2 + 0.18 V), and the switch drop is
largest at the bottom (vdd/2 − 0.02 V at ss_cold, where the switch sits close to its
threshold).

Mismatch, 20 fixed-seed samples of the former dac_bits bench, which held the DAC and bias alone
(`--samples 20`). The precal bench now measures the steps and the carry's DNL inside the channel
(the note Mismatch benches):

| figure | tt | ss_cold | ss_hot |
| --- | --- | --- | --- |
| σ of bit 0 (one unit) | 0.93% | 1.08% | 0.76% |
| σ of the LSB (common scale, bias mirror included) | 0.60% | 0.72% | 0.45% |
| σ of DNL at the 31 to 32 carry (LSB) | 0.064 | 0.073 | 0.054 |

The bit-0 spread holds the common scale error as well, so the unit's own σ is a little lower.
The new devices inside the DAC come before the units in the netlist, so every sample draws
other values for the units than in the first cut; the spread agrees within what 20 samples
can resolve.

The noise bench runs .noise at code 21, at code 32 and at code 63. Every unit goes to one input
or the other at every code, so the units' share is the same at each code, while noise on the
gate line reaches the output as (c − 31.5) times a unit's share. The runs at 21 and 32 separate
the two parts.

Code steps settle quickly. With each input behind 1 kΩ and 40 pF (τ = 40 ns) the mid-scale carry
(31 to 32 and back, every bit toggling with 100 ps edges) was within 0.1 LSB of its final value
73 ns and 109 ns after the edge at tt, and the gate line moved by less than 1 mV. That run was a
one-off transient outside the benches, made before the gate-line filter, which now holds the
line with 20 pF instead of the units' own gate capacitance.

## Compliance row

The row dac_compliance holds the worst change of the DAC's differential output current at
codes 0, 21 and 63, over virtual grounds 0.1 V either side of vdd/2 + 80 mV, to 1% at ss_cold
and ss_hot, where the headroom is least. The 0.1 V covers an output common mode anywhere
inside the 100 mV that the start-up common-mode row allows. At the end codes 1% is 0.32 µA,
a third of an LSB, so even a common mode at the edge of that band would move a calibrated
offset by well under half an LSB, and a unit that left saturation would change the current by
far more than 1%. The measured worst is 0.61% at ss_cold and 0.70% at ss_hot.
