# ORIT bias block layout
import sys

from kit import Drawing, Router, nmos, pmos

drawing = Drawing("bias")
rect, via, wire = drawing.rect, drawing.via, drawing.wire
router = Router(drawing)
channel, sequence, rppd, tracks = router.channel, router.sequence, router.resistor, router.tracks

# Floorplan, bottom to top: NMOS mirrors, NMOS cascodes, level-shift resistors, PMOS cascodes, PMOS mirrors.
# Each row faces the channels above and below it, and every channel holds one M3 track per net.

# Interleaving of the three devices of a group (A, B, C), each in equal units with one common centroid.
# Three units each: A B C C A B B C A. Six units each: A B C C B A, three times.
NINE = "ABCCABBCA"
EIGHTEEN = "ABCCBA" * 3

# NMOS mirror row: xmnref, xmnp and xmndac on vn, with the enable inverter and the NMOS pulls at the left end
router.y += 2.3
mirror_row = {"y": router.y, "flip": False, "gate": "c1", "source": "c1", "rail": "vss"}
MIRROR_DRAINS = {"A": "xnref", "B": "xnp", "C": "xndac"}
n1 = sequence([
    nmos(0.5, 0.13, 1, "en", "en_b", slot=1.6),
    nmos(1, 0.13, 1, "en_b", "iref", slot=1.6),
    nmos(1, 0.13, 1, "en_b", "vn", slot=1.6),
    nmos(4, 8, 2, dummy=True),
    *[nmos(4, 8, 2, "vn", MIRROR_DRAINS[unit]) for unit in NINE],
    nmos(4, 8, 2, dummy=True),
], mirror_row)
router.y += 4 + 0.9
channel("c1", ["vn", "en", "en_b", "iref", "xnref", "xnp", "xndac"])

# NMOS cascode row: xmnrefc, xmnpc and xmndacc on iref, sources down to their mirrors' drains
router.y += 2.3
cascode_row = {"y": router.y, "flip": False, "gate": "c2", "source": "c1", "rail": "vss"}
NMOS_CASCODES = {"A": ("vn", "xnref"), "B": ("vcp", "xnp"), "C": ("ib_dac", "xndac")}
n2 = sequence([
    nmos(4, 0.5, 2, dummy=True),
    *[nmos(4, 0.5, 2, "iref", *NMOS_CASCODES[unit]) for unit in NINE],
    nmos(4, 0.5, 2, dummy=True),
], cascode_row, shift=-25.0)
router.y += 4 + 0.9
channel("c2", ["iref", "vn", "vcp", "ib_dac", "vp"])

# level shifters, each in two straight units joined at the top, so both ends face the channel below
row_y = router.y + 0.73
rppd(0.5, 20.0, 2, -45.0, row_y, "iref", "vn", "c2", None)
rppd(0.5, 11.5, 2, 40.0, row_y, "vcp", "vp", "c2", None)
router.y = row_y + 20.0 + 0.73
channel("c3", ["vp", "vcp", "ib_ota", "ib_cmfb"])

# PMOS cascode row: xmpprefc, xmpotac and xmpcmfbc on vcp, hanging from its own vdd rail
router.y += 4 + 0.6 + 0.3
pcascode_row = {"y": router.y, "flip": True, "gate": "c3", "source": "c4", "rail": "vdd"}
PMOS_CASCODES = {"A": ("vp", "xpref"), "B": ("ib_ota", "xpota"), "C": ("ib_cmfb", "xpcmfb")}
p1 = sequence([
    pmos(4, 1, 4, dummy=True),
    *[pmos(4, 1, 4, "vcp", *PMOS_CASCODES[unit]) for unit in EIGHTEEN],
    pmos(4, 1, 4, dummy=True),
], pcascode_row)
router.y += 1.97 + 0.5
channel("c4", ["xpref", "xpota", "xpcmfb", "vp", "vcp", "en", "en_b"])

# PMOS mirror row: xmppref, xmpota and xmpcmfb on vp, with the enable inverter and the PMOS pulls at the left end
router.y += 4 + 0.6 + 0.3
pmirror_row = {"y": router.y, "flip": True, "gate": "c4", "source": "rail", "rail": "vdd"}
PMOS_DRAINS = {"A": "xpref", "B": "xpota", "C": "xpcmfb"}
p2 = sequence([
    pmos(1, 0.13, 1, "en", "en_b", slot=1.6),
    pmos(1, 0.13, 1, "en", "vcp", slot=1.6),
    pmos(1, 0.13, 1, "en", "vp", slot=1.6),
    pmos(4, 2, 2, dummy=True),
    *[pmos(4, 2, 2, "vp", PMOS_DRAINS[unit]) for unit in NINE],
    pmos(4, 2, 2, dummy=True),
], pmirror_row)
router.y += 1.97 + 0.5

# rails and well
rows = router.rows
left = min(x1 for _, (x1, _) in rows)
right = max(x2 for _, (_, x2) in rows)
SPINE = {"vss": left - 8.0, "vdd": right + 3.0}
router.rails(SPINE)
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

# routing
# Drops of two nets at nearly the same x short where their spans meet, which neither DRC nor
# the picture shows plainly, so the script refuses to write such a layout.
router.drop()
for net, x, channels in LINKS:
    router.link(net, x, channels)
router.draw_tracks()
for net, other, x in router.crossing_drops():
    sys.exit(f"M2 drops of {net} and {other} meet at x = {x:.2f}")

# port labels
PORTS = {"iref": "c2", "ib_dac": "c2", "ib_ota": "c3", "ib_cmfb": "c3", "en": "c1"}
router.pins(PORTS, SPINE)

drawing.save(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds", sys.argv[2] if len(sys.argv) > 2 else None)
