# ORIT core layout: OTA, CMFB and feedback network as one cell
import sys

from kit import Drawing, Router, device, nmos, pmos, slot_width

drawing = Drawing("core")
rect, place, via, wire = drawing.rect, drawing.place, drawing.via, drawing.wire
router = Router(drawing)
channel, sequence, rppd, tracks = router.channel, router.sequence, router.resistor, router.tracks

# capacitor array
# Cf in a common-centroid 2 x 4 array, A B B A over B A A B, with Cc at either end of the upper row.
# Top plates are joined by TopMetal2 lines over each row, bottom plates by Metal4 lines under it.
PITCH = 64.7
MIM = 57.7
FEEDBACK = {"A": ("inp", "fbn"), "B": ("inn", "fbp")}
ARRAY = {(0, 1): "A", (1, 1): "B", (2, 1): "B", (3, 1): "A", (0, 0): "B", (1, 0): "A", (2, 0): "A", (3, 0): "B"}
for (column, row_index), side in ARRAY.items():
    place("cmim", {"w": f"{MIM}u", "l": f"{MIM}u"}, (column - 2) * PITCH + 3.5, row_index * PITCH)
top_lines = {"inp": 14.4, "inn": 43.3}
bottom_lines = {"fbn": 20.0, "fbp": 37.0}
for row_index in (0, 1):
    base = row_index * PITCH
    for net, offset in top_lines.items():
        centres = [(c - 2) * PITCH + 3.5 + MIM / 2 for (c, r), side in ARRAY.items() if r == row_index and FEEDBACK[side][0] == net]
        end = -129.4 if net == "inp" else 129.4
        wire("TopMetal2", min(centres + [end]), base + offset, max(centres + [end]), base + offset, 4.0)
        for xc in centres:
            via(xc, base + offset, "TopMetal1", "TopMetal2", 2)
    for net, offset in bottom_lines.items():
        centres = [(c - 2) * PITCH + 3.5 + MIM / 2 for (c, r), side in ARRAY.items() if r == row_index and FEEDBACK[side][1] == net]
        end = -1.5 if net == "fbn" else 1.5
        wire("Metal4", min(centres + [end]), base + offset, max(centres + [end]), base + offset, 2.0)
        for xc in centres:
            via(xc, base + offset, "Metal4", "Metal5", 2)
        via(end, base + offset, "Metal3", "Metal4", 2)
for net, xc in (("inp", -129.4), ("inn", 129.4)):
    wire("TopMetal2", xc, top_lines[net], xc, 127.0, 4.0)
    via(xc, 127.0, "Metal4", "TopMetal2")
for net, xc in (("fbn", -1.5), ("fbp", 1.5)):
    wire("Metal3", xc, bottom_lines[net], xc, 126.0, 1.0)
    via(xc, 126.0, "Metal3", "Metal4")

# Miller capacitors, mirrored
for sign in (-1, 1):
    x = -3 * PITCH + 3.5 if sign < 0 else 2 * PITCH + 3.5
    place("cmim", {"w": f"{MIM}u", "l": f"{MIM}u"}, x, PITCH)
    rect("TopMetal1", sign * 168 - 2, PITCH + MIM - 1.0, sign * 168 + 2, 128.0)
    via(sign * 168, 127.0, "Metal4", "TopMetal1")
    rect("Metal5", sign * 155 - 1, PITCH + MIM, sign * 155 + 1, 127.0)
    via(sign * 155, 127.0, "Metal4", "Metal5")

router.y = 130.0
channel("cap", ["millerp", "inp", "fbn", "ib_ota", "fbp", "inn", "millern"])

# resistor row
# Rf units interdigitated A B B A; the nulling resistors mirrored beside their capacitors
row_y = router.y + 0.73
rppd(2.0, 3.0, 1, -173.0, row_y, "millerp", "stage1n", "cap", "c0")
rppd(2.0, 3.0, 1, 171.0, row_y, "millern", "stage1p", "cap", "c0")
rppd(0.5, 23.0, 1, -20.0, row_y, "ib_ota", "biasgate", "cap", "c0")
for k, (bottom, top_net) in enumerate([("inp", "rfp"), ("inn", "rfn"), ("fbp", "rfn"), ("fbn", "rfp")]):
    rppd(2.0, 19.95, 1, -7.5 + 4.0 * k, row_y, bottom, top_net, "cap", "c0")

