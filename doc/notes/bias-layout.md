# Bias layout

The bias block (subckt bias of cells/bias.spice) is drawn as one cell by layout/bias.py, which
places the kit's PCells one at a time through layout/kit.py and routes them the way the core
is routed: every terminal drops on Metal2 to its net's Metal3 track in the channel beside its
row, and Metal4 verticals join the tracks of one net in different channels.
`make build/gds/bias.gds` writes the cell and doc/plots/bias_layout.png. The cell is
217 × 72 µm and is judged by signoff/bias.toml.

## Floorplan

From the bottom up:

| band | devices | arrangement |
| --- | --- | --- |
| NMOS mirror row | xmnref (A), xmnp (B), xmndac (C), each three units of two 4/8 µm fingers | A B C C A B B C A, a dummy at each end; the enable inverter's NMOS and the NMOS pulls (xmoffcn, xmoffn) at the left end |
| NMOS cascode row | xmnrefc (A), xmnpc (B), xmndacc (C), each three units of two 4/0.5 µm fingers | A B C C A B B C A, a dummy at each end, placed left of centre, above xrn |
| resistor band | xrn as two 20 µm rppd units, xrp as two 11.5 µm units | each in straight units joined at the top, so both ends face the channel below; xrn over the NMOS cascodes, xrp under the PMOS cascodes |
| PMOS cascode row | xmpprefc (A), xmpotac (B), xmpcmfbc (C), each six units of four 4/1 µm fingers | A B C C B A three times, a dummy at each end |
| PMOS mirror row | xmppref (A), xmpota (B), xmpcmfb (C), each three units of two 4/2 µm fingers | A B C C A B B C A, a dummy at each end; the enable inverter's PMOS and the PMOS pulls (xmoffcp, xmoffp) at the left end |

In each group the three devices have exactly one centroid, at the group's middle unit, and
every unit of a group has the same finger width, length and finger count. The dummies have gate,
drain and source on their row's rail. Every NMOS row stands on a ptap1 rail tied to vss, and
every PMOS row hangs from an ntap1 rail tied to vdd, with one NWell over both PMOS rows and the
channel between them. The vss rails meet a Metal2 spine at the left edge and the vdd rails one at
the right edge.

The NMOS cascode row sits 25 µm left of the centre line. At that offset no Metal2 drop from it
comes within 0.75 µm of a drop of another net from the mirror row below or the resistors above,
and the script checks this for every pair of drops before it writes the GDS.

| channel | between | tracks |
| --- | --- | --- |
| c1 | NMOS mirrors and NMOS cascodes | vn, en, en_b, iref, xnref, xnp, xndac |
| c2 | NMOS cascodes and resistors | iref, vn, vcp, ib_dac, vp |
| c3 | resistors and PMOS cascodes | vp, vcp, ib_ota, ib_cmfb |
| c4 | PMOS cascodes and PMOS mirrors | xpref, xpota, xpcmfb, vp, vcp, en, en_b |

iref and vn are linked between c1 and c2, en and en_b between c1 and c4, and vcp and vp across
c2, c3 and c4, all on Metal4 left of the rows.

## Ports

| port | layer | where |
| --- | --- | --- |
| iref, ib_dac | Metal3 | c2 tracks, at their left ends |
| ib_ota, ib_cmfb | Metal3 | c3 tracks, at their left ends |
| en | Metal3 | c1 track, at its left end |
| vss | Metal2 | left spine |
| vdd | Metal2 | right spine |

## DRC and LVS problems

The first drawing never reached DRC. The script's own drop check stopped it, because a drop to
xnref from the mirror row and a drop to xnp from the cascode row met at x = −43.32 µm, which would
have shorted the two nets. It came from centring both NMOS rows on the same line, where their
slot grids overlap. A scan of offsets for the cascode row found clear ones, and the row was
placed at −25 µm. After that, `signoff run signoff/bias.toml -j 2` passed DRC (zero errors) and
LVS (netgen: circuits match uniquely, 17 nets) on its first run, so no DRC or LVS error was met.

The series units of xrn and xrp add one more pair of rppd heads each, which the kit's model
gives a small end resistance. LVS merges the series units and compares their total length with
the schematic's, and the extracted netlist is simulated with the units as drawn, so the row's figures include
that extra resistance.

## Figures

From `signoff run signoff/bias.toml -j 2` (SIGNOFF PASS):

| figure | value |
| --- | --- |
| bias.area_um2 | 15,537 µm² (217 × 72 µm) |
| bias.wiring_fF | 539 fF, in 104 capacitors |
| bias_ratio_error, worst | 1.92% at ff_hot, limit 3% |

The row's bench (benches/bias_block.sp) feeds iref with 10 µA and 10 MΩ in parallel, sources
ib_ota and ib_cmfb into diode-connected NMOS loads near the core's pin levels, and sinks ib_dac
from a PMOS diode of the DAC's size. It compares each output with the current that actually
enters iref. On the extraction, at each corner:

| corner | iref (µA) | ib_ota (µA) | ib_cmfb (µA) | ib_dac (µA) | ratio_error_pct |
| --- | --- | --- | --- | --- | --- |
| tt | 10.067 | 10.115 | 10.116 | 10.123 | 0.557 |
| ss_cold | 10.048 | 10.052 | 10.052 | 10.066 | 0.186 |
| ss_hot | 10.052 | 10.103 | 10.105 | 10.115 | 0.619 |
| ff_cold | 10.082 | 10.150 | 10.150 | 10.152 | 0.695 |
| ff_hot | 10.087 | 10.270 | 10.271 | 10.281 | 1.918 |

Every output runs high, most of all at ff_hot, because the NMOS reference cascode works in triode
at the hot corners (see the note on the bias headroom). The limit of 3% comes from what the
channel needs. The DAC's step and span scale with ib_dac, and 3% moves the ±157 mV span by
4.7 mV, under one step, while the offset before calibration is held to 140 mV by its own row.
The OTA's and the CMFB's bias set gm and noise, and 3% more current changes the input-referred
noise by under 1.5%.

The pin levels in the bench are 0.46 to 0.58 V at ib_ota, 0.40 to 0.49 V at ib_cmfb and 0.44 to
0.59 V below vdd at ib_dac over the corners, within 0.1 V of the channel's. The schematic gives the same row
within 0.02 percentage points (`signoff sim signoff/bias.toml bias_block --corner tt --schematic`:
0.556%; ff_hot: 1.906%).

The finger-merged netlist (`make build/extracted/bias_merged.spice`, 152 fingers into 22
devices, the 4 groups of shorted dummies among them) was run through a copy of the configuration
that lists it as the cell's extracted netlist:
`signoff sim build/work-bias/bias_merged.toml bias_block --corner tt`. It printed the same
currents and 0.55728% as Magic's netlist (`signoff sim signoff/bias.toml bias_block --corner tt`)
to every printed digit.

The wiring capacitance per net, from build/extracted/bias.spice, is mostly coupling between
tracks and to the rails:

| net | total (fF) | of which to vss (fF) |
| --- | --- | --- |
| vcp | 151 | 17 |
| vn | 140 | 103 |
| vp | 106 | 19 |
| xpref, xpota, xpcmfb | 38, 42, 39 | under 2 |
| xnref, xnp, xndac | 29, 29, 25 | 11, 7, 10 |
| iref | 29 | 12 |
| ib_ota, ib_cmfb, ib_dac | 32, 24, 7 | 2, 3, 1 |

The channel's configuration still simulates the bias block from its schematic. Moving it to
this extraction is left to that configuration, and no channel bench was run on the extracted
bias block.
