# cmp and clk

orit_cal samples cmp on the rising clk edge. In the channel as first drawn, cmp and clk ran
side by side in the left bundle, 1 µm apart on Metal4 for about 437 µm and on Metal3 above the
comparator, with their pins 0.8 µm apart, 44 fF between them in the extraction. cmp was driven
by an inverter of 1 µm NMOS and 2 µm PMOS. The calibration benches did not see it, because
their input bridge reads clk before the bounce arrives, while a flip-flop in silicon is clocked
later, through the clock tree.

## Run that showed it

benches/cmp_bounce.sp holds the channel with cal_en high, a 1 MHz clock with 50 ps edges
through 50 Ω, and a top-level load on cmp (a kit sg13g2_buf_1 input and 15 fF of wire, about
100 µm of Metal2 or Metal3 to orit_cal beside the channel). The mixer current is set 20 µA to
either side of the one that code 21 cancels, so the comparator holds cmp high in one run and
low in the other. The deck prints cmp's largest excursion within 50 ns of each rising clk edge,
away from its level before the edge, as a fraction of vdd. On the channel of commit 11f629d (a
copy of that commit with the deck of f80a250 added, `signoff sim signoff/orit.toml cmp_bounce`,
nominal sample) a low cmp rose by a third of vdd or more at every corner:

| corner | bounce, cmp low (of vdd) | peak of cmp (V) |
| --- | --- | --- |
| tt | 0.362 | 0.435 |
| ss_cold | 0.394 | 0.424 |
| ss_hot | 0.404 | 0.436 |
| ff_cold | 0.326 | 0.431 |
| ff_hot | 0.357 | 0.471 |

A high cmp rose above vdd by up to 0.42 V at the same edges (1.744 V at ff_hot).

## Fix

A vss shield runs between cmp and clk, on Metal4 in the bundle from below cmp's pin to the top
vss ring, and on Metal3 above the comparator between the two lines' runs, tied to the comparator's
vss riser there and to the left vss ring below. cmp's pin moved 4.8 µm above clk's. The
comparator's output inverter has four fingers a side (4 µm NMOS and 8 µm PMOS), which makes the
comparator 1.53 µm wider. The row cmp_bounce in signoff/orit.toml holds the bounce within 15%
of vdd at every corner.

## Runs after the fix

`signoff sim signoff/orit.toml cmp_bounce --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at
commit 202a5b7, nominal sample, from the channel's flat merged extraction:

| corner | bounce, cmp low | bounce, cmp high | row |
| --- | --- | --- | --- |
| tt | 0.00200 | 0.00006 | met |
| ss_cold | 0.00234 | 0.00005 | met |
| ss_hot | 0.00274 | 0.00006 | met |
| ff_cold | 0.00159 | 0.00007 | met |
| ff_hot | 0.00210 | 0.00007 | met |

The deck steps at most 2 ns apart between the breakpoints of the clock's edges. A copy of it
with at most 10 ps steps gave 0.001997 at tt against the deck's 0.001996 (a private
configuration that differs only in the deck, 202a5b7, 937 s of CPU), so the edges are
resolved. One corner takes 13.7 s of CPU at tt and 15.7 s at ss_hot (202a5b7).

With the larger output inverter the comparator's own row holds (comparator_trip_offset,
0.090 mV at worst, ff_hot, `signoff run signoff/comparator.toml`, SIGNOFF PASS at 202a5b7),
and the trip bench inside the channel (`signoff sim signoff/orit.toml trip`) gives a decision
time of 1.53 ns at tt and 2.48 ns at ss_cold (202a5b7), against 2.33 ns at the slowest corner
in the CI run of de05428.

## Troubles of the deck

With cal_en high from the start, and with the full 20 µA offset at the start, ngspice found no
operating point at ss_cold ("Transient op failed, timestep too small"), on the channel of
11f629d as well. cal_en now rises at 0.1 µs, and the offset ramps in over the first 0.2 µs;
the first strobe is at 0.5 µs. A first version of the antenna diodes stalled the deck at the
first clock edge (Antenna diodes).