# trim branches and switches
# Each side's ten 124 kOhm units lie in the resistor row beside Rf, bit 4 innermost, mirrored
# about the centre line, and its switches stand outside them in a PMOS row whose well is the
# virtual ground. The trim lines cross the whole row on Metal3 over the units' lower ends and
# end at the core's left edge.
TRIM = ["trim4", "trim3", "trim2", "trim1", "trim0"]
LEG, BENDS = 19.6, 11
UNIT = (BENDS + 1) * 0.5 + BENDS * 0.18 + 1.0
router.y = row_y + 1.5
channel("trim", TRIM)
branch_y = router.y
for side in ("p", "n"):
    router.y = branch_y
    channel(f"branch{side}", [f"t{side}{bit}" for bit in (4, 3, 2, 1, 0)])

# bit, units, and whether the branch hangs on Rf's midpoint
CHAINS = [(4, 1, False), (3, 2, False), (2, 1, True), (1, 2, True), (0, 4, True)]
SIDES = {"p": ("fbn", "rfp", -1), "n": ("fbp", "rfn", 1)}
for side, (output, tap, sign) in SIDES.items():
    offset = 0
    for bit, units, tapped in CHAINS:
        x = -30.0 - (offset + units - 1) * UNIT if sign < 0 else 30.0 - UNIT + 1.0 + offset * UNIT
        start, start_channel = (tap, "c0") if tapped else (output, "cap")
        router.bent_resistor(0.5, LEG, BENDS, units, x, row_y, start, f"t{side}{bit}", start_channel, f"branch{side}")
        offset += units

# bit and fingers of 6 um
SWITCHES = [(4, 4), (3, 2), (2, 4), (1, 2), (0, 1)]
switch_y = row_y + 20.57
for side, (output, tap, sign) in SIDES.items():
    width = sum(slot_width(pmos(6, 0.13, fingers)) for bit, fingers in SWITCHES)
    x1 = -146.0 if sign < 0 else 146.0 - width
    x = x1
    for bit, fingers in SWITCHES:
        x, points = device(drawing, "pmos", 6, 0.13, fingers, x, switch_y, True, strap=True)
        router.terminal(f"trim{bit}", "trim", *points["gate"])
        router.terminal(f"t{side}{bit}", f"branch{side}", *points["drain"], "Metal2")
    x2 = x
    rail = switch_y + 0.97
    drawing.tap("ntap1", x1, x2, rail)
    rect("Metal1", x1, rail + 0.03, x2, rail + 0.97)
    rect("NWell", x1 - 1.0, switch_y - 6 - 1.0, x2 + 1.0, rail + 1.5)
    # well and sources to the virtual ground's Metal4 link beside the row
    inner = x2 - 0.4 if sign < 0 else x1 + 0.4
    via(inner, rail + 0.5, "Metal1", "Metal3")
    wire("Metal3", inner, rail + 0.5, sign * 129.4, rail + 0.5)
    via(sign * 129.4, rail + 0.5, "Metal3", "Metal4")
for net in TRIM:
    router.spans.setdefault(("trim", net), []).append(-200.85)
router.y = row_y + 23.0 + 0.73
channel("c0", ["rfp", "rfn", "stage1n", "stage1p", "biasgate", "tailmid", "ibmid", "loadbiasmid"])

# NMOS bias row: every device on biasgate, stacked mirrors at L 1u over 2u
router.y += 2.3
bias_row = {"y": router.y, "flip": False, "gate": "c1", "source": "c0", "rail": "vss"}
n2 = sequence([
    nmos(6, 2, 18, "biasgate", "outp"),
    nmos(6, 2, 10, "biasgate", "startp"),
    nmos(6, 1, 36, "biasgate", "tail", "tailmid"),
    nmos(6, 1, 4, "biasgate", "biasgate", "ibmid"),
    nmos(6, 2, 1, "biasgate", "ibmid", drain_side="source"),
    nmos(6, 2, 18, "biasgate", "tailmid", drain_side="source"),
    nmos(6, 2, 4, "biasgate", "loadbiasmid", drain_side="source"),
    nmos(6, 1, 16, "biasgate", "loadbias", "loadbiasmid"),
    nmos(6, 1, 36, "biasgate", "tail", "tailmid"),
    nmos(6, 2, 10, "biasgate", "startn"),
    nmos(6, 2, 18, "biasgate", "outn"),
], bias_row)
router.y += 6 + 0.9
channel("c1", ["biasgate", "loadbias", "outp", "outn", "startp", "startn", "tail"])

