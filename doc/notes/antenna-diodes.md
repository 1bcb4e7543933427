# Antenna diodes

signoff runs no antenna rules. The kit's antenna deck (its KLayout DRC with `--antenna_only`)
on the channel of commit 11f629d listed 120 violations: 24 gates, each over Ant.b (a cumulative
metal-to-gate area ratio of 200 without a diode) at Metal3, Metal4, Metal5, TopMetal1 and
TopMetal2. They are the DAC's code and cal_en input inverters, whose straight Metal3 lines from
the left edge hold about 60 µm² on a 0.195 µm² gate, the comparator's clk and cal_en gates, and
the en gates of the core and the bias block. The LEF gave no antenna areas, so a top-level
router could not judge its own routes to these pins either.

## Fix

Each digital input of the channel (en, clk, cal_en, code5 to code0) has a kit dpantenna of
0.78 × 0.78 µm under its Metal3 line near its pin, stacked up to it: those of cal_en and the
codes in a staircase 1.5 µm apart along their lines, those of en and clk beside the bundle.
The Metal3 branches that reach gates only through the Metal4 bundle get one each as well: en
to the DAC and to the bias block, clk and cal_en to the comparator. The kit's deck credits a
diode anywhere on a net, but while Metal3 is etched those branches are not yet joined to the
diode at the pin. Each group of diodes shares an NWell with an ntap strip tied on Metal1 to the
left vdd ring. `antenna_diode(net, x, y)` and `diode_well(...)` in layout/channel.py draw them,
so the trim inputs get theirs by a call each at their lines. The diodes are in
cells/channel.spice, anode on the input and cathode on vdd, and LVS matches them; with one
diode's terminals swapped in the schematic, LVS fails on that port. Judged alone, the core
still had its two en gates over Ant.b (10 violations), so the core has a dpantenna of its own
on en, under the end of its en track, in an NWell joined to the load row's. layout/lef.py
writes ANTENNAGATEAREA and ANTENNADIFFAREA for each signal pin from a net extraction of the
GDS.

## Failures on the way

| what failed | cause | fix | run that showed it |
| --- | --- | --- | --- |
| DRC LU.b, 9 violations | the first diodes were dantenna (n+ in the substrate), more than 20 µm from any substrate tie | a ptap strip below them, then dpantenna (below) | `signoff run signoff/channel.toml --only lvs,drc` |
| the cmp_bounce deck stalled at tt: "Timestep too small ... trouble with node d.xdut.x451.d1#internal", clk's dantenna | the kit's dantenna model (series resistance of about 360 kΩ, a transit time of 0.7 µs and soft breakdown) stalls ngspice with gear and reltol 1e-4 at clock edges; a lone dantenna driven through 50 Ω stalled with 50 ps and 1 ns edges and ran with 200 ps ones, and ran once any of the three was taken out of a copy of the model | dpantenna, p+ in an NWell on vdd, whose model has a transit time of 1 ps; a lone one ran with 10 ps to 1 ns edges, and the whole channel runs every deck tried | `signoff sim signoff/orit.toml cmp_bounce --corner tt` |
| DRC pSD.b, 6 violations | dpantenna's pSD is 1.14 µm wide, and the staircase steps were 1.2 µm | steps of 1.5 µm | `signoff run signoff/channel.toml --only lvs,drc` |
| antenna deck on the core alone: 10 violations | the core's en track and links alone exceed Ant.b | the core's own dpantenna on en | `.venv/bin/python benches/antenna.py` |

## Runs after the fix

benches/antenna.py, the bench antenna of signoff/orit.toml, runs the deck on the core, DAC,
comparator, bias block and channel from build/gds, one thread each, and counts the items in
each report; a missing GDS or report, or one that does not parse, stops it with no figure. At
commit 202a5b7 it printed 0 for each cell and 0 in all (19.5 s at f80a250, where the channel
had its diodes at the pins only). `signoff run signoff/channel.toml` and `signoff run
signoff/comparator.toml` end SIGNOFF PASS at 202a5b7, and `signoff run signoff/core.toml` at
f80a250, whose core is the same.

A private net extraction of the channel's GDS at each metal step (KLayout's LayoutToNetlist
joined up to that metal only, with any diffusion counted as a diode as the deck counts it)
finds the gates whose metal so far exceeds 200 times their area with no diode on the net yet:

| channel | Metal3 step | Metal4 to TopMetal2 steps |
| --- | --- | --- |
| 11f629d, no diodes | 11 nets | 7 nets each |
| f80a250, diodes at the pins | 3 nets: the comparator's clk (231) and cal_en (400) and the bias block's en (542) | none |
| 202a5b7, diodes on the branches too | none | none |

Antenna areas in the LEF at 202a5b7:

| pin | gate (µm²) | diffusion (µm²) |
| --- | --- | --- |
| en | 16.238 | 2.434 (four diodes, one in the core) |
| clk | 0.325 | 1.217 |
| cal_en | 2.455 | 1.217 |
| code5 to code0 | 0.195 each | 0.608 each |
| cmp | none | 2.280 (the output inverter's drains) |
