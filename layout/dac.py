# ORIT offset DAC layout: unit array, steering switches, gate-line filter and start-up timer
import sys

from kit import Drawing, Router, nmos, pmos, slot_width

drawing = Drawing("dac")
rect, via, wire = drawing.rect, drawing.via, drawing.wire
router = Router(drawing)
channel, sequence, terminal, tracks, rows = router.channel, router.sequence, router.terminal, router.tracks, router.rows
links = []


def link(net, x, channels, y_from=None):
    links.append((net, x, channels, y_from))


def slots(devices):
    return sum(slot_width(d) for d in devices)


def row_up(devices, rail, gate, source, x=None):
    """A row standing on its rail, with its gate channel above."""
    router.y += 2.3
    row = {"y": router.y, "flip": False, "gate": gate, "source": source, "rail": rail}
    extent = sequence(devices, row, x)
    router.y += max(max(d["wf"], 0.3) for d in devices) + 0.9
    return extent


def row_down(devices, rail, gate, source, x=None):
    """A row hanging from its rail, with its gate channel below."""
    router.y += max(max(d["wf"], 0.3) for d in devices) + 0.6 + 0.3
    row = {"y": router.y, "flip": True, "gate": gate, "source": source, "rail": rail}
    extent = sequence(devices, row, x)
    router.y += 1.97 + 0.5
    return extent


# Floorplan, bottom to top: filter capacitors, timer and filter switches with the filter
# resistor, the unit array with the reference diode, the switch bank and the code inverters.
# inp and inn leave at the right edge of the channel between the array and the switch bank.

# filter capacitors
# Top plates (line) are tapped through TopMetal1 tabs, bottom plates through Metal5 tabs,
# both above the row.
CAPS = [("line", "vdd", 64.5), ("line", "kick", 70.7), ("line", "vdd", 64.5)]
GAP = 3.0
span = sum(side + 1.2 for _, _, side in CAPS) + GAP * (len(CAPS) - 1)
cap_taps = []
x = -span / 2 + 0.6
tap_y = max(side for _, _, side in CAPS) + 0.6 + 2.5
for top_net, bottom_net, side in CAPS:
    drawing.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, 0.0)
    top_x, bottom_x = x + side / 2 + 10.0, x + side / 2 - 10.0
    rect("TopMetal1", top_x - 2.0, side - 1.0, top_x + 2.0, tap_y + 1.0)
    via(top_x, tap_y, "Metal4", "TopMetal1")
    rect("Metal5", bottom_x - 1.0, side, bottom_x + 1.0, tap_y + 0.3)
    via(bottom_x, tap_y, "Metal4", "Metal5")
    cap_taps += [(top_net, top_x), (bottom_net, bottom_x)]
    x += side + 1.2 + GAP

router.y = tap_y + 1.0
channel("f0", ["vdd", "line", "ib", "clear_mid"])

# timer and filter switches
# The PMOS row sits over the long drain device, whose only drops are at its ends, so no drop
# from one row meets a drop of another net from the other row in the channel between them.
far_n = [
    nmos(2, 0.13, 2, "en", "kick"),
    nmos(4, 1, 2, "start", "ib", "line"),
    nmos(2, 1, 1, "cal_en", "ib", "line"),
    nmos(0.5, 0.13, 1, "cal_en", "pending", "clear_mid"),
    nmos(0.5, 0.13, 1, "en", "clear_mid", drain_side="source"),
    nmos(0.5, 0.13, 1, "pending", "pending_b"),
    nmos(0.5, 0.13, 1, "pending_b", "start"),
    nmos(10, 16, 2, "pending", tied=True),
    nmos(0.15, 80, 1, "en", "pending"),
]
far_n_extent = row_up(far_n, "vss", "f1", "f0")
channel("f1", ["en", "cal_en", "kick", "start", "ib", "pending", "pending_b"])
far_p = [
    pmos(2, 0.13, 4, "en", "kick"),
    pmos(4, 0.13, 1, "en", "ib", "line"),
    pmos(1, 0.13, 1, "en", "pending"),
    pmos(1, 0.13, 1, "pending", "pending_b"),
    pmos(1, 0.13, 1, "pending_b", "start"),
]
far_p_extent = row_down(far_p, "vdd", "f1", "f2", x=5.0)
far_p_bottom = rows[-1][0]["y"] - max(d["wf"] for d in far_p) - 0.6
channel("f2", ["line"])

# filter resistor, 40 segments of 48.5 um; both heads face the channel below
RESISTOR_X = far_n_extent[1] + 4.0
RESISTOR_Y = tracks["f0"]["clear_mid"] + 2.0
drawing.place("rppd", {"w": "0.5u", "l": "48.5u", "b": 39}, RESISTOR_X, RESISTOR_Y)
terminal("ib", "f0", RESISTOR_X + 0.25, RESISTOR_Y - 0.28)
terminal("line", "f0", RESISTOR_X + 26.77, RESISTOR_Y - 0.48)

