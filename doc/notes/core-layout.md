# Core layout

The core (OTA, CMFB and feedback network of cells/core.spice) is drawn as one cell by
layout/core.py, which places the kit's PCells one at a time and routes them with explicit
tracks. `make layout` writes build/gds/core.gds and the picture doc/plots/core_layout.png. The
cell is 402 × 325 µm and is checked by signoff/core.toml, whose bench core_ac drives the core
alone with bench bias currents, the mixer source and DAC stand-ins, with each output joined to
its feedback pin.

## Floorplan

The cell is mirrored about its vertical centre line, with the p side of the OTA (xm2p, Cc and Rz
of stage1n) on the left. From the bottom up:

| band | devices | reason |
| --- | --- | --- |
| capacitor array | the eight Cf units in a 2 × 4 array, A B B A over B A A B, and one Cc at each end of the upper row | each side's four units share the array's centroid; the Miller capacitors mirror each other |
| resistor row | the four Rf units interdigitated A B B A in the middle, each Rz beside its Cc, the OTA's bias resistor, and each side's ten trim units and five trim switches | Rf sits over the Cf plates it is in parallel with, and Rz next to its capacitor keeps millerp short; the trim units share Rf's material and place, so the trim keeps Rf's temperature coefficient |
| NMOS bias row | sinks, start-up mirrors, both halves of the tail, the bias and fixed-load reference stacks | every device sits on biasgate at W = 6 µm per finger, symmetric about the centre |
| input-pair row | xm1p and xm1n in two-finger units, A B B A five times, with a dummy at each end; the small start-up and power-down switches outside | common centroid of the pair |
| PMOS row | the 22 first-stage load fingers in one line with dummies at both ends and in the middle, xm2p and xm2n either side, switches outside | the centroids of the fixed loads, the controlled loads and the diode xmbp all fall on the centre line |
| CMFB PMOS row | the stacked mirror xmf1/xmf2 in two A B B A groups with dummies, xmd1, xmd2 and the switches | matched mirror halves |
| CMFB NMOS row | the split tails, the error pair and the fold mirrors, each pair interleaved A B B A, the error pair between dummies | matched pair and mirrors |
| CMFB resistors | the output-CM sense, the VDD/2 divider (twelve 47.5 µm units per half), the bias resistor and xrdeg, with the lead capacitor xcdeg beside them | long straight units in series, each resistor with an even count so both ends face the channel below |

The five load groups have 5, 5, 4, 4 and 4 fingers, and an odd group can only be centred on a
line that has a free middle place, so a dummy takes the middle of the row.

Every transistor row has its tap rail on the source side: ptap1 and vss for NMOS rows, ntap1 and
vdd for PMOS rows, with one NWell over each PMOS row. Sources on the rail are strapped to it in
Metal1. Each device has a gate bar, a source bar and a Metal2 drain bar across its slot, and
every terminal drops on Metal2 to its net's Metal3 track in the channel beside the row. Metal4
verticals join the tracks of one net in different channels, and Metal2 spines at the left and
right edges join the vss and vdd rails. The Cf top plates are joined by TopMetal2 lines over each
array row and brought down at the outer gaps (inp on the left, inn on the right); the bottom
plates are joined by Metal4 lines under each row and brought up the middle gap (fbn left of the
centre line, fbp right of it).

| port | layer | where |
| --- | --- | --- |
| inp, inn, en | Metal3 | input-pair channel |
| outp, outn | Metal3 | channel between the bias and input-pair rows |
| fbp, fbn, ib_ota | Metal3 | channel above the capacitor array |
| ib_cmfb | Metal3 | channel below the CMFB resistors |
| trim4 to trim0 | Metal3 | left edge, in the resistor row |
| vss, vdd | Metal2 | left and right spines |

## DRC and LVS problems

Each was seen in `signoff run` on the core's configuration, or on a trial cell of one device.

