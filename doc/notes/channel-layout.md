# Channel layout

The channel of cells/channel.spice is drawn as one cell, channel, by layout/channel.py. The
script reads each block's own GDS (build/gds/core.gds, dac.gds, comparator.gds, bias.gds, as
their scripts draw them) into a layout of its own, copies its top cell in with
`Cell.copy_tree`, and draws only what lies between the blocks: the routes, a supply ring with
straps, and the channel's pins. A separate read of each block is needed because the blocks'
PCell sub-cells share names, and one read of all four would merge them. No block script was
changed, since every block pin was reached either from above or along its own track on a
layer that the block leaves free there. `make build/gds/channel.gds` writes the cell and
doc/plots/channel_layout.png, and `make build/extracted/channel_merged.spice` writes the
finger-merged extraction. The cell is 454 × 756 µm and is judged alone by signoff/channel.toml.

## Floorplan

Coordinates are those in which layout/channel.py draws, in µm, with the core at its own origin
(x = 0 on its centre line, y = 0 at the bottom of its capacitor array). The script then moves
the whole cell by (227, 324), so that its lower-left corner is at (0, 0) in the GDS and in the
LEF (Stream-out origin).

| block | placement | extent (x, y) | reason |
| --- | --- | --- | --- |
| core | as drawn, at (0, 0) | −201 to 201, −0.6 to 324.6 | the centre of the cell |
| DAC | as drawn, at (0, −232) | −104.7 to 104.7, −232.6 to −6.4 | right under the core's capacitor array, whose TopMetal2 lines carry inp and inn; the DAC's output tracks are near its top |
| comparator | mirrored about the 45° line, at (0, 340) | −20.7 to 20.7, 339.9 to 413.3 | above the core, on its centre line between outp and outn, with its inputs facing down and its logic pins facing up |
| bias | as drawn, at (0, −310) | −111.0 to 106.0, −310.2 to −238.6 | under the DAC, next to the DAC's ib track; its ib_ota and ib_cmfb lines carry DC only, so they can be long |

The gaps are 5.8 µm between core and DAC, 6.0 µm between DAC and bias (where the three bias
lines turn) and 15.2 µm between core and comparator (where outp and outn turn). The comparator's
mirror keeps inp to the left of inn once its input side faces the core, so the two output routes
do not cross.

A vss ring on Metal1 (4 µm wide, at the cell's edge) and a vdd ring on Metal2 (4 µm wide, 2 µm
inside it) run round the cell. Each strap crosses the other ring on its own layer: vss straps are
Metal1 and end in a Via1 array on the block's vss spine, and vdd straps are Metal2 and join the
block's vdd spine directly. The DAC's vdd spine lies inside its vss spine, so its strap bridges
the vss spine on Metal3. The comparator's vdd spine ends at its right side and is continued on
Metal2 to the ring. Its vss spine is boxed in by the vdd rails, so vss is taken from the
logic's ptap rail, whose Metal1 ends at the comparator's top edge, up to the top ring.

## Routes between the blocks

Lengths are along the centre line of what layout/channel.py draws, from the block's metal to
the other block's metal.

| net | from, to | layers | length (µm) |
| --- | --- | --- | --- |
| inp | DAC inp track at x = 10, core's inp TopMetal2 line at (−129.4, 14.4) | Metal4 jog, TopMetal2 (2 µm) | 4.05 + 193.78 |
| inn | DAC inn track at x = 10, core's inn TopMetal2 line at (129.4, 43.3) | Metal4 jog, TopMetal2 (2 µm) | 4.05 + 193.78 |
| inp, inn mixer pins | from the route down the gaps beside the DAC and the bias to the bottom edge | TopMetal2 (2 µm) | 284.0, 292.9 |
| outp | core's Metal4 link at (−155, 200), comparator inp | TopMetal2, Metal3 riser | 291.4 + 3.9 |
| outn | core's Metal4 link at (155, 200), comparator inn | TopMetal2, Metal3 riser | 284.8 + 8.9 |
| outp, outn pins | from the route to the top edge | TopMetal2 | 96, 101 |
| fbp, fbn | core's Metal4 links at x = 1.5 and −1.5, top edge at x = −163 and 163 | TopMetal2 | 406.5, 412.5 |
| ib_ota | bias track, core track at (−19.75, 132.9) | Metal4, Metal3, Metal4 bundle, Metal3 | 746 |
| ib_cmfb | bias track, core track at (−71.75, 273.3) | Metal4, Metal3, Metal4 bundle, Metal3 | 839 |
| ib_dac | bias track, DAC ib track at its left side | Metal4, Metal3, Metal4, Metal3 | 262 |

