# Transimpedance trim

Each channel has a 5-bit trim of its transimpedance, trim4 to trim0, so that the I and Q
channels can be matched while staying one cell. Code 16 gives the untrimmed transimpedance,
and a higher code gives a higher one, in steps of about 0.25%. The trim lives in the feedback
network of the core (cells/fbnet.spice) and is drawn in the core's resistor row beside Rf.

## Circuit

Each side's Rf is still two equal rppd units in series, now 2 × 19.95 µm instead of
2 × 19.2 µm, 3.9% more, so that the branches that are on at code 16 bring it back to the
untrimmed value. Five switched branches lie in parallel with it. Every branch is made of equal
rppd units of 124 kΩ at tt (w 0.5 µm, twelve legs of 19.6 µm, eleven bends), so that the binary
ratios hold at every corner and the trim has the temperature coefficient of Rf itself.

| bit | units | hangs on | conductance | counts as | switch |
| --- | --- | --- | --- | --- | --- |
| 4 | 1 | output (fbn, fbp) | 8 µS | 8 µS, 16 steps | 24 µm, 4 fingers |
| 3 | 2 | output | 4 µS | 4 µS, 8 steps | 12 µm, 2 fingers |
| 2 | 1 | Rf's midpoint (rfp, rfn) | 8 µS | 2 µS, 4 steps | 24 µm, 4 fingers |
| 1 | 2 | Rf's midpoint | 4 µS | 1 µS, 2 steps | 12 µm, 2 fingers |
| 0 | 4 | Rf's midpoint | 2 µS | 0.5 µS, 1 step | 6 µm, 1 finger |

A trim bit at 0 closes its branch, which raises the feedback conductance and lowers the
transimpedance. At code 16 bits 3 to 0 are closed, 7.5 µS against 192.5 µS of the raised Rf,
and one step is 0.5 µS, 0.25% of the total.

A branch from Rf's midpoint to the virtual ground sees half the output voltage, and half of
the current it draws is taken back from the lower half of Rf, so it counts a quarter of a branch
on the output. The three low bits therefore need 7 units a side instead of 28, and the whole
trim 10 units a side instead of 31. Ten units of 9 µm pitch fit on each side of Rf in the
resistor row, which is 23 µm tall; 31 would have needed about 280 µm a side. The network's
noise into the shorted virtual ground is that of a plain resistor of the same transfer
conductance, so the trim adds noise only through the conductance that it adds.

Each switch sits at the virtual-ground end of its branch, so it carries only its branch's
current, and is a PMOS (L 0.13 µm) in an n-well of its own tied to the virtual ground, which is
its source. Without body effect its gate at 0 gives it the whole of the virtual ground's
voltage as Vsg, 0.64 V at ss_cold, where an NMOS gated from vdd would have only about 0.44 V of
Vgs against a threshold raised by body effect. With its gate at vdd it is held off, its gate
0.44 V or more above its source. Each switch's width is in proportion to its branch's
conductance, so its on-resistance is the same share of every branch. The well adds its
junction to each virtual ground, against the 20 pF of Cf there.

## Layout

The units of each side stand in the resistor row beside Rf, bit 4 innermost, mirrored about the centre line; every unit has both contacts at its bottom, and the
units of one branch are joined contact to contact in Metal1. The five switches of each side stand
in a short PMOS row outside the units, with their well tap strapped to the virtual ground's
Metal4 link. Five trim lines on Metal3 run across the whole row over the units' lower ends, take
the switch gates on both sides, and end at the core's left edge, where they are the core's
ports trim4 to trim0. The channel carries them straight out on Metal3 to five pins on its left
edge. The core keeps its outline (402 × 325 µm) and every row and channel where it was, and
its wiring capacitance grows from 2,662 to 3,303 fF.

The kit's antenna deck, run alone on the channel's GDS, reports the same 24 gates as in the
review of the channel as drawn, and none on the trim lines.

## Figures

All figures come from commit 7b7031e with `make layout lef extract`, on the channel's flat
merged extraction at the nominal sample: `signoff sim signoff/orit.toml BENCH --corner C`. The
core's and the channel's own configurations, `signoff run signoff/core.toml` and `signoff run
-j 2 signoff/channel.toml`, ended SIGNOFF PASS at the same commit, with the core's
transimpedance at code 16 between 78.925 dBΩ (ff_cold) and 80.636 dBΩ (ss_hot).

### Transimpedance at every code

From the bench trim_ac, which sets each of the 32 codes in turn and runs a one-point AC
analysis at 100 kHz (23 s a corner). A step is the rise from one code to the next, in percent
of the lower code's transimpedance.

