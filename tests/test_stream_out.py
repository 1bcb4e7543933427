"""The channel placed off the origin through the stock flow's stream-out: its GDS pins under its LEF pins."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/channel.gds"
LEF = ROOT / "lef/channel.lef"
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW / "platforms/ihp-sg13g2"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")
DBU = 1000

# a point off the origin and off any grid the cell's size would hide
PLACE = (137.2, 251.6)

DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS {dbu} ;
DIEAREA ( 0 0 ) ( {die_x} {die_y} ) ;
COMPONENTS 1 ;
    - channel_i channel + FIXED ( {x} {y} ) {orient} ;
END COMPONENTS
END DESIGN
"""

# the channel's own labels in the merged GDS, moved by its instance
LABELS = """
import json, sys
import pya
layout = pya.Layout()
layout.read(sys.argv[1])
top = layout.cell("top")
found = []
for instance in top.each_inst():
    cell = instance.cell
    if cell.name != "channel":
        continue
    trans = instance.dcplx_trans
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = trans * pya.DPoint(shape.text_dpos.x, shape.text_dpos.y)
                found.append([shape.text_string, info.layer, point.x, point.y])
json.dump(found, open(sys.argv[2], "w"))
"""

# the LEF pin shapes of the placed instance, as OpenROAD places them
PINS = """
import json, sys
from openroad import Design, Tech
tech = Tech()
for lef in sys.argv[1:3]:
    tech.readLef(lef)
design = Design(tech)
design.readDef(sys.argv[3])
block = design.getBlock()
instance = block.findInst("channel_i")
found = []
for iterm in instance.getITerms():
    for layer, rect in iterm.getGeometries():
        found.append([iterm.getMTerm().getName(), layer.getName(), rect.xMin() / 1000, rect.yMin() / 1000,
                      rect.xMax() / 1000, rect.yMax() / 1000])
json.dump(found, open(sys.argv[4], "w"))
"""

# GDS layer numbers of the metals, as layout/kit.py draws them
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}


def run(command, folder, name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"{name} failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"


def lef_size():
    for line in LEF.read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            return float(words[1]), float(words[3])
    raise AssertionError(f"{LEF} has no SIZE")


@pytest.mark.parametrize("orient", ["N", "FN"])
def test_gds_pins_land_in_their_lef_pins(tmp_path, orient):
    assert GDS.is_file(), f"{GDS} is missing: make layout"
    width, height = lef_size()

    # the flow's KLayout technology, with its layer map and the channel's LEF
    tech_lef = PLATFORM / "lef/sg13g2_tech.lef"
    run([sys.executable, str(FLOW / "util/generate_klayout_tech.py"), "--template", str(PLATFORM / "sg13g2.lyt"),
         "--output", str(tmp_path / "klayout.lyt"), "--lef-files", str(tech_lef), str(PLATFORM / "lef/sg13g2_stdcell.lef"),
         str(LEF), "--reference-dir", str(tmp_path), "--map-files", str(PLATFORM / "sg13g2.map")], tmp_path, "tech")

    # one placed channel
    x, y = (round(v * DBU) for v in PLACE)
    die_x, die_y = x + round((width + 200) * DBU), y + round((height + 200) * DBU)
    (tmp_path / "top.def").write_text(DEF.format(dbu=DBU, die_x=die_x, die_y=die_y, x=x, y=y, orient=orient))

    # stream-out as the flow runs it
    run(["klayout", "-zz", "-rd", "design_name=top", "-rd", "in_def=top.def", "-rd", f"in_files={GDS}",
         "-rd", "seal_file=", "-rd", "out_file=top.gds", "-rd", "tech_file=klayout.lyt", "-rd", "layer_map=",
         "-r", str(FLOW / "util/def2stream.py")], tmp_path, "stream")
    run([PYTHON_EXE, "-c", LABELS, "top.gds", "labels.json"], tmp_path, "labels")
    (tmp_path / "pins.py").write_text(PINS)
    run(["openroad", "-python", "-no_init", "-no_splash", "-exit", "-threads", "1", "pins.py", str(tech_lef), str(LEF),
         "top.def", "pins.json"], tmp_path, "pins")
    labels = json.loads((tmp_path / "labels.json").read_text())
    pins = json.loads((tmp_path / "pins.json").read_text())

    # every LEF pin named by a label, and every label inside a LEF pin shape of its own name and metal
    names = {name for name, *_ in pins}
    assert names == {name for name, *_ in labels}, "the LEF's pins and the GDS's labels differ"
    astray = []
    for name, number, lx, ly in labels:
        metal = METALS.get(number)
        boxes = [box for pin, layer, *box in pins if pin == name and layer == metal]
        if not any(x1 - 1e-6 <= lx <= x2 + 1e-6 and y1 - 1e-6 <= ly <= y2 + 1e-6 for x1, y1, x2, y2 in boxes):
            where = "; ".join(" ".join(f"{v:.3f}" for v in box) for box in boxes) or "none"
            astray.append(f"{name} label on {metal} at {lx:.3f} {ly:.3f}, its LEF pin at {where}")
    assert not astray, f"{len(astray)} of {len(labels)} labels lie outside their LEF pins:\n" + "\n".join(astray)
