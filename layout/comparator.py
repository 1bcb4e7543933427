# ORIT comparator layout: StrongARM latch, strobe gating and SR latch as one cell
import sys

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from kit import Drawing, device  # noqa: E402

drawing = Drawing("comparator")
rect, via, wire = drawing.rect, drawing.via, drawing.wire

# The matched half is drawn above the centre line and mirrored below it with its nets swapped,
# so xp and xn, latn and latp, inp and inn get mirror images of one another's wiring.
SWAP = {"inp": "inn", "inn": "inp", "xp": "xn", "xn": "xp", "latn": "latp", "latp": "latn", "set": "reset"}
tracks = {}
drops = []


def mos(kind, wf, l, ng, x, u0, side, gate="", drain="", source="", inner=None, outer=None, rail=None,
        drain_side="inner", slot=None, dummy=False, names=None):
    """One multi-finger device, gate bar towards the centre line, at distance u0 from it on side +1 or -1."""
    names = names or {}
    strap = source == rail
    end, points = device(drawing, kind, wf, l, ng, x, side * u0, side > 0, slot, dummy=dummy, strap=strap)
    if not dummy:
        drops.append((inner, names.get(gate, gate), *points["gate"], "Metal1"))
        drops.append((inner if drain_side == "inner" else outer, names.get(drain, drain), *points["drain"], "Metal2"))
    if not (dummy or strap):
        drops.append((outer, names.get(source, source), *points["source"], "Metal1"))
    return end


def channel(name, nets, base, side, names=None):
    """Tracks at 0.8 um pitch, the first 0.4 um from base, on one side of the centre line."""
    names = names or {}
    for i, net in enumerate(nets):
        tracks[(name, names.get(net, net))] = side * (base + 0.4 + i * 0.8)
    return base + len(nets) * 0.8


def row(devices, x, u0, side, inner, outer, rail, names):
    for kind, wf, l, ng, gate, drain, source, extra in devices:
        x = mos(kind, wf, l, ng, x, u0, side, gate, drain, source, inner, outer, rail, names=names, **extra)
    return x


def nmos(wf, l, ng, g="", d="", s="vss", **extra):
    return ("nmos", wf, l, ng, g, d, s, extra)


def pmos(wf, l, ng, g="", d="", s="vdd", **extra):
    return ("pmos", wf, l, ng, g, d, s, extra)


def tap_rail(kind, x1, x2, u, side):
    """A 1 um tap strip from u to u + 1 away from the centre line."""
    drawing.place(kind, {"w": f"{x2 - x1:.3f}u", "l": "1.000u"}, x1, side * u, side < 0)


# matched half
# Input pair A B B A and both cross-coupled pairs A B in finger units, each group between dummies.
# The mirrored half holds B A A B and B A, so every pair is a common centroid on the centre line.
LINKS = ["inp", "latn", "xp", "tail", "xn", "latp", "inn"]
LINK_X = {net: 1.3 + i * 0.8 for i, net in enumerate(LINKS)}
# grounded Metal4 either side of the links, so the outer links see the same neighbours
SHIELD_X = [0.5, 1.3 + len(LINKS) * 0.8]
ROW_X = 8.0
pair = [nmos(2, 0.5, 2, "inp", "xp", "tail", drain_side="outer"), nmos(2, 0.5, 2, "inn", "xn", "tail", drain_side="outer")]
latch_n = [nmos(2, 0.5, 1, "latp", "latn", "xp", drain_side="outer"), nmos(2, 0.5, 1, "latn", "latp", "xn", drain_side="outer")]
latch_p = [pmos(2, 0.35, 1, "latp", "latn"), pmos(2, 0.35, 1, "latn", "latp")]
NMOS_ROW = [nmos(2, 0.5, 2, dummy=True), pair[0], pair[1], pair[1], pair[0], nmos(2, 0.5, 2, dummy=True),
            nmos(2, 0.5, 1, dummy=True), *latch_n, nmos(2, 0.5, 1, dummy=True),
            nmos(2, 0.13, 1, "strobe", "tail", drain_side="outer"),
            nmos(0.5, 0.13, 1, "latn", "set", drain_side="outer")]
PMOS_ROW = [pmos(2, 0.35, 1, dummy=True), *latch_p, pmos(2, 0.35, 1, dummy=True),
            pmos(1, 0.13, 1, "strobe", "latn"), pmos(1, 0.13, 1, "strobe", "xp"), pmos(1, 0.13, 1, "latn", "set")]
# The PMOS row's offset is chosen so that none of its drops meets one from the NMOS row.
PMOS_X = 16.0

