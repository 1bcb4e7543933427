# Comparator layout

The comparator (subcircuit `comparator` of cells/comparator.spice) is drawn as one cell by
layout/comparator.py with the kit's PCells and the drawing primitives of layout/kit.py.
`make build/gds/comparator.gds` writes the GDS and doc/plots/comparator_layout.png, and
signoff/comparator.toml judges the cell alone. The cell is 73.49 × 41.48 µm, 1.53 µm wider than at first since its output inverter has four fingers a side (cmp and clk).

Any difference between the two sides of the StrongARM latch becomes trip offset, and the latch
is very sensitive to it. With one extra femtofarad on xn the trip point moves by 2.8 mV at tt,
and by 2.5 mV for one on latp. These figures come from ngspice runs of a copy of the tt run
folder of `signoff sim signoff/comparator.toml comparator_block --corner tt`, with a capacitor
added to the extracted netlist of the first layout. The same 4 fF on xn moved it by 6.6 mV at
ss_cold and by 11.5 mV at ss_hot. A row of 0.5 mV therefore allows about 0.2 fF of imbalance,
which no hand-placed route would hold, so the matched part of the cell is drawn once and
mirrored.

## Floorplan

The matched part (input pair, both cross-coupled pairs, precharge switches, tail and the set
and reset inverters) is drawn above a horizontal centre line and mirrored below it, with every
net exchanged for its partner (inp and inn, xp and xn, latn and latp, set and reset). Each
device of the lower half is then the mirror image of its partner above, and so is every track,
drop and via, which puts each matched pair's wiring on equal lengths, layers and neighbours by
construction. The logic sits to the right, where only strobe (common to both sides) and the
set and reset lines reach it.

| band (from the centre line outwards) | contents | reason |
| --- | --- | --- |
| inner channel | Metal3 tracks of inp, inn, strobe, latn and latp, one set above and its mirror below | gates of the NMOS row |
| NMOS row | input-pair units A B B A (two fingers each, W 2 µm, L 0.5 µm) between dummies, latch NMOS A B (one finger each) between dummies, one finger of the tail, the set inverter's NMOS | the lower row holds B A A B and B A, so the pair and the latch NMOS are common-centroid on the centre line |
| ptap rail | vss strip along the NMOS row's source side | substrate tie, extended left to the link shields |
| source channel | tracks of tail, xp, xn, latn, latp, strobe and set | sources and drains of the NMOS row, gates and drains of the PMOS row |
| PMOS row | latch PMOS A B between dummies, precharge of latn and xp, the set inverter's PMOS | the lower row holds latch PMOS B A and the precharge of latp and xn |
| ntap rail and NWell | vdd strip along the PMOS row's source side | well tie |
| link column (left) | Metal4 straps of inp, latn, xp, tail, xn, latp and inn, with a grounded Metal4 shield at each end | joins the upper and lower tracks of each net |
| gap (right) | Metal4 straps of strobe and of set and reset, the vss and vdd Metal2 spines | strobe's strap crosses the centre line, and set and reset share one x in mirror image |
| logic (right) | ten columns of one NMOS under one PMOS on the same gate: strobe NOR, buffers, SR latch, output inverter | off the matched nets |

Every matched track runs the full width of the matched part, from the link column to the end of
the rows, so the two tracks of a pair are of equal length wherever their drops fall. The links
of a pair are the only matched shapes that are not mirror images, because they stand at different
x. Their order (inp, latn, xp, tail, xn, latp, inn) gives each one the partner's neighbours
mirrored, and the shields give the two outer links the same surroundings.

The layout script stops if two drops of different nets would touch in a channel, and the PMOS
row's position (x = 16 µm) was chosen so that none does.

## Ports

| port | layer | where |
| --- | --- | --- |
| inp, inn | Metal3 | left end of the upper inner-channel tracks |
| clk, cal_en, cmp | Metal3 | right end of the logic channel |
| vss | Metal2 | vss spine between the matched part and the logic |
| vdd | Metal2 | vdd spine, beside the vss spine |

The cell has one ground. All ptap strips are on vss, and every NWell is tied to vdd by an ntap
strip.

## DRC, LVS and offset problems

