# ORIT channel layout: core, DAC, comparator and bias placed as drawn, with the routes between them
import sys

from kit import Drawing, pya

drawing = Drawing("channel")
rect, via, wire, pin = drawing.rect, drawing.via, drawing.wire, drawing.pin

# Each block is read into a layout of its own and copied in, because the blocks' PCell
# sub-cells share names and one read of all four would merge them.
PLACES = {"core": (pya.DTrans.R0, 0.0, 0.0), "dac": (pya.DTrans.R0, 0.0, -232.0),
          "bias": (pya.DTrans.R0, 0.0, -310.0), "comparator": (pya.DTrans.M45, 0.0, 340.0)}
ports = {}
for name, (rotation, x, y) in PLACES.items():
    source = pya.Layout()
    source.read(f"build/gds/{name}.gds")
    block = drawing.layout.create_cell(name)
    block.copy_tree(source.top_cell())
    trans = pya.DTrans(rotation, pya.DVector(x, y))
    drawing.top.insert(pya.DCellInstArray(block.cell_index(), trans))
    for index in source.layer_indexes():
        if source.get_info(index).datatype == 25:
            for text in source.top_cell().shapes(index).each():
                point = trans * pya.DPoint(text.dtext.x, text.dtext.y)
                ports[(name, text.dtext.string)] = (round(point.x, 3), round(point.y, 3))


def at(name, net):
    return ports[(name, net)]


LEFT, RIGHT, BOTTOM, TOP = -227.0, 227.0, -324.0, 432.0

# virtual grounds
# The DAC's inp and inn tracks lie 0.8 um apart, so each takes a Metal4 jog (inp down, inn up)
# before its stack to TopMetal2, at a point of both tracks clear of the DAC's own drops. The
# core's inp is reached at the foot of its TopMetal2 line at the left gap of the capacitor array
# (y = 14.4) and inn at the right one (y = 43.3). The tap point and the jog make both routes
# 193.78 um of TopMetal2 and 4.05 um of Metal4.
TAP, JOG = 10.0, 4.05
dac_inp, dac_inn = at("dac", "inp"), at("dac", "inn")
for net, track_y, jog, core_x, core_y in (("inp", dac_inp[1], -JOG, -129.4, 14.4), ("inn", dac_inn[1], JOG, 129.4, 43.3)):
    via(TAP, track_y, "Metal3", "Metal4")
    wire("Metal4", TAP, track_y, TAP, track_y + jog)
    via(TAP, track_y + jog, "Metal4", "TopMetal2")
    wire("TopMetal2", TAP, track_y + jog, core_x, track_y + jog, 2.0)
    wire("TopMetal2", core_x, core_y, core_x, BOTTOM + 1.0, 2.0)
    pin(net, "TopMetal2", core_x, BOTTOM + 1.0)

# OTA outputs to the comparator and the top edge
# outp and outn are reached on the core's Metal4 links at x = -155 and 155, the feedback side on
# its Metal4 links at x = 1.5 (fbp) and -1.5 (fbn) in the middle of the core.
for net, x, turn, stub_x in (("outp", -155.0, 336.0, 0.4), ("outn", 155.0, 331.0, 1.2)):
    via(x, 200.0, "Metal4", "TopMetal2")
    wire("TopMetal2", x, 200.0, x, TOP - 1.0, 2.0)
    wire("TopMetal2", x, turn, stub_x, turn, 2.0)
    wire("Metal3", stub_x, 339.85, stub_x, turn)
    via(stub_x, turn, "Metal3", "TopMetal2")
    pin(net, "TopMetal2", x, TOP - 1.0)
for net, x, y, edge_x in (("fbp", 1.5, 190.0, -163.0), ("fbn", -1.5, 184.0, 163.0)):
    via(x, y, "Metal4", "TopMetal2")
    wire("TopMetal2", x, y, edge_x, y, 2.0)
    wire("TopMetal2", edge_x, y, edge_x, TOP - 1.0, 2.0)
    pin(net, "TopMetal2", edge_x, TOP - 1.0)

