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
the same en nets. rst_n and done belong to orit_cal alone. At the level above, fbp is joined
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
| cmp | to orit_cal's cmp input |
| vdd, vss | 1.08 to 1.32 V |

en powers the analog blocks as soon as it rises. It also starts the search in orit_cal, after
two synchroniser flip-flops. An en-low pulse of any length aborts a search in progress, and the
search starts again in full after en returns high, so en must be free of glitches once the
receiver is running.

While cal_en is high, the comparator strobes on every falling edge of clk, and orit_cal
updates the code on every rising edge. The DAC and the outputs therefore settle for half a
period before each strobe, and cmp has half a period to reach orit_cal. The channel has no
Liberty view, so the top level's timing analysis sees no arc through it. With the 1 MHz clock
these paths are not critical, because the comparator decides within a few nanoseconds (the
ORIT datasheet, Performance, gives 2.33 ns at 1.3 mV at the slowest corner). The clock reaches only gate inputs in
the channel, and with cal_en low nothing inside it toggles.

## Keep-out

No routing and no power grid may cross the cell, on any metal from Metal1 to TopMetal2. The cell
holds the MIM capacitors of the feedback network, whose plates are on Metal5 and TopMetal1,
and analog routes such as the virtual grounds, into which a digital wire above would couple
its edges as input current. The LEF obstructs each of the seven routing layers over the cell's whole
outline. Around each pin it leaves an opening of one routing pitch of that layer (0.42 µm on
Metal1 to 4 µm on TopMetal2, from the kit's technology LEF), which reaches out to the cell's
edge where the pin lies within a pitch of it, so every pin at the edge can be reached from
outside. The top level's grid must stop at the cell's edge and feed vdd and vss through their
pins.

The LEF's ORIGIN gives the offset of the GDS origin from the cell's lower-left corner, which is
where a placement puts the cell. It is 0 0 when the layout is drawn from its lower-left corner.
The LEF allows the cell to be mirrored in x and y (SYMMETRY X Y), so an I/Q pair can place its
two channels mirrored about their common edge.

## Pins

Positions are the pin centres from lef/channel.lef, in µm from the cell's lower-left corner,
the point at which a placement puts it. The blackbox Verilog declares the analog pins (inp,
inn, iref, fbp, fbn, outp, outn) and the supplies as inout, so that synthesis never treats
them as logic.

| pin | LEF direction | layer | position (µm) | edge | Verilog |
| --- | --- | --- | --- | --- | --- |
| inp | INPUT | TopMetal2 | (97.60, 2.55) | bottom | inout |
| inn | INPUT | TopMetal2 | (356.40, 2.55) | bottom | inout |
| vss | INOUT, GROUND | Metal1 | (207.00, 0.96) | bottom | inout |
| vdd | INOUT, POWER | Metal2 | (247.00, 0.99) | bottom | inout |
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
| cmp | OUTPUT | Metal3 | (0.51, 302.67) | left | output |

The digital pins stand together on the left edge, so orit_cal is placed to the channel's left.
The trim pins stand on the same edge 160 µm higher, level with the core's trim lines.
Each feedback pin is 8 µm from its output pin, so the join at the level above is a short
TopMetal2 strap.

## Building the views

The LEF is written from the layout by

    $PYTHON_EXE layout/lef.py build/gds/channel.gds build/lef/channel.lef

The generator takes every pin box (datatype 2) and label (datatype 25) on a metal in the top
cell. It stops with an error on a pin box without a label, a label without a pin box, a missing
GDS, and for the channel on a port of the subcircuit without a pin or a pin that is no port.
signoff's lef check judges the abstract against the layout once the configuration lists it in
`lef`. For the top level's flow, the LEF and GDS go in as ADDITIONAL_LEFS and ADDITIONAL_GDS,
and cells/channel.v is read with the design's Verilog, where `(* blackbox *)` keeps synthesis
out of the channel.

signoff/channel.toml lists the LEF and cells/channel.v, and its lef check passes on the drawn
channel (size, every pin on its own net's metal, every piece of metal under a PIN or an OBS).
OpenROAD read the core's LEF, made the same way, and placed the cell with its lower-left
corner at the placement point. cells/channel.v parses in Yosys (`read_verilog -sv
cells/channel.v; hierarchy -top channel`) and in Icarus (`iverilog -g2012`).