| what failed | cause | fix | run that showed it |
| --- | --- | --- | --- |
| V1.a, 2 cuts at the vss spine | the logic's ptap rail sat 0.6 µm above the lower matched one, and their 2 × 2 Via1 arrays at the spine overlapped into cuts of the wrong size | the logic's NMOS row lines up its rail with the matched one, and each rail position gets one via | `signoff run signoff/comparator.toml --only drc,lvs -j 2` |
| cont_drw_Offgrid, 16 contacts in the logic PMOS row | the gate contacts are centred on the poly bar, whose centre falls on a 2.5 nm grid for L = 0.13 µm | the first contact is snapped to the 5 nm grid | the same run |
| trip offset 0.115 mV at tt and 0.208 mV at ff_hot (met, but larger than the mirror should give) | latn's strap stood near the open left edge and latp's near the rows, so latn had 6.108 fF to vss against 6.037 fF on latp | grounded Metal4 shields at both ends of the link column; latn and latp now differ by 0.002 fF to vss, and the offset fell to 0.036 mV at tt | `signoff run signoff/comparator.toml -j 2`, then `signoff extract signoff/comparator.toml comparator` |

LVS matched from the first run (35 devices and 7 ports).

## Figures

From `signoff run signoff/comparator.toml -j 2` on the extracted layout:

| figure | value |
| --- | --- |
| comparator.area_um2 | 2,985 µm² |
| comparator.wiring_fF | 213 fF |
| trip offset, tt | -0.036 mV |
| trip offset, ss_cold | -0.013 mV |
| trip offset, ss_hot | -0.042 mV |
| trip offset, ff_cold | -0.044 mV |
| trip offset, ff_hot | -0.099 mV (the row's worst, against 0.5 mV) |

The row's figure is the magnitude. The bench (benches/comparator_block.sp) drives the inputs
at vdd/2 through 1 kΩ with 1 pF on each pin, clocks the comparator at 1 MHz through 50 Ω with
200 ps edges, holds cal_en high and loads cmp with a kit buffer. A binary search over 14
strobes steps the differential input by 32 mV and then by halves, and the trip point is the
middle of the closest pair of input levels that were decided each way. That bracket is 7.8 µV
wide at every corner. The schematic gives -0.0005 mV at tt
(`signoff sim signoff/comparator.toml comparator_block --corner tt --schematic`).

The merged netlist (`make build/extracted/comparator_merged.spice`, 72 fingers into 37
devices) gives -0.0361 mV at tt, the same as Magic's netlist to 1 µV. It was run by
`signoff sim` on a private copy of the configuration that lists the comparator with
`extracted = "build/extracted/comparator_merged.spice"`.

Wiring capacitance of the matched nets, summed from the capacitors of
build/extracted/comparator.spice:

| net | total (fF) | to vss (fF) | to its partner (fF) |
| --- | --- | --- | --- |
| xp, xn | 28.558, 28.561 | 3.816, 3.817 | 7.27 |
| latn, latp | 42.372, 42.377 | 6.757, 6.759 | 15.83 |
| inp, inn | 20.679, 20.677 | | |

Each coupling of xp or latn to a third net equals that of its partner to the mirrored net
within 0.002 fF. The set and reset lines differ by up to 0.8 fF in the logic (clk runs beside
reset), but set moves the trip point by only 0.24 mV per fF (a run like those above, on the schematic), so they account for a few hundredths of a millivolt.

## Planted fault

tests/faults/cmp_xn_strap_detour.patch draws the xn strap on Metal2 round the left of the cell
(about 120 µm) in place of its Metal4 link. LVS still matches and DRC stays clean, but xn
carries 5.1 fF more than xp (33.71 against 28.62 fF) and latp loses 1.3 fF of coupling to the
missing strap. On a copy of the tree under /tmp with the patch applied, `signoff run` of the
comparator's configuration failed only the row:

| corner | trip offset without the fault (mV) | with the fault (mV) |
| --- | --- | --- |
| tt | -0.036 | -24.2 |
| ss_cold | -0.013 | -13.7 |
| ss_hot | -0.042 | -25.5 |
| ff_cold | -0.044 | -24.9 |
| ff_hot | -0.099 | -38.2 |

The configuration lists it as a [[fault]] that the row must catch, and signoff run reports it
caught at the same values.