# unit array
# Ten columns of unit slots in nine rows inside a ring of dummies: the diode in the outer
# rows, the 63 units and the two half units in the seven middle ones. Slots pair up through
# the array's centre, and the pairs, sorted by distance from it, are dealt to the bits in the
# ruler sequence 5 4 5 3 5 4 5 2 ..., so every bit spreads from the centre to the edge.
PITCH, ROW_PITCH = 5.68, 9.0
COLUMNS, UNIT_ROWS = 10, 7
HALVES = {(3, 3): "inn", (5, 3): "drainhalf"}
halves_slots = {(c + k, r) for c, r in HALVES for k in (0, 1)}
pairs = []
for r in range(UNIT_ROWS):
    for c in range(COLUMNS):
        mate = (COLUMNS - 1 - c, UNIT_ROWS - 1 - r)
        if (c, r) not in halves_slots and (c, r) < mate:
            distance = ((c - 4.5) * PITCH) ** 2 + ((r - 3) * ROW_PITCH) ** 2
            pairs.append((distance, (c, r), mate))
pairs.sort()
owner = {}
owner[pairs[0][1]], owner[pairs[0][2]] = 0, None
owner[pairs[-1][1]], owner[pairs[-1][2]] = None, None
for n, (_, first, second) in enumerate(pairs[1:-1], start=1):
    bit = 5 - ((n & -n).bit_length() - 1)
    owner[first] = owner[second] = bit
assert sorted(b for b in owner.values() if b is not None) == sorted(b for b in range(6) for _ in range(2 ** b))

unit = dict(kind="pmos", wf=1.2, l=4.0, ng=1, slot=PITCH, source="vdd")
dummy = dict(unit, dummy=True)
left = -(COLUMNS / 2 + 1) * PITCH


def mid(c):
    """The middle of column c's slot, where no drop runs."""
    return left + (c + 1.5) * PITCH


def unit_row(name, contents, nets):
    row_up([dummy, *contents, dummy], "vdd", name, None, x=left)
    channel(name, nets)


unit_row("d0", [dummy] * COLUMNS, [])
unit_row("diode0", [dict(unit, gate="ib", drain="ib")] * COLUMNS, ["ib"])
unit_rows = []
for r in range(UNIT_ROWS):
    contents, nets, c = [], ["line"], 0
    while c < COLUMNS:
        if (c, r) in HALVES:
            contents.append(dict(unit, l=8.0, slot=2 * PITCH, gate="line", drain=HALVES[(c, r)]))
            c += 2
            continue
        bit = owner[(c, r)]
        contents.append(dummy if bit is None else dict(unit, gate="line", drain=f"drain{bit}"))
        c += 1
    nets += [f"drain{b}" for b in range(6) if f"drain{b}" in {d.get("drain") for d in contents}]
    if r == 3:
        nets += ["drainhalf", "inn"]
    unit_rows.append(f"u{r}")
    unit_row(f"u{r}", contents, nets)
    if r == 3:
        tracks["u3"]["inp"] = tracks["u3"]["inn"]
unit_row("diode1", [dict(unit, gate="ib", drain="ib")] * COLUMNS, ["ib"])
row_up([dummy] * (COLUMNS + 2), "vdd", "s0", None, x=left)
# inp and inn run side by side between two vdd shields, so each has the same neighbours
channel("s0", ["drain0", "drain1", "drain2", "drainhalf", "drain3", "drain4", "drain5", "shield_low", "inp", "inn", "shield_high"])

# switch bank and code inverters
# Each bit's inp and inn switches sit side by side, so the two virtual-ground tracks carry
# the same drops over the same length. Each NMOS inverter stands exactly over its PMOS
# partner, so their shared gate and output drops meet in the channel between them.
bits = [("cal_en", "cal_en_b", "cal_en_t")] + [(f"code{b}", f"code{b}_b", f"code{b}_t") for b in range(6)]
inverters_p, inverters_n = [], []
for name, complement, true in bits:
    inverters_p += [pmos(1, 0.13, 1, name, complement, slot=1.81), pmos(1, 0.13, 1, complement, true, slot=1.81)]
    inverters_n += [nmos(0.5, 0.13, 1, name, complement, slot=1.81), nmos(0.5, 0.13, 1, complement, true, slot=1.81)]