| corner | smallest step (%) | largest step (%) | zt at code 0 (dBΩ) | zt at code 16 (dBΩ) | zt at code 31 (dBΩ) | code 0 against 16 (%) | code 31 against 16 (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.234 | 0.288 | 79.484 | 79.826 | 80.156 | −3.86 | +3.87 |
| ss_cold | 0.233 | 0.285 | 80.235 | 80.574 | 80.902 | −3.83 | +3.85 |
| ss_hot | 0.228 | 0.277 | 80.300 | 80.632 | 80.950 | −3.74 | +3.73 |
| ff_cold | 0.235 | 0.290 | 78.581 | 78.925 | 79.257 | −3.88 | +3.90 |
| ff_hot | 0.234 | 0.289 | 78.676 | 79.018 | 79.349 | −3.86 | +3.88 |

Every step lies between 0.1 and 0.4% at every corner, so the trim is monotonic. The steps
grow from 0.234% at code 0 to 0.260% at code 30 (tt) as the total conductance falls. The three
carries out of bit 2 (codes 7 to 8, 15 to 16 and 23 to 24) are 13 to 15% larger than their
neighbours, 0.276 to 0.288% at tt. At each of them the three midpoint bits turn from all off
to all on, and the midpoint's own resistance (Rf/4, 1.3 kΩ) shrinks their seven steps by about
1.8% when all are on; the 0.06 µS that they fall short of a branch on the output lands on the
carry.

### Switch on-resistance

trim_ac also prints the on-resistance of a copy of the bit-4 switch (24 µm) with its source at
the virtual ground's voltage, fed 1 µA, and the resistance of one unit alone, at the same
corner.

| corner | virtual ground (V) | switch (Ω) | unit (kΩ) | share of the unit |
| --- | --- | --- | --- | --- |
| tt | 0.667 | 263 | 123.6 | 0.21% |
| ss_cold | 0.639 | 593 | 134.7 | 0.44% |
| ss_hot | 0.654 | 351 | 138.8 | 0.25% |
| ff_cold | 0.702 | 166 | 110.2 | 0.15% |
| ff_hot | 0.721 | 146 | 113.6 | 0.13% |

The switches' share, 0.13 to 0.44% of a branch, changes the 7.5 µS that is on at code 16 by
at most 0.03 µS, under 0.02% of the transimpedance. The transimpedance at code 16 is within
0.01 dB of the untrimmed channel's (Channel layout, Figures) at every corner.

### Stability and noise at the end codes

From the benches loop_trim0, loop_trim31, noise_trim0 and noise_trim31, which set the trim and
include the shared loop and noise decks, and from loop and noise at code 16. ff_hot is not a
corner of the end-code loop rows and was run for its CM phase margin, the least of all.

| corner | code | phase margin (deg) | CM phase margin (deg) | DM crossover (MHz) |
| --- | --- | --- | --- | --- |
| ff_cold | 0 | 66.40 | 66.33 | 15.81 |
| ff_cold | 16 | 66.51 | 66.31 | 15.82 |
| ff_cold | 31 | 66.66 | 66.27 | 15.84 |
| ss_hot | 0 | 76.43 | 78.46 | 8.12 |
| ss_hot | 16 | 76.65 | 78.53 | 8.12 |
| ss_hot | 31 | 76.94 | 78.60 | 8.11 |
| ff_hot | 0 | 71.82 | 58.51 | 9.32 |
| ff_hot | 16 | 72.04 | 58.51 | 9.33 |
| ff_hot | 31 | 72.31 | 58.49 | 9.34 |

| corner | code | input noise at 100 kHz (pA/√Hz) |
| --- | --- | --- |
| ff_hot | 0 | 5.466 |
| ff_hot | 16 | 5.423 |
| ff_hot | 31 | 5.384 |

The loop crosses over where Cf, not Rf, sets the feedback, so the end codes move either phase
margin by under 0.6°. The trim moves the noise by under 0.05 pA/√Hz.

### Bandwidth at the end codes

A copy of benches/ac.sp with the trim at 0 and at 31, run from a scratch copy of the orit
configuration at the same commit, gives the -3 dB bandwidth below; code 16 is the ac bench
itself. The bandwidth row (1.0 MHz) holds at code 31 at ss_hot with 1.087 MHz.

| corner | code 0 (MHz) | code 16 (MHz) | code 31 (MHz) |
| --- | --- | --- | --- |
| tt | 1.518 | 1.454 | 1.398 |
| ss_cold | 1.276 | 1.224 | 1.178 |
| ss_hot | 1.179 | 1.131 | 1.087 |
| ff_cold | 1.949 | 1.866 | 1.792 |
| ff_hot | 1.825 | 1.744 | 1.674 |

### Other rows at code 16

The existing rows that the trim could move, on the same commit: transimpedance 79.826 dBΩ at
tt and 78.925 to 80.632 dBΩ over the corners (ac), bandwidth 1.131 MHz at ss_hot, phase margin
66.51° at ff_cold and CM phase margin 58.51° at ff_hot (loop), noise 4.216 pA/√Hz at tt and
5.423 at ff_hot (noise), and HD3 −78.58 dBc at tt (hd3), as before the trim. The start-up bench
at ss_hot on 40 mismatch samples settled within 1.09 µs with the output CM at most 41 mV from
vdd/2.
