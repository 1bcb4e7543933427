# Stream-out origin

The channel was drawn about the core's origin, with its outline from (−227, −324) to
(227, 432) µm, and its LEF said `ORIGIN 227.000 324.000` with a bare `FOREIGN channel`. OpenROAD
places the abstract by ORIGIN, with the cell's lower-left corner at the instance's point, but
the flow's stream-out (its def2stream script under KLayout, with the flow's technology and layer
map and the channel's LEF) puts the GDS origin at the instance's point plus FOREIGN's offset.
Every GDS pin then lands 227 µm left of and 324 µm below its LEF pin, where the top level's
routes end. Its supply pins were single 2 µm boxes on Metal1 and Metal2 at the bottom edge,
under an obstruction of the whole cell on every layer, which no power grid reaches.

## Run that showed it

tests/test_stream_out.py writes a DEF with one channel at (137.2, 251.6) µm, unmirrored and
mirrored about the y axis, streams it out through the flow's own def2stream script, and checks
every pin label of the channel's GDS against the LEF pin of its name where OpenROAD puts it.
On the channel of commit 11f629d (`.venv/bin/python -m pytest -q tests/test_stream_out.py`, the
test added to that commit) it failed in both orientations, with 19 of 19 labels outside their
pins:

| pin | GDS label at (µm) | LEF pin at (µm) |
| --- | --- | --- |
| inp | (7.80, −71.40) | 233.80 to 235.80, 251.60 to 256.70 |
| cmp | (−89.30, 230.27) | 137.20 to 138.22, 554.12 to 554.42 |
| vdd | (157.20, −71.40) | 383.22 to 385.18, 251.60 to 253.58 |

## Fix

layout/channel.py keeps its drawing coordinates and moves the whole cell once, at the end, so
that its lower-left corner lies at (0, 0) (`Drawing.move_to_origin` in layout/kit.py). The LEF
writer now writes `FOREIGN channel 0 0` and refuses a cell whose lower-left corner is elsewhere.
The supplies became TopMetal1 straps along the full height of both side edges, vss at the edge
over the vss ring and vdd 1.7 µm inside it over the vdd ring, each joined to its ring by via
stacks every 25 µm where no line crosses the ring, and the LEF leaves TopMetal2 open over the
two lanes (15.7 µm from each side edge).

With the channel of commit 80a67a8 the same test passes in both orientations (2 passed, 4.7 s).

## Power grid

A trial top level (OpenROAD 26Q2, the kit's technology and standard-cell LEFs and the channel's
LEF, die 800 × 1000 µm, channel at (150, 120) µm) checked the hook-up that the integration note
gives. After `cut_rows -halo_width_x 10 -halo_width_y 10`, the platform's pdn.tcl and a macro
grid for the channel with `add_pdn_connect -layers {TopMetal2 TopMetal1}`, pdngen dropped ten
TopVia2 arrays onto each of the four straps and put no grid shape over the rest of the cell.
Without the macro grid the straps stayed unconnected, and without cut_rows the grid's Metal1
rails ran across the cell.
