"""Input-referred noise at 100 kHz by block and device, from .noise on the channel, one corner.

Each device's output noise density is divided by the gain from the source current to the
output, as .noise does for the total, and the devices must add up to the total power. Drawn
blocks are listed by the extraction's device names with their first three nets (drain, gate
and source of a MOS), so the report says which device each is. noise_breakdown.csv in the run
folder holds every contribution.
"""

import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import headroom  # noqa: E402
from benches.lib import compose  # noqa: E402
from measure import waveform as wf  # noqa: E402

TIMEOUT = 600
VECTOR = re.compile(r"^(onoise|inoise)_(\S+)\s*=\s*(\S+)$")


def instances(netlist):
    """Block and first three nets of every instance of the four blocks, by its path below xdut.

    In the flat channel the path is the instance's own name, and the block comes from the
    prefix of its inner nets, as in benches/headroom.py. An instance on the channel's own nets
    and unnamed ones alone (the Rf units, whose series joints the extraction leaves unnamed)
    counts as "channel".
    """
    found, cell = {}, None
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1] if len(words) > 1 and (words[1] in headroom.BLOCKS or words[1] == "channel") else None
        elif words[0] == ".ends":
            cell = None
        elif cell and words[0].startswith("x") and len(words) > 4:
            nets = tuple(words[1:4])
            if cell == "channel":
                found[words[0]] = (headroom.block_of(nets) or "channel", nets)
            else:
                found[f"{headroom.BLOCKS[cell]}.{words[0]}"] = (cell, nets)
    if not found:
        raise compose.RunError(f"no instance of the four blocks in {netlist}")
    return found


def device_totals(names):
    """The names that are a device's own total: no other name that it extends with a suffix.

    A device's parts (flicker, channel thermal, induced gate, junctions) carry its name plus
    a suffix.
    """
    return [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]


def breakdown(values, netlist):
    """Rows of (block, device, nets, input A/rtHz), the power of each block, and the devices' share of the total.

    netlist maps each device's path below xdut to its block and nets, as instances() gives.
    """
    total_out = values.get(("onoise", "spectrum"))
    total_in = values.get(("inoise", "spectrum"))
    if not total_out or not total_in:
        raise compose.RunError(".noise printed no spectrum")
    gain = total_out / total_in
    names = sorted(name for kind, name in values if kind == "onoise" and name.startswith(("n.xdut.", "xdut.")))
    blocks = {block: 0.0 for block in list(headroom.BLOCKS) + ["channel", "other"]}
    rows = []
    for name in device_totals(names):
        device = ".".join(name.removeprefix("n.").removeprefix("xdut.").split(".")[:-1])
        block, nets = netlist.get(device, ("other", ()))
        current = values[("onoise", name)] / gain
        blocks[block] += current ** 2
        rows.append([block, device, " ".join(nets), current])
    if not rows:
        raise compose.RunError("no device contributions printed")
    share = sum(blocks.values()) / total_in ** 2
    if abs(share - 1) > 0.02:
        raise compose.RunError(f"the devices add up to {share:.3f} of the total power, not 1")
    rows.sort(key=lambda row: -row[-1])
    return rows, blocks, share, total_in


def main():
    folder, _ = wf.signoff_run()
    try:
        netlist = instances(compose.os.environ.get("SIGNOFF_NETLIST", ""))
        compose.run("benches/noise_breakdown.sp", folder / "noise", TIMEOUT)
        values = {}
        for line in (folder / "noise" / "run.log").read_text().splitlines():
            match = VECTOR.match(line.strip())
            if match:
                values[(match.group(1), match.group(2).lower())] = float(match.group(3))
        rows, blocks, share, total_in = breakdown(values, netlist)
    except (OSError, ValueError, compose.RunError) as error:
        sys.exit(f"noise_breakdown: {error}")
    with open(folder / "noise_breakdown.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "device", "nets", "input_pa"])
        writer.writerows([*row[:3], f"{row[3] * 1e12:.4g}"] for row in rows)
    figures = {"in_total_pa": total_in * 1e12, "device_power_share": share}
    figures.update({f"in_{block}_pa": math.sqrt(power) * 1e12 for block, power in blocks.items()})
    wf.print_figures(figures)


if __name__ == "__main__":
    main()