INNER_NETS = ["inp", "inn", "strobe", "latn", "latp"]
SOURCE_NETS = ["tail", "xp", "xn", "latn", "latp", "strobe", "set"]
inner_top = len(INNER_NETS) * 0.8
u_nmos = inner_top + 0.5 + 2 + 0.6
u_ptap = u_nmos + 0.97
source_base = u_nmos + 2.47
source_top = source_base + len(SOURCE_NETS) * 0.8
u_pmos = source_top + 0.5 + 2 + 0.6
u_ntap = u_pmos + 0.97
for side, suffix, names in ((1, "_top", {}), (-1, "_bottom", SWAP)):
    channel("inner" + suffix, INNER_NETS, 0.0, side, names)
    channel("source" + suffix, SOURCE_NETS, source_base, side, names)
    row_end = row(NMOS_ROW, ROW_X, u_nmos, side, "inner" + suffix, "source" + suffix, "vss", names)
    row(PMOS_ROW, PMOS_X, u_pmos, side, "source" + suffix, None, "vdd", names)
    tap_rail("ptap1", ROW_X, row_end, u_ptap, side)
    tap_rail("ntap1", ROW_X, row_end, u_ntap, side)
    rect("NWell", ROW_X - 1.0, side * (u_pmos - 2 - 1.0), row_end + 1.0, side * (u_ntap + 1.5))
MATCHED_END = row_end

# strobe logic, buffers and SR latch
# Columns of one NMOS and one PMOS on the same gate, NMOS row below the channel and PMOS row above it.
STROBE_X = MATCHED_END + 1.5
SET_X = STROBE_X + 1.5
VSS_X = SET_X + 2.0
VDD_X = VSS_X + 3.0
LOGIC_X = VDD_X + 2.5
LOGIC_NETS = ["cmp", "clk", "reset", "holdb", "strobe_b", "strobe", "strobe_pre", "hold", "set", "cal_enb", "cal_en"]
for i, net in enumerate(LOGIC_NETS):
    tracks[("logic", net)] = (i - 5) * 0.8
# The logic's ptap rail lines up with the lower matched one, so the two share the vss spine's via.
u_logic_n = u_nmos
u_logic_p = len(LOGIC_NETS) * 0.4 + 0.5 + 0.6 + 2
mid_base = u_logic_p + 2.47
channel("mid", ["nor_mid", "hold_mid", "holdb_mid"], mid_base, 1)
COLUMNS = [
    (nmos(0.5, 0.13, 1, "cal_en", "cal_enb"), pmos(1, 0.13, 1, "cal_en", "cal_enb")),
    (nmos(0.5, 0.13, 1, "clk", "strobe_pre"), pmos(2, 0.13, 1, "clk", "strobe_pre", "nor_mid")),
    (nmos(0.5, 0.13, 1, "cal_enb", "strobe_pre"), pmos(2, 0.13, 1, "cal_enb", "nor_mid", drain_side="outer")),
    (nmos(1, 0.13, 1, "strobe_pre", "strobe_b"), pmos(2, 0.13, 1, "strobe_pre", "strobe_b")),
    (nmos(1, 0.13, 2, "strobe_b", "strobe"), pmos(2, 0.13, 2, "strobe_b", "strobe")),
    (nmos(0.5, 0.13, 1, "reset", "hold"), pmos(2, 0.13, 1, "reset", "hold_mid", drain_side="outer")),
    (nmos(0.5, 0.13, 1, "holdb", "hold"), pmos(2, 0.13, 1, "holdb", "hold", "hold_mid")),
    (nmos(0.5, 0.13, 1, "set", "holdb"), pmos(2, 0.13, 1, "set", "holdb_mid", drain_side="outer")),
    (nmos(0.5, 0.13, 1, "hold", "holdb"), pmos(2, 0.13, 1, "hold", "holdb", "holdb_mid")),
    (nmos(1, 0.13, 4, "holdb", "cmp"), pmos(2, 0.13, 4, "holdb", "cmp")),
]
x = LOGIC_X
for lower, upper in COLUMNS:
    row([lower], x, u_logic_n, -1, "logic", None, "vss", {})
    x = row([upper], x, u_logic_p, 1, "logic", "mid", "vdd", {}) + 0.3
LOGIC_END = x
tap_rail("ptap1", LOGIC_X, LOGIC_END, u_logic_n + 0.97, -1)
tap_rail("ntap1", LOGIC_X, LOGIC_END, u_logic_p + 0.97, 1)
rect("NWell", LOGIC_X - 1.0, u_logic_p - 2 - 1.0, LOGIC_END + 1.0, u_logic_p + 2.47)


# drops
# Every terminal drops on Metal2 to its net's Metal3 track; drops that would touch another net's stop the script.
def clash(a, b):
    (ca, na, xa, ya, _), (cb, nb, xb, yb, _) = a, b
    if ca != cb or na == nb or abs(xa - xb) > 0.65:
        return False
    ta, tb = tracks[(ca, na)], tracks[(cb, nb)]
    return min(ya, ta) - 0.25 < max(yb, tb) and min(yb, tb) - 0.25 < max(ya, ta)