switches = []
for b in (5, 4, 3, 2, 1, 0):
    fingers = max(2 ** b // 2, 1)
    width = 2 ** b / fingers
    switches += [pmos(width, 0.13, fingers, f"code{b}_b", f"drain{b}", "inp", drain_side="source"),
                 pmos(width, 0.13, fingers, f"code{b}_t", f"drain{b}", "inn", drain_side="source")]
switches += [pmos(1, 0.13, 1, "cal_en_t", "drainhalf", "inp", drain_side="source"),
             pmos(1, 0.13, 1, "cal_en_b", "drainhalf", "inn", drain_side="source")]
bank = inverters_p + switches
bank_left = -slots(bank) / 2
bank_extent = row_up(bank, "vdd", "g", "s0", x=bank_left)
switch_top = router.y - 0.3
channel("g", [net for group in zip(*bits) for net in group])
row_down(inverters_n, "vss", "g", None, x=bank_left)

# rails, well and spines
SPINE = {"vdd": -70.0, "vss": -72.5}
router.rails(SPINE)
well_left = min(left, bank_extent[0], far_p_extent[0]) - 1.5
well_right = max(-left, bank_extent[1], far_p_extent[1]) + 1.5
rect("NWell", well_left, far_p_bottom - 0.5, well_right, switch_top + 0.5)
vdd_ends = [row["y"] for row, _ in rows if row["rail"] == "vdd"] + [tracks["f0"]["vdd"]]
vss_ends = [row["y"] for row, _ in rows if row["rail"] == "vss"]
wire("Metal2", SPINE["vdd"], min(vdd_ends) - 2.0, SPINE["vdd"], max(vdd_ends), 2.0)
wire("Metal2", SPINE["vss"], min(vss_ends) - 2.0, SPINE["vss"], max(vss_ends) + 2.0, 2.0)

# links
# inn runs down to the fixed half unit in the middle row, and inp gets a twin of that run
# mirrored about the centre line, so both virtual grounds see the same wiring.
DRAIN_COLUMNS = {5: 0, 4: 9, 3: 1, 2: 8, 1: 2, 0: 7}
for b, c in DRAIN_COLUMNS.items():
    link(f"drain{b}", mid(c), [name for name in unit_rows if f"drain{b}" in tracks[name]] + ["s0"])
link("drainhalf", mid(6), ["u3", "s0"])
link("inn", mid(4), ["u3", "s0"])
link("inp", mid(5), ["u3", "s0"])
link("line", mid(3), unit_rows + ["f2", "f0"])
link("ib", mid(-1), ["diode0", "diode1", "f1", "f0"])
link("cal_en", well_left - 2.0, ["g", "f1"])
for net, x in cap_taps:
    link(net, x, ["f1" if net == "kick" else "f0"], tap_y)

# routing
# No Metal4 vertical may cross another net's within 1 um.
router.drop()
verticals = []
for net, x, channels, y_from in links:
    low, high = router.link(net, x, channels, y_from)
    for other, x_other, other_low, other_high in verticals:
        assert other == net or abs(x - x_other) > 1.0 or low > other_high or high < other_low, (net, other)
    verticals.append((net, x, low, high))
router.tap("vdd", "f0", SPINE["vdd"])
spans = router.spans

# inp's twin stub shares inn's track, mirrored
spans[("u3", "inp")] = [-x for x in spans[("u3", "inn")]]

# pins: inputs at the left edge, virtual grounds at the right edge
EDGE_LEFT = SPINE["vss"] - 3.0
EDGE_RIGHT = bank_extent[1] + 1.0
INPUTS = {"ib": "f0", "en": "f1", "cal_en": "g", **{f"code{b}": "g" for b in range(6)}}
for net, channel_name in INPUTS.items():
    spans[(channel_name, net)].append(EDGE_LEFT)
inputs_low = min(spans[("s0", "inp")] + spans[("s0", "inn")])
for net in ("inp", "inn"):
    spans[("s0", net)] += [inputs_low, EDGE_RIGHT]
for net in ("shield_low", "shield_high"):
    via(SPINE["vdd"], tracks["s0"][net], "Metal2", "Metal3")
    spans[("s0", net)] = [SPINE["vdd"], EDGE_RIGHT]

router.draw_tracks()

for net, channel_name in INPUTS.items():
    drawing.pin(net, "Metal3", EDGE_LEFT, tracks[channel_name][net])
for net in ("inp", "inn"):
    drawing.pin(net, "Metal3", EDGE_RIGHT, tracks["s0"][net])
drawing.pin("vdd", "Metal2", SPINE["vdd"], min(vdd_ends), 0.5)
drawing.pin("vss", "Metal2", SPINE["vss"], min(vss_ends), 0.5)

drawing.save(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac.gds", sys.argv[2] if len(sys.argv) > 2 else None)
