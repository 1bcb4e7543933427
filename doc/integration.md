# Integrating the ORIT channel

A receiver's top level places the channel as one hard analog cell and orit_cal, the calibration
logic, as a separate standard-cell block from the kit's OpenROAD flow. The channel is delivered
as its layout (build/gds/channel.gds, drawn by `make layout`), a LEF abstract generated from
that layout (lef/channel.lef, which `make lef` rebuilds and signoff compares with the
committed one), a blackbox Verilog module (cells/channel.v) and its SPICE netlist
(cells/channel.spice). The cell is 454 × 756 µm. The Q channel is a second channel with a second orit_cal.

## Connecting the channel and orit_cal

orit_cal's code[5:0] drives the channel's code5 to code0 pins and its cal_en drives the
channel's cal_en pin. Each of these seven lines goes through two kit inverters in series, so
that its polarity is kept. The calibration benches simulate the sizes below.

| lines | first stage | second stage |
| --- | --- | --- |
| code5, code4, code3 | sg13g2_inv_1 | sg13g2_inv_4 |
| code2, code1, code0 | sg13g2_inv_1 | sg13g2_inv_2 |
| cal_en | sg13g2_inv_1 | sg13g2_inv_2 |

The channel's cmp output returns to orit_cal's cmp input. Both blocks take the same clk and
the same en nets. cmp is routed apart from clk, inside the channel and outside it (see "cmp
and clk" below). rst_n and done belong to orit_cal alone. At the level above, fbp is joined
to outp and fbn to outn, which closes the channel's feedback loop. In Verilog the I channel
looks like this, with the buffers left out:

```verilog
orit_cal cal_i (.clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp_i), .code(code_i),
                .cal_en(cal_en_i), .done(done_i));

channel channel_i (.inp(inp_i), .inn(inn_i), .outp(outp_i), .outn(outn_i),
                   .fbp(outp_i), .fbn(outn_i), .iref(iref_i), .en(en), .clk(clk),
                   .cal_en(cal_en_i_buf), .code5(code_i_buf[5]), .code4(code_i_buf[4]),
                   .code3(code_i_buf[3]), .code2(code_i_buf[2]), .code1(code_i_buf[1]),
                   .code0(code_i_buf[0]), .trim4(trim_i[4]), .trim3(trim_i[3]),
                   .trim2(trim_i[2]), .trim1(trim_i[1]), .trim0(trim_i[0]), .cmp(cmp_i),
                   .vdd(vdd), .vss(vss));
```

An I/Q pair is two such channels, each with its own orit_cal, iref, outputs and buffers. They
share vdd, vss, clk, en and rst_n, and both calibrate at the same time from the one clock.

## What each pin needs

| pin | requirement |
| --- | --- |
| inp, inn | the mixer's differential output current, into virtual grounds near vdd/2 + 80 mV |
| outp, outn | a next stage of 1 pF on each output, with the common mode at vdd/2 |
| fbp, fbn | joined to outp and outn at the level above, close to the cell |
| iref | 10 µA sunk into the pin from a reference with high output resistance (the benches use 10 MΩ) |
| en | asynchronous, active high |
| clk | 1 MHz, 50 % duty, CMOS levels, the same net as orit_cal's clk |
| cal_en, code5 to code0 | from orit_cal through two inverters each |
| trim4 to trim0 | the transimpedance trim code, static CMOS levels; code 16 (trim4 high, the others low) gives the untrimmed transimpedance |
| cmp | to orit_cal's cmp input, kept apart from clk |
| vdd, vss | 1.08 to 1.32 V, from the top level's power grid through the side lanes |

en powers the analog blocks as soon as it rises. It also starts the search in orit_cal, after
two synchroniser flip-flops. An en-low pulse of any length aborts a search in progress, and the
search starts again in full after en returns high, so en must be free of glitches once the
receiver is running.

While cal_en is high, the comparator strobes on every falling edge of clk, and orit_cal
updates the code on every rising edge. The DAC and the outputs therefore settle for half a
period before each strobe, and cmp has half a period to reach orit_cal. The channel has no
Liberty view, so the top level's timing analysis sees no arc through it. With the 1 MHz clock
these paths are not critical, because the comparator decides within a few nanoseconds (the
ORIT datasheet, Performance, gives 2.33 ns at 1.3 mV at the slowest corner). The clock reaches
only gate inputs in the channel, and with cal_en low nothing inside it toggles.

## cmp and clk

orit_cal samples cmp on the rising clk edge, so a clock edge that couples into cmp at that
moment can be sampled as a wrong decision. Inside the channel, cmp runs in the left bundle with
a vss shield line between it and clk, on Metal4 beside the core and on Metal3 above the
comparator, and its pin stands 4.8 µm above the clk pin. The comparator drives cmp through an
output inverter of four fingers each side (4 µm NMOS, 8 µm PMOS). With 50 ps clock edges, a
kit buffer input and 15 fF of wire on cmp, cmp moves by at most 0.27% of vdd at a rising clk
edge (the cmp_bounce row), where the channel as drawn before the shield moved it by 33 to 40%.
The top level should route cmp and clk apart as well, with a grounded track or a wide space
between them over any common run, and keep the run short by placing orit_cal beside the
channel's digital pins.

## Power

Each supply is a pin on TopMetal1 along the full height of both side edges. On each side,
the vss strap (5 µm wide) lies at the edge over the Metal1 vss ring and the vdd strap (5 µm
wide) 1.7 µm inside it over the Metal2 vdd ring, and via stacks join each strap to its ring
every 25 µm where no line crosses the rings. The LEF obstructs no TopMetal2 over these two
lanes (0 to 15.7 µm and 438.3 to 454 µm from the left edge), so the top level's horizontal
TopMetal2 stripes may cross both straps there and drop a TopVia2 onto the strap of their own
net. Nothing else of the channel lies on TopMetal2 in the lanes.

With the kit's stock flow, the channel is placed first, the standard-cell rows under it and a
halo round it are removed, and the platform's grid is built with one macro grid for the
channel, whose connect rule drops the vias onto the lanes:

```tcl
cut_rows -halo_width_x 10 -halo_width_y 10
source $::env(PLATFORM_DIR)/pdn.tcl
define_pdn_grid -macro -name channel_grid -instances channel_i -voltage_domains {CORE}
add_pdn_connect -grid channel_grid -layers {TopMetal2 TopMetal1}
```

with the channel's pins on the grid's nets (`add_global_connection -net VDD -inst_pattern
channel_i -pin_pattern {^vdd$} -power`, and VSS likewise for vss). In a trial placement of the
channel at (150, 120) µm in a 800 × 1000 µm die, OpenROAD's pdngen with these lines dropped ten
TopVia2 arrays onto each of the four straps, where the grid's TopMetal2 stripes (2.2 µm at a
pitch of 75.6 µm) cross them, and put no grid shape over the rest of the cell. Without the
macro grid, pdngen left the straps unconnected, and without cut_rows the grid's Metal1 rails
ran across the cell. For an I/Q pair, both channel instances go into the macro grid's
-instances list.

