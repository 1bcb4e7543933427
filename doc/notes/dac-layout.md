# DAC layout

The offset DAC of cells/dac.spice is drawn as one cell, dac, by layout/dac.py with the kit's
PCells and the shared primitives of layout/kit.py. `make build/gds/dac.gds` writes the GDS and
doc/plots/dac_layout.png, and `make build/extracted/dac_merged.spice` writes the extraction
with its parallel fingers merged. The cell is 209.3 × 226.2 µm and is checked by
signoff/dac.toml, whose bench dac_block holds the virtual grounds at vdd/2 + 80 mV, sinks 10 µA
from ib, and keeps en high and cal_en low, as after done.

## Floorplan

The virtual-ground pins are at the top right, and everything that only serves the gate line
sits at the bottom, away from them. From the bottom up:

| band | devices | reason |
| --- | --- | --- |
| filter capacitors | xcfilter1, xcfilter3 and xcfilter2 in one row, top plates tapped through TopMetal1 tabs, bottom plates through Metal5 tabs | the largest parts, at the far side, with line on the top plates |
| timer and filter switches | an NMOS row (kick, both NMOS bypass switches, the timer's clear pair and inverters, the MOS capacitor as two 10 µm fingers, the 0.15/80 µm drain device), a PMOS row above it (kick, PMOS bypass, set and inverters), the filter rppd at the right | the PMOS row hangs over the long drain device, whose only drops are at its ends, so no drop from one row meets a drop of another net from the other row |
| unit array | 10 × 9 unit slots in a ring of dummies: the diode in the outer two rows, the 63 units and both half units in the seven middle rows | every binary group and the diode share the array's centre |
| switch bank | the 14 PMOS halves of the code and cal_en inverters, then the switches in pairs (swp5 swn5, swp4 swn4, ..., swhalfp swhalfn) | each bit's two switches side by side, so inp and inn take the same drops over the same length |
| NMOS inverters | each NMOS standing over its PMOS partner | the two share their gate and output drops |

The filter resistor is one rppd PCell with 39 bends, which Magic extracts with the
schematic's l, b and ps. Every unit is one finger of 1.2/4 µm in a 5.68 µm slot, drawn in the
same orientation. The slots of the seven middle rows pair up through the array's centre, and
the pairs, sorted by distance from it, are dealt to the bits in the ruler sequence 5 4 5 3 5 4
5 2 and so on, so every bit spreads from the centre to the edge. The pair nearest the centre holds bit 0 and an
inner dummy, and the corner pair holds two more dummies. Bits 1 to 5 and the diode then have
their centroid exactly on the centre, and bit 0 sits 2.84 µm and one row from it. The middle
rows, top row first, with F the fixed half unit (on inn), H the switched one and d a dummy:

```
d 4 4 2 4 5 5 5 5 5
3 4 5 5 2 5 4 4 5 5
3 5 4 5 5 d 4 5 3 5
1 5 3 F F H H 3 5 1
5 3 5 4 0 5 5 4 5 3
5 5 4 4 5 2 5 5 4 3
5 5 5 5 5 4 2 4 4 d
```

A half unit is 1.2/8 µm and takes two slots. Dummies are unit fingers with gate, source and
drain strapped to the vdd rail, which LVS drops as shorted devices.

Routing follows the core. Every row has a tap rail on its source side (ntap1 and vdd for PMOS
rows, ptap1 and vss for NMOS rows), every terminal drops on Metal2 to its net's Metal3 track in
the channel beside the row, and Metal4 verticals join a net's tracks in different channels. One
NWell covers the far PMOS row, the array and the switch bank. Metal2 spines at the left edge
join the rails (vdd at x = −70 µm, vss at x = −72.5 µm), and vss reaches the substrate only
through the two ptap rails.

inp and inn run side by side between two vdd shield tracks in the channel between the array
and the switch bank, over the same length, on Metal3. inn also runs down on Metal4 to the fixed
half unit in the middle row, and inp has a twin of that run mirrored about the centre line, a
Metal4 vertical and a Metal3 stub of the same length, so both virtual grounds carry the same
wiring.

| port | layer | where |
| --- | --- | --- |
| inp, inn | Metal3 | right end of the channel between array and switch bank, x = 39.6 µm |
| code5 to code0, cal_en | Metal3 | left edge (x = −75.5 µm), channel between the switch bank and the NMOS inverters |
| en | Metal3 | left edge, channel between the two timer rows |
| ib | Metal3 | left edge, channel above the capacitors |
| vdd, vss | Metal2 | left spines, at their lowest rails |

Coordinates are the cell's own, with x = 0 on the array's centre line and y = 0 at the bottom
of the MIM plates.

## DRC and LVS problems

| what failed | cause | fix |
| --- | --- | --- |
| M1.d and M1.b at the 0.15/80 µm drain device, and LVS: port vss lacks an nmos source/drain | at 0.15 µm the PCell's contact strips start 0.02 µm above the pad edge, so the source strap drawn from the pad edge left a notch and an isolated Metal1 island, and the source floated | source and drain straps start 0.1 µm inside the diffusion |

It was shown by `signoff run signoff/dac.toml --only drc,lvs -j 2` on the first cut, and the
same command was clean after the fix. LVS now matches uniquely with 81 devices and 40 nets on
each side.

## Figures

From `signoff run signoff/dac.toml -j 2`, which ends SIGNOFF PASS in about 10 s:

| figure | value |
| --- | --- |
| dac.area_um2 | 47,337 µm² (209.3 × 226.2 µm) |
| dac.wiring_fF | 1,148 fF |

The row dac_carry_dnl_systematic (at most 0.1 LSB) and the other figures of dac_block, on
Magic's extraction:

| corner | carry DNL (LSB) | LSB (µA of differential current) | noise at code 63 (pA/√Hz) |
| --- | --- | --- | --- |
| tt | −2.1e−7 | 1.0028 | 2.033 |
| ss_cold | 4.2e−5 | 0.9975 | 1.893 |
| ss_hot | 4.1e−6 | 0.9991 | 1.934 |
| ff_cold | −1.0e−6 | 1.0071 | 2.166 |
| ff_hot | 1.9e−6 | 1.0046 | 2.194 |

The noise is the input-referred differential current at 100 kHz, half the difference of the
two output currents, with a noiseless ib sink. The systematic DNL is this small because every
unit is drawn alike and the extraction has no wire resistance. What the row guards against is a
group drawn off size by less than LVS resolves (the planted fault below).

`signoff sim signoff/dac.toml dac_block --corner tt --schematic` gives an LSB of 1.0028 µA, a
carry DNL of 2.6e−6 LSB and 2.042 pA/√Hz, so the extraction changes the noise by 0.4%. A copy
of the configuration that simulates build/extracted/dac_merged.spice (244 MOS fingers merged
into 66 devices) gives 1.0027 µA, 1.1e−6 LSB and 2.033 pA/√Hz at tt, the same as Magic's netlist
(`signoff sim build/work-dac/dac_merged.toml dac_block --corner tt`).

Wiring capacitance on the virtual grounds, summed over the capacitors on each net in the
netlist of `signoff extract signoff/dac.toml dac`:

| to | inp (fF) | inn (fF) |
| --- | --- | --- |
| the other virtual ground | 6.05 | 6.05 |
| drain0 to drain5 and drainhalf | 13.16 | 12.80 |
| vdd | 11.26 | 11.96 |
| code and cal_en lines | 1.43 | 1.37 |
| line, ib, vss | 0.60 | 1.90 |
| total | 32.49 | 34.09 |

inn carries 1.60 fF (5%) more, nearly all of it at the fixed half unit, whose drain, drain
bar and drop lie beside the unit's gate bar and source strap. That unit's drain is inn in the
circuit, and its twin on the inp side is wiring only. Against the core's 259 and 270 fF and the
20 pF of the mixer source, both totals are small.

## Planted fault

tests/faults/dac_msb_units_narrow.patch draws the 32 units of bit 5 at 1.19 µm instead of
1.2 µm. LVS compares sizes within 1% after merging parallel fingers, and bit 5's merged width
is 0.83% short, so LVS still matches. In a copy of the tree under /tmp, with the patch listed
as a [[fault]] of a copy of this configuration, `signoff run ... --only drc,lvs,pex,spec,faults`
caught it through this row: the carry DNL rose to 0.223 to 0.243 LSB over the five corners
(0.236 at tt).

A gate-line resistor drawn at a tenth of its length was tried first, and is no such fault.
LVS refused it (xrfilter rppd L = 1986 µm in the schematic, 240.02 µm in the layout), because
signoff compares the resistor's length with its bends counted.

## Not run

The row runs at the nominal sample alone, since mismatch belongs to the channel's carry-DNL
row. The channel's benches have not been run on the extracted DAC, and the crossings run of
the specification has not been made for this block.