# bias lines
# ib_dac, ib_ota and ib_cmfb rise on Metal4 from their bias-block tracks to Metal3 lines in the
# gap under the DAC; ib_dac enters the DAC's ib track from its left side.
GAP = {"ib_dac": -234.0, "ib_cmfb": -235.4, "ib_ota": -236.8}
for net, y in GAP.items():
    x, y_pin = at("bias", net)
    via(x, y_pin, "Metal3", "Metal4")
    wire("Metal4", x, y_pin, x, y)
    via(x, y, "Metal3", "Metal4")
ib_x, ib_y = at("dac", "ib")
wire("Metal3", at("bias", "ib_dac")[0], GAP["ib_dac"], -118.0, GAP["ib_dac"])
via(-118.0, GAP["ib_dac"], "Metal3", "Metal4")
wire("Metal4", -118.0, GAP["ib_dac"], -118.0, ib_y)
via(-118.0, ib_y, "Metal3", "Metal4")
wire("Metal3", -118.0, ib_y, ib_x, ib_y)

# left bundle
# Metal4 verticals beside the core carry the lines that several blocks share or that reach the
# top; Metal3 lines join them to each block's track ends and to the pins on the left edge.
# A vss shield runs between cmp and clk, and cmp leaves the cell 4.8 um above clk, because
# clk's edges otherwise reach cmp through 44 fF at the edge on which orit_cal samples it.
DIGITAL_Y = at("dac", "cal_en")[1]
PITCH = 0.8
CLK_Y, CMP_Y = round(DIGITAL_Y + 7 * PITCH, 3), round(DIGITAL_Y + 13 * PITCH, 3)
TURN = round(max(at("comparator", net)[1] for net in ("cmp", "clk", "cal_en")) + 1.5, 3)
SHIELD_X, SHIELD_Y = -214.0, TURN + 1.0
BUNDLE = {
    "cmp": (-215.0, [(at("comparator", "cmp"), TURN)], CMP_Y),
    "clk": (-213.0, [(at("comparator", "clk"), TURN + 2.0)], CLK_Y),
    "cal_en": (-212.0, [(at("comparator", "cal_en"), TURN + 3.0)], None),
    "en": (-211.0, [(at("core", "en"), None), (at("dac", "en"), None), (at("bias", "en"), None)], round(DIGITAL_Y - PITCH, 3)),
    "ib_ota": (-210.0, [(at("core", "ib_ota"), None), ((at("bias", "ib_ota")[0], GAP["ib_ota"]), None)], None),
    "ib_cmfb": (-209.0, [(at("core", "ib_cmfb"), None), ((at("bias", "ib_cmfb")[0], GAP["ib_cmfb"]), None)], None),
}
for net, (x, ends, pin_y) in BUNDLE.items():
    ys = [pin_y] if pin_y is not None else [DIGITAL_Y] * (net == "cal_en")
    for (end_x, end_y), turn in ends:
        if turn is None:
            wire("Metal3", x, end_y, end_x, end_y)
            ys.append(end_y)
        else:
            # comparator pins on its top edge: a Metal3 riser, then a line to the bundle
            wire("Metal3", end_x, end_y, end_x, turn)
            wire("Metal3", end_x, turn, x, turn)
            ys.append(turn)
    wire("Metal4", x, min(ys), x, max(ys))
    for y in ys:
        via(x, y, "Metal3", "Metal4")
    if pin_y is not None:
        wire("Metal3", LEFT + 0.15, pin_y, x, pin_y)
        pin(net, "Metal3", LEFT + 0.5, pin_y)

# shield between cmp and clk
# Metal4 in the bundle from below cmp's pin to the top vss ring, and Metal3 above the
# comparator to its vss rail's riser; Metal1 from the left vss ring ties its lower end.
shield_low = CMP_Y - 2.0
wire("Metal4", SHIELD_X, shield_low, SHIELD_X, TOP - 2.0)
via(SHIELD_X, TOP - 2.0, "Metal1", "Metal4")
wire("Metal1", LEFT + 2.0, shield_low, SHIELD_X, shield_low)
via(SHIELD_X, shield_low, "Metal1", "Metal4")
wire("Metal3", SHIELD_X, SHIELD_Y, -8.57, SHIELD_Y)
via(SHIELD_X, SHIELD_Y, "Metal3", "Metal4")
via(-8.57, SHIELD_Y, "Metal1", "Metal3")

