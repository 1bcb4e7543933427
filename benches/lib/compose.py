"""Decks for the command benches, put together as signoff puts together a deck bench.

signoff's header (corner libraries, seed, temperature, vdd) comes first, then its netlist of
the listed cells and the kit's standard cells, then the deck with its includes expanded and
its own copies of those cells dropped. The channel is the deck's first instance, so every
device draws the same mismatch as in the deck benches.

Every deck also prints the drawn threshold shift of an early and a late device of the
channel, so a command bench can check that all its decks of a sample drew the same
mismatch. [vth] moves with each device's bias, which differs from bench to bench, so the
probe reads [delvto]. An extraction renames devices, so each is found in the netlist by its
nets: the early one is the bias block's enable inverter NMOS, the late one the comparator's
inp input device.

When the netlist holds the channel as one flat extraction, an inner net of a block is named
as signoff names it, x1/n as x1_n, and the deck's v(xdut.x1.n) are renamed to match.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOGIC = ROOT / "build/rtl/orit_cal.vvp"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# figure: channel instance, cell, model, gate, drain and source in either order; then gate and
# channel nets in the flat channel
SAME_DRAW = {
    "early_dvth_mv": ("xbias", "bias", "sg13_lv_nmos", "en", {"en_b", "vss"}, "en", {"xbias_en_b", "vss"}),
    "late_dvth_mv": ("xcomparator", "comparator", "sg13_lv_nmos", "inp", {"xp", "tail"},
                     "outp", {"xcomparator_xp", "xcomparator_tail"}),
}
INNER_NET = re.compile(r"v\(xdut\.(x\w+)\.(\w+)\)", re.IGNORECASE)


class RunError(Exception):
    pass


def subcircuits(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def find_device(lines, cell, model, gate, channel):
    """The one MOS instance of subcircuit cell with this model, gate net and channel nets."""
    inside, found = False, []
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5] == model:
            drain, node, source = words[1:4]
            if node == gate and {drain, source} == channel:
                found.append(words[0])
    if len(found) != 1:
        raise RunError(f"{len(found)} {model} devices in {cell} with gate {gate} between {' and '.join(sorted(channel))}, not one")
    return found[0]


def flat(netlist):
    """True when the netlist holds the channel as one flat cell, with no block of its own."""
    names = subcircuits(netlist)
    return "channel" in names and not names & {"core", "bias", "dac", "comparator"}


def same_draw_probes(netlist):
    """Control lines that print the threshold shift of the early and late device."""
    lines = Path(netlist).read_text().splitlines()
    one_cell = flat(netlist)
    probes = ["* same-draw check"]
    for figure, (instance, cell, model, gate, channel, flat_gate, flat_channel) in SAME_DRAW.items():
        if one_cell:
            path = "@n.xdut." + find_device(lines, "channel", model, flat_gate, flat_channel)
        else:
            path = f"@n.xdut.{instance}." + find_device(lines, cell, model, gate, channel)
        vector = figure.removesuffix("_mv")
        probes += [f"let {vector} = {path}.n{model}[delvto] * 1e3", f'echo "{figure} = $&{vector}"']
    return probes


def expand(path, skip, seen=None):
    """The deck's lines with .include expanded, less the subcircuits named in skip."""
    seen = set() if seen is None else seen
    path = (ROOT / path).resolve() if not Path(path).is_absolute() else Path(path)
    if path in seen:
        return []
    seen.add(path)
    lines, dropping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            target = words[1].strip("\"'")
            if Path(target).name == STANDARD_CELLS.name:
                continue
            lines += expand(target, skip, seen)
        elif keyword == ".subckt" and words[1].lower() in skip:
            dropping = True
        elif dropping:
            dropping = keyword != ".ends"
        else:
            lines.append(line)
    return lines


def compose(deck, folder):
    """Write deck, ready for ngspice, into folder as run.sp."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    for needed in (header, netlist, STANDARD_CELLS):
        if not Path(needed).is_file():
            raise RunError(f"{needed} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    skip = subcircuits(netlist) | subcircuits(STANDARD_CELLS)
    title, *body = expand(deck, skip)
    ends = [k for k, line in enumerate(body) if line.strip().lower() == ".endc"]
    if not ends:
        raise RunError(f"{deck} has no .endc")
    if flat(netlist):
        body = [INNER_NET.sub(r"v(xdut.\1_\2)", line) for line in body]
    body[ends[-1]:ends[-1]] = same_draw_probes(netlist)
    text = "\n".join([title, f".include {header}", f".include {netlist}", f".include {STANDARD_CELLS}", *body, ""])

    # ngspice lowers the case of sim_args, so the logic is linked in under a plain name
    if "$ROOT/build/rtl/orit_cal.vvp" in text:
        if not LOGIC.is_file():
            raise RunError(f"{LOGIC} is missing: make rtl")
        link = folder / "orit_cal.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(LOGIC)
        text = text.replace("$ROOT/build/rtl/orit_cal.vvp", "./orit_cal.vvp")
    (folder / "run.sp").write_text(text)
    return folder / "run.sp"


def run(deck, folder, timeout):
    """Run deck in folder and return the figures that it echoes as name = number."""
    path = compose(deck, folder)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck} ran past {timeout} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{deck}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    errors = [line for line in result.stdout.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise RunError(f"{deck}: {errors[0].strip()}, see {folder / 'run.log'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{deck}: '{line.strip()}' is not a number") from None
    return figures
