# Drawing primitives on IHP SG13G2, shared by the block scripts
import os
import sys

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [pdk, pdk + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}

# cut, size, space, lower enclosure, upper enclosure, lower pad, upper pad
CUTS = {("GatPoly", "Metal1"): ("Cont", 0.16, 0.18, 0.07, 0.05, 0.30, 0.26),
        ("Metal1", "Metal2"): ("Via1", 0.19, 0.22, 0.05, 0.05, 0.29, 0.40),
        ("Metal2", "Metal3"): ("Via2", 0.19, 0.22, 0.05, 0.05, 0.40, 0.40),
        ("Metal3", "Metal4"): ("Via3", 0.19, 0.22, 0.05, 0.05, 0.40, 0.40),
        ("Metal4", "Metal5"): ("Via4", 0.19, 0.22, 0.05, 0.05, 0.40, 0.40),
        ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.10, 0.42, 0.70, 1.70),
        ("TopMetal1", "TopMetal2"): ("TopVia2", 0.90, 1.06, 0.50, 0.50, 1.90, 2.10)}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Drawing:
    """One top cell in a fresh layout, drawn in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, name, x1, y1, x2, y2, cell=None):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        (cell or self.top).shapes(self.layer[name]).insert(box)

    def place(self, name, params, x, y, mirror=False):
        """A kit PCell of SG13_dev at x, y; parameters are strings with units, ng an integer."""
        sub = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(sub.cell_index(), trans))
        return sub

    def via(self, x, y, low, high, n=1):
        """Stack of n x n cut arrays from layer low up to layer high, centred on x, y."""
        lower = STACK[STACK.index(low):STACK.index(high)]
        upper = STACK[STACK.index(low) + 1:STACK.index(high) + 1]
        for a, b in zip(lower, upper):
            cut, size, space, enc_low, enc_high, pad_low, pad_high = CUTS[(a, b)]
            span = n * size + (n - 1) * space
            for i in range(n):
                for j in range(n):
                    cx = x - span / 2 + i * (size + space)
                    cy = y - span / 2 + j * (size + space)
                    self.rect(cut, cx, cy, cx + size, cy + size)
            for metal, enc, pad in ((a, enc_low, pad_low), (b, enc_high, pad_high)):
                half = max(span / 2 + enc, pad / 2)
                self.rect(metal, x - half, y - half, x + half, y + half)

    def wire(self, name, x1, y1, x2, y2, width=0.3):
        """A straight horizontal or vertical wire between two centre points."""
        h = width / 2
        if y1 == y2:
            self.rect(name, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
        else:
            self.rect(name, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)

    def tap(self, kind, x1, x2, y, t=1.0):
        self.place(kind, {"w": f"{x2 - x1:.3f}u", "l": f"{t:.3f}u"}, x1, y)

    def pin(self, net, metal, x, y, half=0.1):
        """A port: a pin box (datatype 2) and its name (datatype 25) on metal, in the top cell."""
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(pya.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(net, x, y))

    def pin_box(self, net, metal, x1, y1, x2, y2):
        """A port over a whole rectangle of metal, named at its centre."""
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))

    def clear(self, metal, x1, y1, x2, y2, space):
        """True when no shape on metal, in this cell or below it, comes within space of the box."""
        box = pya.DBox(x1 - space, y1 - space, x2 + space, y2 + space).to_itype(self.layout.dbu)
        shapes = pya.Region(self.top.begin_shapes_rec_touching(self.layer[metal], box))
        return (shapes & pya.Region(box)).is_empty()

    def move_to_origin(self):
        """Translate the whole cell so that its lower-left corner lies at (0, 0)."""
        box = self.top.dbbox()
        self.top.transform(pya.DTrans(-box.left, -box.bottom))

    def save(self, gds, png=None):
        """Write the GDS, and a picture of it with the kit's layer colours where png is given."""
        self.layout.write(gds)
        if png:
            view = pya.LayoutView()
            view.load_layout(gds)
            view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
            view.max_hier()
            view.zoom_fit()
            view.save_image(png, 1200, 900)


def footprint(wf, l, ng):
    """Width of a device's diffusion; devices under 0.3 um wide have 0.3 um contact pads at both ends."""
    return ng * (l + 0.38) + 0.3 if wf >= 0.3 else l + 0.74