# input pair row
# xm1p (A) and xm1n (B) in two-finger units, A B B A five times, with a dummy at each end
router.y += 2.3
pair_row = {"y": router.y, "flip": False, "gate": "c2", "source": "c1", "rail": "vss"}
pair = [nmos(12, 3, 2, "inp", "stage1n", "tail") if k % 4 in (0, 3) else nmos(12, 3, 2, "inn", "stage1p", "tail")
        for k in range(20)]
dummy = nmos(12, 3, 2, dummy=True)
n1 = sequence([
    nmos(1, 0.13, 1, "enb", "outp", drain_side="source", slot=1.6),
    nmos(2, 0.13, 1, "startup", "stage1n", "startp", slot=1.6),
    nmos(0.3, 0.13, 1, "en", "enb", slot=1.6),
    dummy, *pair, dummy,
    nmos(1, 0.13, 1, "enb", "biasgate", drain_side="source", slot=1.6),
    nmos(2, 0.13, 1, "startup", "stage1p", "startn", slot=1.6),
    nmos(1, 0.13, 1, "enb", "outn", drain_side="source", slot=1.6),
], pair_row)
router.y += 12 + 0.9
channel("c2", ["inp", "inn", "startup", "enb", "en", "stage1n", "stage1p", "outp", "outn", "loadbias", "loadgate"])

# PMOS row
# First-stage loads in one line of single fingers, the centroid of each of the five groups on the centre line.
# The five-finger groups need a free middle place, which a dummy fills.
router.y += 10 + 0.6 + 0.3
load_row = {"y": router.y, "flip": True, "gate": "c2", "source": "rail", "rail": "vdd"}
LOADS = {-11: "lfp", -2: "lfp", 2: "lfp", 5: "lfp", 6: "lfp", -9: "lfn", -6: "lfn", -5: "lfn", 9: "lfn", 11: "lfn",
         -10: "lcp", -3: "lcp", 3: "lcp", 10: "lcp", -8: "lcn", -4: "lcn", 4: "lcn", 8: "lcn",
         -7: "bp", -1: "bp", 1: "bp", 7: "bp", 0: "dummy"}
LOAD_NETS = {"lfp": ("loadbias", "stage1p"), "lfn": ("loadbias", "stage1n"), "lcp": ("loadgate", "stage1p"),
             "lcn": ("loadgate", "stage1n"), "bp": ("loadbias", "loadbias")}
pdummy = pmos(10, 4, 1, dummy=True)
loads = [pdummy if LOADS[k] == "dummy" else pmos(10, 4, 1, *LOAD_NETS[LOADS[k]]) for k in range(-11, 12)]
p1 = sequence([
    pmos(0.5, 0.13, 1, "en", "enb", slot=1.6),
    pmos(1, 0.13, 1, "en", "stage1n", slot=1.6),
    pmos(8, 0.5, 16, "stage1n", "outp"),
    pdummy, *loads, pdummy,
    pmos(8, 0.5, 16, "stage1p", "outn"),
    pmos(1, 0.13, 1, "en", "stage1p", slot=1.6),
    pmos(1, 0.13, 1, "en", "loadbias", slot=1.6),
], load_row)
router.y += 1.97 + 0.5

# CMFB
# Its PMOS row hangs from a second vdd rail, its NMOS row stands on a vss rail, and its resistors close the stack.
channel("c3", ["en", "enbc", "loadgate", "errorp", "errorn", "startup", "fold"])
router.y += 10 + 0.6 + 0.3
cmfb_prow = {"y": router.y, "flip": True, "gate": "c3", "source": "c4", "rail": "vdd"}
# stacked PMOS mirror, xmf1 (A) and xmf2 (B) A B B A in each half
mirror_upper = [pmos(6, 1, 2, "errorp", "errorp", "errormid") if k in (0, 3) else pmos(6, 1, 2, "errorp", "fold", "foldmid")
                for k in range(4)]
mirror_lower = [pmos(6, 1, 2, "errorp", "errormid", drain_side="source") if k in (0, 3)
                else pmos(6, 1, 2, "errorp", "foldmid", drain_side="source") for k in range(4)]
