"""Saturation margin of every MOS device of the channel at its calibrated code, one corner and sample.

The devices are read from signoff's netlist of the four blocks, so drawn blocks are listed
under their extracted names with their nets. Each device's margin is |vds| - |vdss| from the
operating point. Devices of L 0.3 um or more that carry 100 nA or more are meant to be
saturated; the shorter ones are switches and logic, and the rest are off or dummies. A
diode-connected device is saturated by its connection, the lower device of a stacked mirror,
whose drain is the source of a device on the same gate, works in triode by design, and so does
the CMFB's start-up detector, which pulls its output to a rail. The full list goes to
headroom.csv in the run folder.
"""

import csv
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import compose  # noqa: E402
from measure import waveform as wf  # noqa: E402

BLOCKS = {"core": "xcore", "dac": "xdac", "bias": "xbias", "comparator": "xcomparator"}
# (block, drain, gate) of devices that work as a switch at the settled operating point
PULLS = {("core", "startup", "xcmfb_outcm"): "start-up detector, on"}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
ANALOG_LENGTH = 0.3e-6
CONDUCTING = 100e-9
TIMEOUT = 600
LINE = re.compile(r"^headroom (\S+) (\S+) (\S+) (\S+) (\S+)$")


def length(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text.lower())
    if not match:
        raise compose.RunError(f"length '{text}' is not a number")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def block_of(nets):
    """The block of a device of the flat channel, from the prefix that its inner nets carry."""
    for net in nets:
        for block, instance in BLOCKS.items():
            if net.startswith(instance + "_"):
                return block
    return None


def devices(netlist):
    """(block, instance, model, drain, gate, source, W, L, m, probe path) of every MOS device of the four blocks.

    In the flat channel the blocks are told apart by their inner nets' prefixes, which are then
    dropped, so the nets read as in each block's own netlist; a device on the channel's own
    nets alone is listed under "channel".
    """
    found, cell = [], None
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1] if len(words) > 1 and (words[1] in BLOCKS or words[1] == "channel") else None
        elif words[0] == ".ends":
            cell = None
        elif cell and words[0].startswith("x") and len(words) > 5 and words[5] in MODELS:
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            nets = words[1:4]
            if cell == "channel":
                # devices on the channel's own nets alone, such as merged dummies, stay "channel"
                block = block_of(nets) or "channel"
                nets = [net.removeprefix(BLOCKS[block] + "_") for net in nets] if block in BLOCKS else nets
                path = f"@n.xdut.{words[0]}.n{words[5]}"
            else:
                block = cell
                path = f"@n.xdut.{BLOCKS[block]}.{words[0]}.n{words[5]}"
            found.append((block, words[0], words[5], *nets, params.get("w", "?"), length(params.get("l", "nan")),
                          params.get("m", "1"), path))
    for block in BLOCKS:
        if not any(device[0] == block for device in found):
            raise compose.RunError(f"no MOS device of {block} in {netlist}")
    return found


RAILS = {"vdd", "vss", "0"}


def lower_in_stack(listed, values):
    """Names of the lower devices of stacks: two devices on one gate joined by a net that is no rail.

    The lower one is nearer its rail, so it sees the larger |vgs|.
    """
    lower = set()
    for a in listed:
        for b in listed:
            if a is b or a[0] != b[0] or a[4] != b[4]:
                continue
            shared = ({a[3], a[5]} & {b[3], b[5]}) - RAILS - {a[4]}
            if shared and abs(values[f"{a[0]}.{a[1]}"][3]) > abs(values[f"{b[0]}.{b[1]}"][3]):
                lower.add(f"{a[0]}.{a[1]}")
    return lower


def main():
    folder, _ = wf.signoff_run()
    try:
        listed = devices(os.environ.get("SIGNOFF_NETLIST", ""))
        deck = (compose.ROOT / "benches/headroom.sp").read_text().splitlines()
        end = deck.index(".endc")
        probes = []
        for block, name, *_, path in listed:
            probes += [f"let vds = {path}[vds]", f"let vdss = {path}[vdss]", f"let ids = {path}[ids]",
                       f"let vgs = {path}[vgs]", f'echo "headroom {block}.{name} $&vds $&vdss $&ids $&vgs"']
        folder.mkdir(parents=True, exist_ok=True)
        generated = folder / "headroom_deck.sp"
        generated.write_text("\n".join(deck[:end] + probes + deck[end:]) + "\n")
        compose.run(generated, folder / "op", TIMEOUT)
        values = {}
        for line in (folder / "op" / "run.log").read_text().splitlines():
            match = LINE.match(line.strip())
            if match:
                values[match.group(1)] = [float(field) for field in match.groups()[1:]]
    except (OSError, ValueError, compose.RunError) as error:
        sys.exit(f"headroom: {error}")

    missing = [f"{device[0]}.{device[1]}" for device in listed if f"{device[0]}.{device[1]}" not in values]
    if missing:
        sys.exit(f"headroom: no operating point printed for {missing[0]}")
    stacked = lower_in_stack(listed, values)
    rows, worst = [], None
    for block, name, model, drain, gate, source, width, channel_length, count, _ in listed:
        key = f"{block}.{name}"
        vds, vdss, ids, _ = values[key]
        margin = abs(vds) - abs(vdss)
        if channel_length < ANALOG_LENGTH:
            role = "switch or logic"
        elif abs(ids) < CONDUCTING:
            role = "off or dummy"
        elif (block, drain, gate) in PULLS or (block, source, gate) in PULLS:
            role = PULLS.get((block, drain, gate)) or PULLS[(block, source, gate)]
        elif gate in (drain, source):
            role = "diode-connected"
        elif key in stacked:
            role = "stack, lower device"
        else:
            role = "saturated"
            if worst is None or margin < worst[1]:
                worst = (key, margin)
        rows.append([block, name, model.removeprefix("sg13_lv_"), drain, gate, source, width, f"{channel_length:g}",
                     count, f"{abs(ids) * 1e6:.4g}", f"{margin * 1e3:.1f}", role])
    if worst is None:
        sys.exit("headroom: no saturated device found")
    with open(folder / "headroom.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "device", "model", "drain", "gate", "source", "w", "l", "m", "ids_ua", "margin_mv", "role"])
        writer.writerows(rows)
    wf.print_figures({"worst_margin_mv": worst[1] * 1e3,
                      "saturated_devices": sum(row[-1] == "saturated" for row in rows),
                      "devices": len(rows)})
    print(f"worst saturated device: {worst[0]}")


if __name__ == "__main__":
    main()