The DAC's inp and inn tracks lie 0.8 µm apart, and both run from x = −13 to 39.8 at the top of
the DAC. Each is tapped at x = 10, where neither track has a drop of the DAC's own, and each takes
a 4.05 µm Metal4 jog (inp down, inn up) to a stack up to TopMetal2. The core's inn line sits
28.9 µm higher in the capacitor array than its inp line, and the tap point and jog were chosen
so that this is made up by the horizontal runs: both routes are 193.78 µm of TopMetal2 and
4.05 µm of Metal4. The core's outputs and feedback side are reached from above, on their Metal4
links, where Metal5 to TopMetal2 are free. fbp and fbn cross the core on TopMetal2 to the top
edge, outside outp and outn, so each feedback pin sits 8 µm from its output pin for the join
at the level above.

The digital lines, en and two of the bias lines run in a bundle of Metal4 verticals at 1 µm
pitch between the vdd ring and the core's left side, with Metal3 lines out to each block's track
ends and to the pins. From the left they are cmp, a vss shield, clk, cal_en, en, ib_ota and
ib_cmfb, so the static en stands between the lines that switch during calibration and the two
bias lines, and clk's edges do not reach cmp (cmp and clk). Above the comparator the shield
continues on Metal3 between the two lines' runs to the bundle.

## Ports

| port | layer | position (µm) | edge |
| --- | --- | --- | --- |
| inp | TopMetal2 | (−129.4, −323) | bottom |
| inn | TopMetal2 | (129.4, −323) | bottom |
| vss | TopMetal1 strap over the vss ring | x −227 to −222 and 222 to 227, full height | left and right |
| vdd | TopMetal1 strap over the vdd ring | x −220.3 to −215.3 and 215.3 to 220.3, full height | left and right |
| outp | TopMetal2 | (−155, 431) | top |
| outn | TopMetal2 | (155, 431) | top |
| fbp | TopMetal2 | (−163, 431) | top |
| fbn | TopMetal2 | (163, 431) | top |
| en | Metal3 | (−226.5, −28.53) | left |
| cal_en | Metal3 | (−226.5, −27.73) | left |
| code0 to code5 | Metal3 | (−226.5, −26.93) to (−226.5, −22.93), 0.8 µm pitch | left |
| clk | Metal3 | (−226.5, −22.13) | left |
| cmp | Metal3 | (−226.5, −17.33) | left |
| iref | Metal3 | (−226.5, −288.9) | left |
| trim4 to trim0 | Metal3 | (−226.5, 138.93) to (−226.5, 142.13), 0.8 µm pitch | left |

The digital pins are one group of eleven on the left edge, level with the DAC's code tracks,
so the code lines run straight out; cmp stands 4.8 µm above clk. Each digital input has a
dpantenna under its line (Antenna diodes). Each pin is a datatype 2 box and a datatype 25 text
on its metal in the top cell. The blocks' own labels stay in their cells, where signoff does not
read them. The five trim pins stand apart, level with the core's trim lines, which run straight out
on Metal3 across the bundle's verticals, each with its diode beside the vdd ring.

## DRC and LVS problems