p2 = sequence([
    pmos(0.5, 0.13, 1, "en", "enbc", slot=1.6),
    pmos(1, 0.13, 1, "en", "loadgate", slot=1.6),
    pmos(1, 0.13, 1, "en", "errorp", slot=1.6),
    pmos(1.2, 1, 1, "errorn", "startup", slot=1.6),
    pmos(10, 4, 2, "loadgate", "loadgate"),
    pmos(6, 1, 2, dummy=True), *mirror_upper, *mirror_lower, pmos(6, 1, 2, dummy=True),
    pmos(6, 1, 4, "errorn", "errorn"),
    pmos(1, 0.13, 1, "en", "errorn", slot=1.6),
], cmfb_prow)
router.y += 1.97 + 0.5
channel("c4", ["errormid", "foldmid", "tail1", "tail2", "tail1mid", "tail2mid", "ibmidc", "foldlow", "loadgatemid"])

router.y += 2.3
cmfb_nrow = {"y": router.y, "flip": False, "gate": "c5", "source": "c4", "rail": "vss"}
# split tails, error pair and fold mirrors, each pair interleaved A B B A with the first device as A
ABBA = (0, 3, 4, 7)
tails_upper = [nmos(6, 1, 4, "biasgatec", "tail1", "tail1mid", drain_side="source") if k in ABBA
               else nmos(6, 1, 4, "biasgatec", "tail2", "tail2mid", drain_side="source") for k in range(8)]
tails_lower = [nmos(6, 4, 3, "biasgatec", "tail1mid", drain_side="source") if k in ABBA
               else nmos(6, 4, 3, "biasgatec", "tail2mid", drain_side="source") for k in range(4)]
error_pair = [nmos(10, 1, 2, "outcm", "errorp", "tail1") if k in ABBA else nmos(10, 1, 2, "ref", "errorn", "tail2")
              for k in range(8)]
fold_upper = [nmos(6, 1, 2, "fold", "fold", "foldlow") if k in ABBA else nmos(6, 1, 2, "fold", "loadgate", "loadgatemid")
              for k in range(8)]
fold_lower = [nmos(6, 8, 1, "fold", "foldlow", drain_side="source") if k in ABBA
              else nmos(6, 8, 1, "fold", "loadgatemid", drain_side="source") for k in range(4)]
n3 = sequence([
    nmos(0.3, 0.13, 1, "en", "enbc", slot=1.6),
    nmos(4, 0.13, 1, "en", "refbottom", slot=1.6),
    nmos(1, 0.5, 1, "outcm", "startup", slot=1.6),
    nmos(1, 0.13, 1, "enbc", "biasgatec", slot=1.6),
    nmos(1, 0.13, 1, "enbc", "fold", slot=1.6),
    nmos(1, 0.13, 1, "enbc", "startup", slot=1.6),
    nmos(6, 1, 8, "biasgatec", "biasgatec", "ibmidc"),
    nmos(6, 4, 3, "biasgatec", "ibmidc", drain_side="source"),
    *tails_upper, *tails_lower,
    nmos(10, 1, 2, dummy=True), *error_pair, nmos(10, 1, 2, dummy=True),
    *fold_upper, *fold_lower,
], cmfb_nrow)
router.y += 10 + 0.9
channel("c5", ["en", "enbc", "startup", "fold", "loadgate", "errorp", "errorn", "refbottom", "outcm", "biasgatec",
               "ref", "fbp", "fbn", "vdd", "ib_cmfb", "tail1", "tail2"])

# CMFB resistors, even unit counts so both ends face the channel below
row_y = router.y + 0.73
x = -80.0
for units, l, bottom, top_net in [(2, 47.5, "fbp", "outcm"), (2, 47.5, "fbn", "outcm"), (2, 14.5, "ib_cmfb", "biasgatec"),
                                  (2, 24.0, "tail1", "tail2"), (12, 47.5, "vdd", "ref"), (12, 47.5, "ref", "refbottom")]:
    x = rppd(0.5, l, units, x, row_y, bottom, top_net, "c5", None) + 1.0