# DAC code lines and cal_en, straight out to the left edge
for net in ["cal_en", "code0", "code1", "code2", "code3", "code4", "code5"]:
    x, y = at("dac", net)
    wire("Metal3", LEFT + 0.15, y, x, y)
    pin(net, "Metal3", LEFT + 0.5, y)

# transimpedance trim, from the core's trim lines at its left edge straight out to the left edge
TRIM = ["trim4", "trim3", "trim2", "trim1", "trim0"]
for net in TRIM:
    x, y = at("core", net)
    wire("Metal3", LEFT + 0.15, y, x, y)
    pin(net, "Metal3", LEFT + 0.5, y)

# antenna diodes
# The kit's antenna deck finds the digital input gates over Ant.b without a diode on their nets.
# Each input gets a dpantenna under its Metal3 line at its pin, stacked up to the line, and each
# Metal3 branch that reaches gates only through the Metal4 bundle gets one of its own, since
# the deck credits a diode anywhere on the net although the branch's gates see their Metal3
# without it while Metal3 is etched. The kit's dantenna would do for the deck, but its model
# stalls ngspice at sharp clock edges. A dpantenna sits in an NWell on vdd within 20 um of its
# tie (LU.a), and the kit's PCell leaves its Metal1 flush with the contacts, so a wider Metal1
# square covers it (M1.c1).
VDD_LEFT = LEFT + 8.0