bad = [(a, b) for i, a in enumerate(drops) for b in drops[i + 1:] if clash(a, b)]
if bad:
    sys.exit("drops clash: " + "; ".join(f"{a[1]} at {a[2]:.2f} and {b[1]} at {b[2]:.2f} in {a[0]}" for a, b in bad[:6]))

stops = {}
for channel_name, net, x, y, metal in drops:
    y_track = tracks[(channel_name, net)]
    if metal == "Metal1":
        via(x, y, "Metal1", "Metal2")
    wire("Metal2", x, y, x, y_track)
    stops.setdefault((channel_name, net), []).append(x)

# track extents
# Every matched track runs the whole width, from the links to the rows' end, so each pair's tracks are equal.
extent = {}
for channel_name, net in tracks:
    if channel_name.startswith(("inner", "source")):
        extent[(channel_name, net)] = [0.0, MATCHED_END]
    else:
        xs = stops.get((channel_name, net), [])
        extent[(channel_name, net)] = [min(xs), max(xs)] if xs else None

# links on Metal4
LINK_TRACKS = {net: [key for key in tracks if key[1] == net and key[0].startswith(("inner", "source"))] for net in LINKS}
links = [(net, LINK_X[net], LINK_TRACKS[net]) for net in LINKS]
links.append(("strobe", STROBE_X, [key for key in tracks if key[1] == "strobe"]))
links.append(("set", SET_X, [("source_top", "set"), ("logic", "set")]))
links.append(("reset", SET_X, [("source_bottom", "reset"), ("logic", "reset")]))
for net, x, keys in links:
    ys = [tracks[key] for key in keys]
    wire("Metal4", x, min(ys), x, max(ys))
    for key in keys:
        via(x, tracks[key], "Metal3", "Metal4")
        span = extent[key]
        extent[key] = [min(span[0], x), max(span[1], x)] if span else [x, x]

for x in SHIELD_X:
    wire("Metal4", x, -source_top, x, source_top)
    for y in (u_ptap + 0.5, -(u_ptap + 0.5)):
        via(x, y, "Metal1", "Metal4")

# ports on the logic tracks at the right edge
for net in ("clk", "cal_en", "cmp"):
    extent[("logic", net)][1] = LOGIC_END + 0.5

for key, (x1, x2) in extent.items():
    y = tracks[key]
    wire("Metal3", x1, y, x2, y)
    xs = sorted(stops.get(key, []))
    for a, b in zip(xs, xs[1:]):
        if b - a < 0.7:
            rect("Metal2", a - 0.2, y - 0.2, b + 0.2, y + 0.2)
    for x in xs:
        if all(abs(x - other) > 0.45 for other in xs if other < x):
            via(x, y, "Metal2", "Metal3")

# supply rails and spines
spine_x = {"vss": VSS_X, "vdd": VDD_X}
rails = [("vss", u_ptap + 0.5, SHIELD_X[0] - 0.3, VSS_X + 0.5), ("vss", -(u_ptap + 0.5), SHIELD_X[0] - 0.3, VSS_X + 0.5),
         ("vdd", u_ntap + 0.5, ROW_X, VDD_X + 0.5), ("vdd", -(u_ntap + 0.5), ROW_X, VDD_X + 0.5),
         ("vss", -(u_logic_n + 1.47), VSS_X - 0.5, LOGIC_END), ("vdd", u_logic_p + 1.47, VDD_X - 0.5, LOGIC_END)]
for net, y, x1, x2 in rails:
    rect("Metal1", x1, y - 0.47, x2, y + 0.47)
for net, y in {(net, round(y, 3)) for net, y, _, _ in rails}:
    via(spine_x[net], y, "Metal1", "Metal2", 2)
for net, x in spine_x.items():
    ys = [y for rail_net, y, _, _ in rails if rail_net == net]
    wire("Metal2", x, min(ys), x, max(ys), 1.0)

# pins
drawing.pin("inp", "Metal3", 0.0, tracks[("inner_top", "inp")])
drawing.pin("inn", "Metal3", 0.0, tracks[("inner_top", "inn")])
for net in ("clk", "cal_en", "cmp"):
    drawing.pin(net, "Metal3", LOGIC_END + 0.5, tracks[("logic", net)])
drawing.pin("vss", "Metal2", VSS_X, 0.0, 0.4)
drawing.pin("vdd", "Metal2", VDD_X, 0.0, 0.4)

drawing.save(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds", sys.argv[2] if len(sys.argv) > 2 else None)