# lead capacitor across the CMFB tails, plates tapped below and to the right
LEAD = 44.0
lead_x, lead_y = x + 4.0, row_y + 2.0
place("cmim", {"w": f"{LEAD}u", "l": f"{LEAD}u"}, lead_x, lead_y)
rect("TopMetal1", lead_x + LEAD - 1.0, lead_y + 2.0, lead_x + LEAD + 4.0, lead_y + 5.0)
via(lead_x + LEAD + 2.5, lead_y + 3.5, "Metal4", "TopMetal1")
via(lead_x + 2.0, lead_y - 0.3, "Metal4", "Metal5")
router.y = row_y + 47.5 + 0.73

# rails and well
SPINE = {"vss": -200.0, "vdd": 200.0}
rows = router.rows
router.rails(SPINE)
for row, (x1, x2) in rows:
    if row["rail"] == "vdd":
        rect("NWell", x1 - 1.0, row["y"] - 10 - 1.0, x2 + 1.0, row["y"] + 0.97 + 1.5)
for net, edge in SPINE.items():
    ends = [row["y"] + (-1.47 if not row["flip"] else 1.47) for row, _ in rows if row["rail"] == net]
    ends += [tracks["c5"]["vdd"]] if net == "vdd" else []
    wire("Metal2", edge, min(ends), edge, max(ends), 2.0)

# links between channels, and from the capacitor plates
LINKS = [
    ("inp", -129.4, 127.0, ["cap", "c2"]),
    ("inn", 129.4, 127.0, ["cap", "c2"]),
    ("fbn", -1.5, 126.0, ["cap"]),
    ("fbp", 1.5, 126.0, ["cap"]),
    ("millerp", -168.0, 127.0, ["cap"]),
    ("millern", 168.0, 127.0, ["cap"]),
    ("outp", -155.0, 127.0, ["c1", "c2"]),
    ("outn", 155.0, 127.0, ["c1", "c2"]),
    ("stage1n", -165.0, None, ["c0", "c2"]),
    ("stage1p", 165.0, None, ["c0", "c2"]),
    ("biasgate", -18.0, None, ["c0", "c1"]),
    ("loadbias", 40.0, None, ["c1", "c2"]),
    ("en", -100.0, None, ["c2", "c3", "c5"]),
    ("loadgate", -95.0, None, ["c2", "c3", "c5"]),
    ("startup", -90.0, None, ["c2", "c3", "c5"]),
    ("enbc", -105.0, None, ["c3", "c5"]),
    ("errorp", 90.0, None, ["c3", "c5"]),
    ("errorn", 95.0, None, ["c3", "c5"]),
    ("fold", 100.0, None, ["c3", "c5"]),
    ("fbn", -1.5, None, ["cap", "c5"]),
    ("fbp", 1.5, None, ["cap", "c5"]),
    ("tail1", 60.0, None, ["c4", "c5"]),
    ("tail2", 62.0, None, ["c4", "c5"]),
    ("tail1", lead_x + LEAD + 2.5, lead_y + 3.5, ["c5"]),
    ("tail2", lead_x + 2.0, lead_y - 0.3, ["c5"]),
]


# routing
router.drop()
for net, x, y_from, channels in LINKS:
    router.link(net, x, channels, y_from)
router.tap("vdd", "c5", SPINE["vdd"])
router.draw_tracks()

# antenna diode on en
# Judged alone, the core's en gates exceed the kit's Ant.b ratio, so en gets a dpantenna under
# the end of its c2 track, left of its link, where the cell is free below Metal3. Its NWell
# reaches up into the load row's, whose tie lies within 20 um (LU.a).
diode_x, diode_y = -101.0, router.tracks["c2"]["en"]
place("dpantenna", {"w": "0.78u", "l": "0.78u"}, diode_x - 0.39, diode_y - 0.39)
rect("Metal1", diode_x - 0.3, diode_y - 0.3, diode_x + 0.3, diode_y + 0.3)
via(diode_x, diode_y, "Metal1", "Metal3")
rect("Metal3", diode_x - 0.2, diode_y - 0.15, -100.0, diode_y + 0.15)
rect("NWell", diode_x - 0.7, diode_y - 0.7, -90.0, load_row["y"] - 1.0)

# port labels
PORTS = {"inp": "c2", "inn": "c2", "outp": "c1", "outn": "c1", "fbp": "cap", "fbn": "cap", "ib_ota": "cap", "en": "c2", "ib_cmfb": "c5",
         **{net: "trim" for net in TRIM}}
router.pins(PORTS, SPINE)

drawing.save(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds", sys.argv[2] if len(sys.argv) > 2 else None)