| what failed | cause | fix | run that showed it |
| --- | --- | --- | --- |
| LVS: the ports cmp and vss are shorted | the comparator's vss strap was first drawn 2 µm wide over the whole Metal1 at its top edge, which also held the output inverter's drain strip on cmp | the strap is 0.8 µm wide and starts on the ptap rail alone (x = −8.57) | `signoff extract signoff/channel.toml channel` |
| DRC: M3.b, 2 notches at (11.77, −35.3) | the first tap point, x = 12.05, put the Via3 pad 0.16 µm from a drop pad on the DAC's inn track | the tap moved to x = 10.0, clear of every drop on both tracks, with the jog lengthened to 4.05 µm to keep the two routes equal | `signoff run signoff/channel.toml -j 2` |
| spec: nothing fails under the pending row channel:spec:channel_transimpedance | the row stood in signoff/pending until the channel was drawn | the row was removed | the same run |

## Figures

From `signoff run signoff/channel.toml -j 2`, which ends SIGNOFF PASS:

| figure | value |
| --- | --- |
| channel.area_um2 | 343,224 µm² (454 × 756 µm) |
| channel.wiring_fF | 5,549 fF, in 1,300 capacitors (the four blocks alone have 4,562 fF) |
| DRC | no violation |
| LVS | 206 devices and 19 ports match |

The row channel_transimpedance (78 to 82 dBΩ, the differential output over the differential
source current at 100 kHz) on the extracted channel:

| corner | zt_db (dBΩ) |
| --- | --- |
| tt | 79.831 |
| ss_cold | 80.579 |
| ss_hot | 80.636 |
| ff_cold | 78.932 |
| ff_hot | 79.024 |

`signoff sim signoff/channel.toml channel_ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--schematic --out build/work-channel/schematic` gives the same five values to the printed
digit, and they equal the core alone (Core layout, Figures) within 0.01 dB, so the DAC,
the bias block and the routes leave the transimpedance as it was. These came from a first
bench of its own (benches/channel_ac.sp), which fed iref with 10 µA and 10 MΩ in parallel,
held en high through 50 Ω, set the DAC to code 21 with cal_en and clk low, and joined outp to
fbp and outn to fbn. The bench channel_ac now runs benches/ac.sp, the channel's own
small-signal deck, on the same conditions (benches/lib/channel_fixed.spice), so the two no
longer repeat each other.

layout/merge_fingers.py handles the channel's flat extraction unchanged: it merges 882 MOS
fingers into 187 devices, and a private copy of the configuration that simulates
build/extracted/channel_merged.spice
(`signoff sim build/work-channel/channel_merged.toml channel_ac --corner tt,ff_cold`) gives
79.831 and 78.932 dBΩ, as Magic's netlist does.

Wiring capacitance of the channel's analog nets, summed over the capacitors on each net in
build/extracted/channel.spice (from `make build/extracted/channel_merged.spice`), against the
blocks' own extractions:

| net | channel (fF) | core alone | DAC or comparator alone | added in the channel |
| --- | --- | --- | --- | --- |
| inp | 327.97 | 259.36 | 32.49 | 36.12 |
| inn | 340.07 | 270.27 | 34.09 | 35.71 |
| outp | 124.72 | 74.36 | 20.67 | 29.69 |
| outn | 124.16 | 73.56 | 20.67 | 29.93 |
| fbp | 267.63 | 236.80 | | 30.83 |
| fbn | 270.01 | 238.74 | | 31.27 |

To split the virtual grounds' share, a copy of the layout without the mixer pins' TopMetal2
runs (pins at the routes' ends) was extracted with `signoff extract build/work-channel/nostub.toml
channel --to build/work-channel/nostub`. The DAC-to-core routes add 16.46 fF to inp and
15.54 fF to inn (0.92 fF apart, since inp runs 20 µm longer over the DAC's metal), and the mixer
pins' runs add 19.66 and 20.17 fF. Against the 20 pF of the mixer source these are negligible,
and inp and inn end 0.41 fF apart in what the channel adds. The bias lines carry 83 fF (ib_ota),
72 fF (ib_cmfb) and 19 fF (ib_dac) of added wiring, most of it beside en in the bundle.

## In the channel's configuration

signoff/orit.toml lists the channel as its one drawn cell, with this layout and its merged
extraction, so every row of the channel is judged on the channel as drawn, routes and all.
The benches instantiate the channel and join outp to fbp and outn to fbn themselves, and the
loop bench breaks the loop there. Antenna and density rules are not run by signoff on this
cell.
