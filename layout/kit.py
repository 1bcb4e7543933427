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