def slot_width(device):
    return max(device.get("slot", 0), footprint(device["wf"], device["l"], device["ng"]) + 1.0)


def nmos(wf, l, ng, g="", d="", s="vss", **extra):
    return dict(kind="nmos", wf=wf, l=l, ng=ng, gate=g, drain=d, source=s, **extra)


def pmos(wf, l, ng, g="", d="", s="vdd", **extra):
    return dict(kind="pmos", wf=wf, l=l, ng=ng, gate=g, drain=d, source=s, **extra)


def strips(drawing, cell, name):
    """Left and right edges of a PCell's shapes on one layer, in x order."""
    return sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.shapes(drawing.layer[name]).each()})


def device(drawing, kind, wf, l, ng, x, y0, flip, slot=None, dummy=False, tied=False, strap=False):
    """One multi-finger MOS in a slot starting at x, with gate, source and drain bars across the slot.

    The gate bar lies on the far side from the rail (above an unflipped row), the source bar on
    the rail's side and the drain bar, on Metal2, across the middle of the fingers. dummy and
    tied join the drains to the source bar (tied leaves the gate free, for a MOS capacitor);
    dummy also ties the gate at the slot's left edge, and strap puts the source bar on the
    rail. Returns the slot's right edge and the gate, drain and source access points.
    """
    width = footprint(wf, l, ng)
    slot = max(slot or 0, width + 1.0)
    s = -1 if flip else 1
    x0 = round(x + (slot - width) / 2, 3)
    cell = drawing.place(kind, {"w": f"{wf * ng:.3f}u", "l": f"{l:.3f}u", "ng": ng}, x0, y0, flip)
    gates = [(x0 + a, x0 + b) for a, b in strips(drawing, cell, "GatPoly")]
    contacts_m1 = [(x0 + a, x0 + b) for a, b in strips(drawing, cell, "Metal1")]
    bar_left, bar_right = x + 0.15, x + slot - 0.15
    rect = drawing.rect

    # The narrowest devices have 0.3 um contact pads, so their bars are placed as for 0.3 um,
    # and their contact strips begin 0.02 um above the pad edge, so straps start 0.1 um inside.
    height = max(wf, 0.3)
    inset = 0.1 if wf < 0.3 else 0.0

    # gate bar
    for left, right in gates:
        rect("GatPoly", left, y0 + s * wf, right, y0 + s * (height + 0.6))
    poly_left = min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.25)
    poly_right = max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.25)
    rect("GatPoly", poly_left, y0 + s * (height + 0.3), poly_right, y0 + s * (height + 0.6))
    contacts = int((poly_right - poly_left - 0.14 - 0.16) // 0.34) + 1
    # first contact on the 5 nm grid
    start = round(((poly_left + poly_right) / 2 - ((contacts - 1) * 0.34 + 0.16) / 2) / 0.005) * 0.005
    for k in range(contacts):
        rect("Cont", start + k * 0.34, y0 + s * (height + 0.37), start + k * 0.34 + 0.16, y0 + s * (height + 0.53))
    rect("Metal1", bar_left, y0 + s * (height + 0.32), bar_right, y0 + s * (height + 0.58))

    # source bar
    for left, right in contacts_m1[0::2]:
        rect("Metal1", left, y0 + s * inset, right, y0 - s * 0.6)
    rect("Metal1", bar_left, y0 - s * 0.34, bar_right, y0 - s * 0.6)

    # drain bar
    if dummy or tied:
        for left, right in contacts_m1[1::2]:
            rect("Metal1", left, y0 + s * inset, right, y0 - s * 0.6)
    else:
        for left, right in contacts_m1[1::2]:
            xc = (left + right) / 2
            rect("Metal1", xc - 0.105, y0 + s * (height / 2 - 0.225), xc + 0.105, y0 + s * (height / 2 + 0.225))
            rect("Via1", xc - 0.095, y0 + s * (height / 2 - 0.095), xc + 0.095, y0 + s * (height / 2 + 0.095))
        rect("Metal2", bar_left, y0 + s * (height / 2 - 0.15), bar_right, y0 + s * (height / 2 + 0.15))
    if dummy:
        rect("Metal1", x + 0.1, y0 - s * 0.6, x + 0.3, y0 + s * (height + 0.58))
    if dummy or tied or strap:
        rect("Metal1", bar_left, y0 - s * 0.34, bar_right, y0 - s * 1.0)
    points = {"gate": (x + 0.45, y0 + s * (height + 0.45)), "drain": (x + slot - 0.45, y0 + s * height / 2),
              "source": (x + 0.45, y0 - s * 0.47)}
    return x + slot, points


class Router:
    """Rows of devices facing channels of Metal3 tracks, one track a net in each channel.

    Every device terminal ends in an access point that drops on Metal2 to its net's track in the
    channel beside its row, and Metal4 verticals join the tracks of one net in different
    channels. Channels are stacked upwards from y.
    """

    def __init__(self, drawing, y=0.0):
        self.drawing = drawing
        self.y = y
        self.access = {}
        self.tracks = {}
        self.spans = {}
        self.drops = []
        self.rows = []

    def terminal(self, net, channel, x, y, metal="Metal1"):
        self.access.setdefault(net, []).append((channel, x, y, metal))

    def channel(self, name, nets):
        self.tracks[name] = {net: self.y + 0.5 + i * 0.8 for i, net in enumerate(nets)}
        self.y += len(nets) * 0.8 + 0.6

    def mos(self, kind, wf, l, ng, x, row, gate="", drain="", source="", drain_side="gate", slot=None,
            dummy=False, tied=False):
        """One device of a row; its drain drops to the gate channel unless drain_side is "source"."""
        strap = source == row["rail"]
        end, points = device(self.drawing, kind, wf, l, ng, x, row["y"], row["flip"], slot, dummy, tied, strap)
        if not dummy:
            self.terminal(gate, row["gate"], *points["gate"])
        if not (dummy or tied):
            self.terminal(drain, row["gate"] if drain_side == "gate" else row["source"], *points["drain"], "Metal2")
        if not (dummy or tied or strap):
            self.terminal(source, row["source"], *points["source"])
        return end

    def resistor(self, w, l, units, x, y, bottom, top_net, below, above, gap=1.0):
        """A resistor of straight rppd units in series, joined head to head; returns its right edge."""
        for k in range(units):
            self.drawing.place("rppd", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": 0}, x + k * (w + gap), y)
            if k:
                head = l + 0.13 if k % 2 else -0.43
                self.drawing.rect("Metal1", x + (k - 1) * (w + gap) + 0.02, y + head, x + k * (w + gap) + w - 0.02, y + head + 0.3)
        self.terminal(bottom, below, x + w / 2, y - 0.28)
        last = x + (units - 1) * (w + gap) + w / 2
        if units % 2:
            self.terminal(top_net, above, last, y + l + 0.28)
        else:
            self.terminal(top_net, below, last, y - 0.28)
        return x + units * (w + gap)

    def bent_resistor(self, w, l, bends, units, x, y, start, end, start_channel, end_channel, gap=1.0):
        """A resistor of bent rppd units in series, each with an odd number of bends so that
        both its contacts lie at the bottom, joined contact to contact in Metal1; returns its
        right edge. The first unit's left contact is start, the last unit's right contact end.
        """
        # legs side by side at the PCell's default bend spacing, 0.18 um
        pitch = (bends + 1) * w + bends * 0.18 + gap
        contacts = []
        for k in range(units):
            cell = self.drawing.place("rppd", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": bends}, x, y)
            pads = sorted((box.left, box.bottom, box.right, box.top)
                          for box in (shape.dbbox() for shape in cell.shapes(self.drawing.layer["Metal1"]).each()))
            if len(pads) != 2 or pads[0][3] > 0 or pads[1][3] > 0:
                raise ValueError("a bent rppd unit needs both contacts at its bottom: give it an odd number of bends")
            contacts.append([(x + left, y + bottom, x + right, y + top) for left, bottom, right, top in pads])
            x += pitch
        for (_, right_pad), (left_pad, _) in zip(contacts, contacts[1:]):
            self.drawing.rect("Metal1", right_pad[0], max(right_pad[1], left_pad[1]),
                              left_pad[2], min(right_pad[3], left_pad[3]))
        first, last = contacts[0][0], contacts[-1][1]
        self.terminal(start, start_channel, (first[0] + first[2]) / 2, (first[1] + first[3]) / 2)
        self.terminal(end, end_channel, (last[0] + last[2]) / 2, (last[1] + last[3]) / 2)
        return x

    def sequence(self, devices, row, x=None, shift=0.0):
        """Devices side by side from x, or centred on shift; the row is kept, and its extent returned."""
        x = shift - sum(slot_width(d) for d in devices) / 2 if x is None else x
        start = x
        for item in devices:
            item = dict(item)
            kind, wf, l, ng = item.pop("kind"), item.pop("wf"), item.pop("l"), item.pop("ng")
            x = self.mos(kind, wf, l, ng, x, row, **item)
        self.rows.append((row, (start, x)))
        return start, x

    def rails(self, spine):
        """Each row's tap strip on its rail, strapped in Metal1 out to its supply's spine."""
        for row, (x1, x2) in self.rows:
            rail = row["y"] - 1.97 if not row["flip"] else row["y"] + 0.97
            self.drawing.tap("ptap1" if row["rail"] == "vss" else "ntap1", x1, x2, rail)
            edge = spine[row["rail"]]
            self.drawing.rect("Metal1", min(edge, x1), rail + 0.03, max(edge, x2), rail + 0.97)
            self.drawing.via(edge, rail + 0.5, "Metal1", "Metal2", 2)

    def drop(self):
        """Metal2 drops from every access point to its track, with one Via2 where drops crowd."""
        for net, points in self.access.items():
            for channel, x, y_point, metal in points:
                y_track = self.tracks[channel][net]
                if metal == "Metal1":
                    self.drawing.via(x, y_point, "Metal1", "Metal2")
                self.drawing.wire("Metal2", x, y_point, x, y_track)
                self.drops.append((net, x, min(y_point, y_track), max(y_point, y_track)))
                if all(abs(x - other) > 0.45 for other in self.spans.get((channel, net), [])):
                    self.drawing.via(x, y_track, "Metal2", "Metal3")
                self.spans.setdefault((channel, net), []).append(x)

    def link(self, net, x, channels, y_from=None):
        """A Metal4 vertical at x through the net's tracks in channels, down or up to y_from."""
        ys = [self.tracks[c][net] for c in channels] + ([y_from] if y_from is not None else [])
        self.drawing.wire("Metal4", x, min(ys), x, max(ys))
        for c in channels:
            self.drawing.via(x, self.tracks[c][net], "Metal3", "Metal4")
            self.spans.setdefault((c, net), []).append(x)
        return min(ys), max(ys)

    def tap(self, net, channel, x):
        """A Via2 from a Metal2 spine at x up to the net's track."""
        self.drawing.via(x, self.tracks[channel][net], "Metal2", "Metal3")
        self.spans.setdefault((channel, net), []).append(x)

    def draw_tracks(self):
        """Each track over the span of its drops and links; drops closer than 0.7 um are joined."""
        for (channel, net), xs in self.spans.items():
            y_track = self.tracks[channel][net]
            self.drawing.wire("Metal3", min(xs), y_track, max(xs), y_track)
            xs = sorted(xs)
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.7:
                    self.drawing.rect("Metal2", a - 0.2, y_track - 0.2, b + 0.2, y_track + 0.2)
                    self.drawing.rect("Metal3", a - 0.2, y_track - 0.2, b + 0.2, y_track + 0.2)

    def pins(self, ports, spine):
        """Each port on Metal3 at the left end of its track, and each supply on its spine at its first row."""
        for net, channel in ports.items():
            self.drawing.pin(net, "Metal3", min(self.spans[(channel, net)]), self.tracks[channel][net])
        for net, edge in spine.items():
            ends = [row["y"] for row, _ in self.rows if row["rail"] == net]
            self.drawing.pin(net, "Metal2", edge, min(ends) + (-1.47 if net == "vss" else 1.47), 0.5)

    def crossing_drops(self):
        """Pairs of drops of two nets at nearly the same x whose spans meet, which would short."""
        found = []
        for i, (net, x, low, high) in enumerate(self.drops):
            for other, x2, low2, high2 in self.drops[i + 1:]:
                if net != other and abs(x - x2) < 0.75 and low < high2 + 0.5 and low2 < high + 0.5:
                    found.append((net, other, x))
        return found
