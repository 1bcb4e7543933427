# ORIT bias block layout
import sys

from kit import Drawing

drawing = Drawing("bias")
rect, via, wire = drawing.rect, drawing.via, drawing.wire

# Every device terminal ends in an access point that drops on M2 to its net's M3 track in the channel beside the row.
access = {}
drops = []


def terminal(net, channel, x, y, metal="Metal1"):
    access.setdefault(net, []).append((channel, x, y, metal))


def mos(kind, wf, l, ng, x, row, gate, drain, source, drain_side="gate", slot=None, dummy=False):
    """One multi-finger device in a slot starting at x, with gate, source and drain bars across the slot."""
    pitch = l + 0.38
    width = ng * pitch + 0.3
    slot = max(slot or 0, width + 1.0)
    y0, flip = row["y"], row["flip"]
    s = -1 if flip else 1
    x0 = x + (slot - width) / 2
    drawing.place(kind, {"w": f"{wf * ng:.3f}u", "l": f"{l:.3f}u", "ng": ng}, x0, y0, flip)
    bar_left, bar_right = x + 0.15, x + slot - 0.15

    # gate bar
    for k in range(ng):
        rect("GatPoly", x0 + 0.34 + k * pitch, y0 + s * wf, x0 + 0.34 + k * pitch + l, y0 + s * (wf + 0.6))
    poly_left = min(x0 + 0.34, x0 + 0.34 + l / 2 - 0.25)
    poly_right = max(x0 + 0.34 + (ng - 1) * pitch + l, x0 + 0.34 + l / 2 + 0.25)
    rect("GatPoly", poly_left, y0 + s * (wf + 0.3), poly_right, y0 + s * (wf + 0.6))
    contacts = int((poly_right - poly_left - 0.14 - 0.16) // 0.34) + 1
    start = (poly_left + poly_right) / 2 - ((contacts - 1) * 0.34 + 0.16) / 2
    for k in range(contacts):
        rect("Cont", start + k * 0.34, y0 + s * (wf + 0.37), start + k * 0.34 + 0.16, y0 + s * (wf + 0.53))
    rect("Metal1", bar_left, y0 + s * (wf + 0.32), bar_right, y0 + s * (wf + 0.58))

    # source bar
    for k in range(0, ng + 1, 2):
        rect("Metal1", x0 + 0.07 + k * pitch, y0, x0 + 0.23 + k * pitch, y0 - s * 0.6)
    rect("Metal1", bar_left, y0 - s * 0.34, bar_right, y0 - s * 0.6)

    # drain bar
    for k in range(1, ng + 1, 2):
        xc = x0 + 0.15 + k * pitch
        rect("Metal1", xc - 0.105, y0 + s * (wf / 2 - 0.225), xc + 0.105, y0 + s * (wf / 2 + 0.225))
        rect("Via1", xc - 0.095, y0 + s * (wf / 2 - 0.095), xc + 0.095, y0 + s * (wf / 2 + 0.095))
    rect("Metal2", bar_left, y0 + s * (wf / 2 - 0.15), bar_right, y0 + s * (wf / 2 + 0.15))

    if dummy:
        # drains joined to the source bar, gate tied at the slot's left edge, all on the rail
        for k in range(1, ng + 1, 2):
            rect("Metal1", x0 + 0.07 + k * pitch, y0, x0 + 0.23 + k * pitch, y0 - s * 0.6)
        rect("Metal1", x + 0.1, y0 - s * 0.6, x + 0.3, y0 + s * (wf + 0.58))
    else:
        terminal(gate, row["gate"], x + 0.45, y0 + s * (wf + 0.45))
        terminal(drain, row["gate"] if drain_side == "gate" else row["source"], x + slot - 0.45, y0 + s * wf / 2, "Metal2")
    if dummy or source == row["rail"]:
        rect("Metal1", bar_left, y0 - s * 0.34, bar_right, y0 - s * 1.0)
    else:
        terminal(source, row["source"], x + 0.45, y0 - s * 0.47)
    return x + slot


def rppd(w, l, units, x, y, bottom, top_net, below, above, gap=1.0):
    """A resistor of straight rppd units in series, joined head to head."""
    for k in range(units):
        drawing.place("rppd", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": 0}, x + k * (w + gap), y)
        if k:
            head = l + 0.13 if k % 2 else -0.43
            rect("Metal1", x + (k - 1) * (w + gap) + 0.02, y + head, x + k * (w + gap) + w - 0.02, y + head + 0.3)
    terminal(bottom, below, x + w / 2, y - 0.28)
    last = x + (units - 1) * (w + gap) + w / 2
    if units % 2:
        terminal(top_net, above, last, y + l + 0.28)
    else:
        terminal(top_net, below, last, y - 0.28)
    return x + units * (w + gap)


# Floorplan, bottom to top: NMOS mirrors, NMOS cascodes, level-shift resistors, PMOS cascodes, PMOS mirrors.
# Each row faces the channels above and below it, and every channel holds one M3 track per net.
tracks = {}
y = 0.0


def channel(name, nets):
    global y
    tracks[name] = {net: y + 0.5 + i * 0.8 for i, net in enumerate(nets)}
    y += len(nets) * 0.8 + 0.6


def sequence(devices, row, shift=0.0):
    """Devices side by side, centred on the centre line plus shift; returns the row's extent."""
    widths = [max(d.get("slot", 0), d["ng"] * (d["l"] + 0.38) + 1.3) for d in devices]
    x = shift - sum(widths) / 2
    for d in devices:
        d = dict(d)
        kind, wf, l, ng = d.pop("kind"), d.pop("wf"), d.pop("l"), d.pop("ng")
        x = mos(kind, wf, l, ng, x, row, **d)
    return shift - sum(widths) / 2, x


def nmos(wf, l, ng, g="", d="", s="vss", **extra):
    return dict(kind="nmos", wf=wf, l=l, ng=ng, gate=g, drain=d, source=s, **extra)


def pmos(wf, l, ng, g="", d="", s="vdd", **extra):
    return dict(kind="pmos", wf=wf, l=l, ng=ng, gate=g, drain=d, source=s, **extra)


# Interleaving of the three devices of a group (A, B, C), each in equal units with one common centroid.
# Three units each: A B C C A B B C A. Six units each: A B C C B A, three times.
NINE = "ABCCABBCA"
EIGHTEEN = "ABCCBA" * 3
rows = []

# NMOS mirror row: xmnref, xmnp and xmndac on vn, with the enable inverter and the NMOS pulls at the left end
y += 2.3
mirror_row = {"y": y, "flip": False, "gate": "c1", "source": "c1", "rail": "vss"}
MIRROR_DRAINS = {"A": "xnref", "B": "xnp", "C": "xndac"}
n1 = sequence([
    nmos(0.5, 0.13, 1, "en", "en_b", slot=1.6),
    nmos(1, 0.13, 1, "en_b", "iref", slot=1.6),
    nmos(1, 0.13, 1, "en_b", "vn", slot=1.6),
    nmos(4, 8, 2, dummy=True),
    *[nmos(4, 8, 2, "vn", MIRROR_DRAINS[unit]) for unit in NINE],
    nmos(4, 8, 2, dummy=True),
], mirror_row)
rows.append((mirror_row, n1))
y += 4 + 0.9
channel("c1", ["vn", "en", "en_b", "iref", "xnref", "xnp", "xndac"])

# NMOS cascode row: xmnrefc, xmnpc and xmndacc on iref, sources down to their mirrors' drains
y += 2.3
cascode_row = {"y": y, "flip": False, "gate": "c2", "source": "c1", "rail": "vss"}
NMOS_CASCODES = {"A": ("vn", "xnref"), "B": ("vcp", "xnp"), "C": ("ib_dac", "xndac")}
n2 = sequence([
    nmos(4, 0.5, 2, dummy=True),
    *[nmos(4, 0.5, 2, "iref", *NMOS_CASCODES[unit]) for unit in NINE],
    nmos(4, 0.5, 2, dummy=True),
], cascode_row, shift=-25.0)
rows.append((cascode_row, n2))
y += 4 + 0.9
channel("c2", ["iref", "vn", "vcp", "ib_dac", "vp"])

# level shifters, each in two straight units joined at the top, so both ends face the channel below
row_y = y + 0.73
rppd(0.5, 20.0, 2, -45.0, row_y, "iref", "vn", "c2", None)
rppd(0.5, 11.5, 2, 40.0, row_y, "vcp", "vp", "c2", None)
y = row_y + 20.0 + 0.73
channel("c3", ["vp", "vcp", "ib_ota", "ib_cmfb"])

# PMOS cascode row: xmpprefc, xmpotac and xmpcmfbc on vcp, hanging from its own vdd rail
y += 4 + 0.6 + 0.3
pcascode_row = {"y": y, "flip": True, "gate": "c3", "source": "c4", "rail": "vdd"}
PMOS_CASCODES = {"A": ("vp", "xpref"), "B": ("ib_ota", "xpota"), "C": ("ib_cmfb", "xpcmfb")}
p1 = sequence([
    pmos(4, 1, 4, dummy=True),
    *[pmos(4, 1, 4, "vcp", *PMOS_CASCODES[unit]) for unit in EIGHTEEN],
    pmos(4, 1, 4, dummy=True),
], pcascode_row)
rows.append((pcascode_row, p1))
y += 1.97 + 0.5
channel("c4", ["xpref", "xpota", "xpcmfb", "vp", "vcp", "en", "en_b"])

# PMOS mirror row: xmppref, xmpota and xmpcmfb on vp, with the enable inverter and the PMOS pulls at the left end
y += 4 + 0.6 + 0.3
pmirror_row = {"y": y, "flip": True, "gate": "c4", "source": "rail", "rail": "vdd"}
PMOS_DRAINS = {"A": "xpref", "B": "xpota", "C": "xpcmfb"}
p2 = sequence([
    pmos(1, 0.13, 1, "en", "en_b", slot=1.6),
    pmos(1, 0.13, 1, "en", "vcp", slot=1.6),
    pmos(1, 0.13, 1, "en", "vp", slot=1.6),
    pmos(4, 2, 2, dummy=True),
    *[pmos(4, 2, 2, "vp", PMOS_DRAINS[unit]) for unit in NINE],
    pmos(4, 2, 2, dummy=True),
], pmirror_row)
rows.append((pmirror_row, p2))
y += 1.97 + 0.5

# rails and well
left = min(x1 for _, (x1, _) in rows)
right = max(x2 for _, (_, x2) in rows)
SPINE = {"vss": left - 8.0, "vdd": right + 3.0}
for row, (x1, x2) in rows:
    s = -1 if row["flip"] else 1
    rail = row["y"] - s * 1.97 if s > 0 else row["y"] + 0.97
    drawing.tap("ptap1" if row["rail"] == "vss" else "ntap1", x1, x2, rail)
    edge = SPINE[row["rail"]]
    rect("Metal1", min(edge, x1), rail + 0.03, max(edge, x2), rail + 0.97)
    via(edge, rail + 0.5, "Metal1", "Metal2", 2)
well = [(row, extent) for row, extent in rows if row["rail"] == "vdd"]
rect("NWell", min(x1 for _, (x1, _) in well) - 1.0, well[0][0]["y"] - 4 - 1.0,
     max(x2 for _, (_, x2) in well) + 1.0, well[-1][0]["y"] + 0.97 + 1.5)
for net, edge in SPINE.items():
    ends = [row["y"] + (-1.47 if not row["flip"] else 1.47) for row, _ in rows if row["rail"] == net]
    wire("Metal2", edge, min(ends), edge, max(ends), 2.0)

# links between channels, left of the rows
LINKS = [
    ("iref", left - 1.5, ["c1", "c2"]),
    ("vn", left - 2.5, ["c1", "c2"]),
    ("en", left - 3.5, ["c1", "c4"]),
    ("en_b", left - 4.5, ["c1", "c4"]),
    ("vcp", left - 5.5, ["c2", "c3", "c4"]),
    ("vp", left - 6.5, ["c2", "c3", "c4"]),
]

# routing: M2 drops from every access point to its net's M3 track, M4 links between tracks
spans = {}
for net, points in access.items():
    for channel_name, x, y_point, metal in points:
        y_track = tracks[channel_name][net]
        if metal == "Metal1":
            via(x, y_point, "Metal1", "Metal2")
        wire("Metal2", x, y_point, x, y_track)
        drops.append((net, x, min(y_point, y_track), max(y_point, y_track)))
        if all(abs(x - other) > 0.45 for other in spans.get((channel_name, net), [])):
            via(x, y_track, "Metal2", "Metal3")
        spans.setdefault((channel_name, net), []).append(x)
for net, x, channels in LINKS:
    ys = [tracks[c][net] for c in channels]
    wire("Metal4", x, min(ys), x, max(ys))
    for c in channels:
        via(x, tracks[c][net], "Metal3", "Metal4")
        spans.setdefault((c, net), []).append(x)
for (channel_name, net), xs in spans.items():
    y_track = tracks[channel_name][net]
    wire("Metal3", min(xs), y_track, max(xs), y_track)
    xs = sorted(xs)
    for a, b in zip(xs, xs[1:]):
        if b - a < 0.7:
            rect("Metal2", a - 0.2, y_track - 0.2, b + 0.2, y_track + 0.2)
            rect("Metal3", a - 0.2, y_track - 0.2, b + 0.2, y_track + 0.2)

# Drops of two nets at nearly the same x short where their spans meet, which neither DRC nor
# the picture shows plainly, so the script refuses to write such a layout.
for i, (net, x, low, high) in enumerate(drops):
    for other, x2, low2, high2 in drops[i + 1:]:
        if net != other and abs(x - x2) < 0.75 and low < high2 + 0.5 and low2 < high + 0.5:
            sys.exit(f"M2 drops of {net} and {other} meet at x = {x:.2f}")

# port labels
PORTS = {"iref": "c2", "ib_dac": "c2", "ib_ota": "c3", "ib_cmfb": "c3", "en": "c1"}
for net, channel_name in PORTS.items():
    drawing.pin(net, "Metal3", min(spans[(channel_name, net)]), tracks[channel_name][net])
for net, edge in SPINE.items():
    ends = [row["y"] for row, _ in rows if row["rail"] == net]
    drawing.pin(net, "Metal2", edge, min(ends) + (-1.47 if net == "vss" else 1.47), 0.5)

drawing.save(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds", sys.argv[2] if len(sys.argv) > 2 else None)