| what failed | cause | fix |
| --- | --- | --- |
| a trial cell gave 16 kinds of DRC error, with PCells overlapping | `DTrans(x, y)` with two integers is read as a rotation code, not an offset | instances are placed with `DTrans(rotation, DVector(x, y))` |
| M1.d on the 0.3 µm enable inverter | the Via1 pad on its drain strip, 0.21 × 0.29 µm, is under the Metal1 minimum area | drain pads are 0.45 µm tall |
| M2.b, M3.b and V2.b at the stage1p track | two drops of one net 0.46 µm apart left a notch and two Via2 cuts too close | drops closer than 0.7 µm are joined on the track and share one Via2 |
| M3.b at the fbp link | the fbp link's via sat 0.1 µm from the Rf drop of the same net | the Rf units moved 0.5 µm so the drop lands on the link |
| LVS: 21 rppd in the layout against 11 | the series units of the CMFB resistors were joined at the wrong heads, shorting them in pairs | odd units join the previous one at the top, even units at the bottom |
| pSD.b in the CMFB PMOS row | the start-up PMOS (1.2/1 µm) was wider than the 1.6 µm slot given to it | a slot is never narrower than its device plus 1 µm |
| LVS: port vdd lacks an rppd end | the vdd spine stopped at the PMOS rails, below the track that feeds the divider | the spine runs up to that track |
| LVS: outcm, ref and the CMFB bias line merged | a drop from the resistor row to the outcm track crossed, at the same x, a drop from the NMOS row to the ref track | the resistor row starts where no drop from above meets one from below between their tracks |
| LVS: 4 cap_cmim in the layout against 5 | the final CMFB added the lead capacitor xcdeg | xcdeg drawn beside the CMFB resistors |

The core's schematic now includes its three subcircuit files, which LVS needs; the channel's
benches are unaffected, since signoff drops the include of a cell that the configuration lists.

## Figures

From `signoff run signoff/core.toml` on the extracted layout:

| figure | value |
| --- | --- |
| core.area_um2 | 130,746 µm² (402 × 325 µm) |
| core.wiring_fF | 2,662 fF |
| core_transimpedance | 79.83 dBΩ at tt, 78.93 to 80.64 dBΩ over the five corners (worst ff_cold) |

With the transimpedance trim drawn in the resistor row (Transimpedance trim, Layout), the same
run at commit 7b7031e gives core.area_um2 130,746 µm², core.wiring_fF 3,303 fF and
core_transimpedance 79.826 dBΩ at tt and 78.925 to 80.636 dBΩ over the corners, with the trim
tied to code 16.

`signoff sim signoff/core.toml core_ac --schematic` gives the same transimpedance to 0.001 dB
at every corner. The wiring capacitance per port, from the netlist of `signoff extract
signoff/core.toml core`, is mostly plate and track capacitance to vss:

| net | total (fF) | of which to vss (fF) |
| --- | --- | --- |
| inp, inn | 259, 270 | 150, 146 |
| fbp, fbn | 237, 239 | 142, 142 |
| outp, outn | 74, 74 | 46, 44 |
| stage1n, stage1p | 115, 105 | 19, 17 |

inp and inn couple by 58 fF, fbp and fbn by 69 fF, against 20 pF of Cf per side.

## The extracted core in the channel

A copy of the channel's configuration with the core listed as a cell (layout build/gds/core.gds)
ran `signoff sim CONFIG BENCH --corner C -j 2`. The schematic figures come from
`signoff sim signoff/orit.toml BENCH --corner C` with the same cell files.

| bench, corner | figure | extracted | schematic |
| --- | --- | --- | --- |
| loop, tt | pm_deg | 70.5 | 71.2 |
| loop, tt | cm_pm_deg | 73.5 | 78.3 |
| loop, tt | DM and CM crossover (MHz) | 11.89, 2.16 | 12.07, 2.13 |
| loop, ss_hot | pm_deg | 76.7 | 77.3 |
| loop, ss_hot | cm_pm_deg | 78.4 | 82.4 |
| ac, tt | zt_db, bw_mhz | 79.83, 1.451 | 79.83, 1.451 |
| noise, tt | in_pa (pA/√Hz) | 4.217 | 4.217 |
| noise, ss_hot | in_pa (pA/√Hz) | 5.412 | 5.412 |

The ac and noise benches stop on the extracted core, because the nodeset of the channel's
fixed-code netlist names nodes inside the core (v(xdut.xcore.xota.ibmid) and others), and the
noise bench also reads the noise of named devices inside the core. Their rows above come from
copies of the two decks whose nodeset names only the core's pins and whose noise deck prints the
total alone. On the extracted core the CM phase margin is 4 to 5° lower, the differential phase
margin under 1° lower and the crossovers within 2%, while the ac and noise figures agree within
0.1%.

The channel's configuration simulates the core from Magic's extraction with its parallel
fingers merged (414 MOS fingers into 62 instances of one finger with m, layout/merge_fingers.py),
which signoff checks against the schematic and for at least half of Magic's capacitance (it
keeps every wiring capacitor Magic wrote). At the nominal sample it gives Magic's figures, and
the CI run of commit 60cdd30 took 14.4 minutes against 38.8 with Magic's netlist (doc/notes/ci-time.md).