def antenna_diode(net, x, y):
    drawing.place("dpantenna", {"w": "0.78u", "l": "0.78u"}, x - 0.39, y - 0.39)
    rect("Metal1", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    via(x, y, "Metal1", "Metal3")


def diode_well(x1, x2, y1, y2, tie_y):
    """NWell over diodes from x1 to x2 and y1 to y2, tied by an ntap strip at tie_y to the left vdd ring."""
    rect("NWell", x1 - 0.5, min(y1, tie_y) - 1.0, x2 + 0.5, max(y2, tie_y) + 1.0)
    drawing.tap("ntap1", x1, x2, tie_y - 0.5)
    wire("Metal1", VDD_LEFT, tie_y, x1 + 0.5, tie_y, 0.8)
    via(VDD_LEFT, tie_y, "Metal1", "Metal2", 2)


# at the pins
# cal_en and the codes in a staircase 1.5 um apart along lines 0.8 um apart, so that
# neighbouring diodes keep their pSD spacing; en and clk beside the bundle
for k, net in enumerate(["cal_en", "code0", "code1", "code2", "code3", "code4", "code5"]):
    antenna_diode(net, -200.0 + 1.5 * k, at("dac", net)[1])
antenna_diode("en", -215.6, BUNDLE["en"][2])
antenna_diode("clk", -215.6, CLK_Y)
diode_well(-217.0, -190.0, BUNDLE["en"][2], CLK_Y, DIGITAL_Y - 3.8)

# on the branches to the DAC's and the bias block's en, and to the comparator's clk and cal_en
for block, tie in (("dac", -3.0), ("bias", 3.0)):
    y = at(block, "en")[1]
    antenna_diode("en", -200.0, y)
    diode_well(-201.5, -196.0, y, y, y + tie)
antenna_diode("clk", -30.0, TURN + 2.0)
antenna_diode("cal_en", -28.5, TURN + 3.0)
diode_well(-31.0, -27.0, TURN + 2.0, TURN + 3.0, TURN + 5.5)

# The trim lines pass between the vdd ring and the core, under the bundle's Metal4, so their
# diodes sit there, staggered like the DAC's.
for k, net in enumerate(TRIM):
    antenna_diode(net, -215.6 + 1.5 * k, at("core", net)[1])
trim_y = [at("core", net)[1] for net in TRIM]
diode_well(-217.0, -208.6, min(trim_y), max(trim_y), min(trim_y) - 2.5)

# reference current
x, y = at("bias", "iref")
wire("Metal3", LEFT + 0.15, y, x, y)
pin("iref", "Metal3", LEFT + 0.5, y)

# supply ring
# vss outside on Metal1, vdd inside on Metal2, so every strap crosses the other ring on its own layer
for metal, inset in (("Metal1", 0.0), ("Metal2", 6.0)):
    left, right, bottom, top = LEFT + inset, RIGHT - inset, BOTTOM + inset, TOP - inset
    rect(metal, left, bottom, left + 4.0, top)
    rect(metal, right - 4.0, bottom, right, top)
    rect(metal, left, bottom, right, bottom + 4.0)
    rect(metal, left, top - 4.0, right, top)
VSS_RING, VDD_RING = LEFT + 2.0, RIGHT - 8.0

# straps to each block's spines
for name, y in (("core", 210.0), ("dac", -82.0), ("bias", -304.0)):
    x = at(name, "vss")[0]
    wire("Metal1", VSS_RING, y, x, y, 1.0)
    via(x, y, "Metal1", "Metal2", 2)
x_vdd, x_vss = at("dac", "vdd")[0], at("dac", "vss")[0]
wire("Metal2", LEFT + 8.0, -92.0, x_vss - 3.5, -92.0, 1.0)
via(x_vss - 3.5, -92.0, "Metal2", "Metal3", 2)
wire("Metal3", x_vss - 3.5, -92.0, x_vdd, -92.0, 1.0)
via(x_vdd, -92.0, "Metal2", "Metal3", 2)
wire("Metal2", at("core", "vdd")[0], 250.0, VDD_RING, 250.0, 2.0)
wire("Metal2", at("bias", "vdd")[0], -247.0, VDD_RING, -247.0, 2.0)
# The comparator's vdd spine ends at its right side, and its vss reaches the top ring through the
# logic's ptap rail, whose Metal1 ends at its top edge.
wire("Metal2", 20.0, 386.7, VDD_RING, 386.7, 1.0)
wire("Metal1", -8.57, 410.4, -8.57, TOP - 2.0, 0.8)

# supply lanes
# On each side edge, the full height of the cell, a vss strap on TopMetal1 over the vss ring
# and a vdd strap inside it over the vdd ring, each a pin. The LEF leaves TopMetal2 open above
# them, so the top level's TopMetal2 stripes cross both and drop onto their own net. Stacks
# down to the rings go wherever they keep clear of the lines that cross the rings.
LANE, LANE_GAP, STACK_PITCH = 5.0, 1.7, 25.0
for side in (-1, 1):
    edge = LEFT if side < 0 else RIGHT
    for net, offset, ring, low in (("vss", 0.0, 2.0, "Metal1"), ("vdd", LANE + LANE_GAP, 8.0, "Metal2")):
        x1, x2 = sorted((edge - side * offset, edge - side * (offset + LANE)))
        rect("TopMetal1", x1, BOTTOM, x2, TOP)
        drawing.pin_box(net, "TopMetal1", x1, BOTTOM, x2, TOP)
        x = edge - side * ring
        above = ["Metal2", "Metal3", "Metal4", "Metal5"][1 if low == "Metal2" else 0:]
        y = BOTTOM + ring
        while y <= TOP - ring:
            if all(drawing.clear(metal, x - 0.75, y - 0.75, x + 0.75, y + 0.75, 0.3) for metal in above):
                via(x, y, low, "TopMetal1", 2)
            y += STACK_PITCH

# Drawn about the core's origin; the cell is moved whole so that its lower-left corner is at
# (0, 0), where the flow's stream-out puts it under its LEF.
drawing.move_to_origin()
drawing.save(sys.argv[1] if len(sys.argv) > 1 else "build/gds/channel.gds", sys.argv[2] if len(sys.argv) > 2 else None)