## Keep-out

No routing and no power grid may cross the cell, on any metal from Metal1 to TopMetal2. The cell
holds the MIM capacitors of the feedback network, whose plates are on Metal5 and TopMetal1,
and analog routes such as the virtual grounds, into which a digital wire above would couple
its edges as input current. The LEF obstructs each of the seven routing layers over the cell's whole
outline. Around each pin it leaves an opening of one routing pitch of that layer (0.42 µm on
Metal1 to 4 µm on TopMetal2, from the kit's technology LEF), which reaches out to the cell's
edge where the pin lies within a pitch of it, so every pin at the edge can be reached from
outside. Above the supply straps it leaves TopMetal2 open as well, the only place where the
top level's grid may enter the outline (see "Power" above).

The cell is drawn with its lower-left corner at the GDS origin, so the LEF says `ORIGIN 0 0`
and `FOREIGN channel 0 0`. The flow's stream-out places the GDS at the instance's point plus
FOREIGN's offset, whatever ORIGIN says, so a cell drawn about another origin would land away
from its abstract. tests/test_stream_out.py places the channel at (137.2, 251.6) µm, unmirrored
and mirrored about the y axis, through the flow's def2stream script with its layer map, and
finds every pin label of the GDS inside the LEF pin of the same name where OpenROAD puts it.
The LEF allows the cell to be mirrored in x and y (SYMMETRY X Y), so an I/Q pair can place its
two channels mirrored about their common edge.

## Antennas

Each digital input (en, clk, cal_en, code5 to code0) has a kit dpantenna diode (0.61 µm² of
p+ diffusion in an NWell on vdd) under its Metal3 line near its pin. The Metal3 branches that
reach gates only through the Metal4 bundle have one each as well (en to the DAC and the bias
block, clk and cal_en to the comparator), and the core has one on en. With them, the kit's
antenna deck finds no violation on the channel or on any block alone. The LEF gives each
signal pin the gate area on its net (ANTENNAGATEAREA) and the diffusion area on it
(ANTENNADIFFAREA, the diodes' on an input and the driver's drains on cmp), so that the top
level's router can judge the antenna of its own route to the pin.

| pin | gate area (µm²) | diffusion area (µm²) |
| --- | --- | --- |
| en | 16.24 | 2.43 |
| clk | 0.325 | 1.22 |
| cal_en | 2.455 | 1.22 |
| code5 to code0 | 0.195 each | 0.608 each |
| cmp | none | 2.28 |
| iref | 36.0 | 0.34 |
| inp, inn | 720 | 51.21, 51.62 |
| outp, outn | 8.0 | 45.18 |

## Pins

Positions are the pin centres from lef/channel.lef, in µm from the cell's lower-left corner,
the point at which a placement puts it. The blackbox Verilog declares the analog pins (inp,
inn, iref, fbp, fbn, outp, outn) and the supplies as inout, so that synthesis never treats
them as logic.

| pin | LEF direction | layer | position (µm) | edge | Verilog |
| --- | --- | --- | --- | --- | --- |
| inp | INPUT | TopMetal2 | (97.60, 2.55) | bottom | inout |
| inn | INPUT | TopMetal2 | (356.40, 2.55) | bottom | inout |
| vss | INOUT, GROUND | TopMetal1 | x 0 to 5 and 449 to 454, full height | left and right | inout |
| vdd | INOUT, POWER | TopMetal1 | x 6.7 to 11.7 and 442.3 to 447.3, full height | left and right | inout |
| fbp | INOUT | TopMetal2 | (64.00, 753.45) | top | inout |
| outp | OUTPUT | TopMetal2 | (72.00, 753.45) | top | inout |
| outn | OUTPUT | TopMetal2 | (382.00, 753.45) | top | inout |
| fbn | INOUT | TopMetal2 | (390.00, 753.45) | top | inout |
| iref | INPUT | Metal3 | (0.51, 35.10) | left | inout |
| en | INPUT | Metal3 | (0.51, 295.47) | left | input |
| cal_en | INPUT | Metal3 | (0.51, 296.27) | left | input |
| code0 to code5 | INPUT | Metal3 | (0.51, 297.07) to (0.51, 301.07), 0.8 µm apart | left | input |
| clk | INPUT | Metal3 | (0.51, 301.87) | left | input |
| trim0 to trim4 | INPUT | Metal3 | (0.51, 466.13) to (0.51, 462.93), 0.8 µm apart | left | input |
| cmp | OUTPUT | Metal3 | (0.51, 306.67), 4.8 µm above clk | left | output |

The digital pins stand together on the left edge, so orit_cal is placed to the channel's left.
The trim pins stand on the same edge 160 µm higher, level with the core's trim lines.
Each feedback pin is 8 µm from its output pin, so the join at the level above is a short
TopMetal2 strap.

## Building the views

The LEF is written from the layout by

    $PYTHON_EXE layout/lef.py build/gds/channel.gds build/lef/channel.lef

The generator takes every pin box (datatype 2) and label (datatype 25) on a metal in the top
cell. It stops with an error on a pin box without a label, a label without a pin box, a missing
GDS, a cell whose lower-left corner is not at (0, 0), and for the channel on a port of the
subcircuit without a pin or a pin that is no port. It finds the antenna areas by extracting
the nets of the GDS (GatPoly over Activ as gate, the rest of Activ as diffusion, joined through
contacts, metals and vias).
signoff's lef check judges the abstract against the layout once the configuration lists it in
`lef`. For the top level's flow, the LEF and GDS go in as ADDITIONAL_LEFS and ADDITIONAL_GDS,
and cells/channel.v is read with the design's Verilog, where `(* blackbox *)` keeps synthesis
out of the channel.

signoff/channel.toml lists the LEF and cells/channel.v, and its lef check passes on the drawn
channel (size, every pin on its own net's metal, every piece of metal under a PIN or an OBS).
That check does not place the GDS under its LEF, which the stream-out test does. cells/channel.v parses in Yosys (`read_verilog -sv
cells/channel.v; hierarchy -top channel`) and in Icarus (`iverilog -g2012`).
