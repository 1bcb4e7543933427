"""The core's netlist for simulation: Magic's extraction with its parallel fingers merged.

Magic writes one MOS device per drawn finger (414 in the core, where the schematic has 62).
Fingers that share all four nets, model, length and finger width become one instance with
m set to their count: PSP multiplies one finger by m, so every finger keeps the width, the
width effects and the fringe capacitance that it has in Magic's netlist. Junction areas and
perimeters are the group's mean, with drain and source kept apart, so their sums stay. ng
would not do: the kit's model card scales the outer fringe capacitance (cfrw) by 1/ng, which
would drop most of it. Every net, wiring capacitance and resistor of the extraction stays as
Magic wrote it.

At the nominal sample the merged netlist gives the same figures as Magic's. Under mismatch
the kit draws delvto and factuo with a sigma over the square root of m times w times l, the
spread of the mean of m independent fingers; its draws of w and l (4 nm and 2 nm) are made
once for the group instead of once a finger, which overstates them. In the core that is
slight. In the DAC, whose units are 1.2 um fingers, one width draw of 0.33% moves a whole
binary group, where 32 independent fingers would move the MSB group by 0.06%, so the MSB
group's spread and the sigma of the mid-scale carry DNL roughly double. The carry-DNL row
is then judged on the wider spread.

Devices and other elements are written in a fixed order, sorted by their nets, so that a
mismatch sample draws the same values for the same devices whatever order Magic wrote them in.

    python3 layout/merge_fingers.py build/extracted/dac.spice build/extracted/dac_merged.spice
"""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def is_mos(words):
    return len(words) > 5 and words[0][0] in "Xx" and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]) is not None


def merge(lines):
    """The netlist's lines with parallel MOS fingers merged into one device each."""
    groups, head, body, tail = {}, [], [], []
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword.startswith("+"):
            raise NetlistError("a continued line: merge_fingers reads one element a line")
        if keyword == ".subckt":
            if inside:
                raise NetlistError("a nested .subckt")
            inside = True
            head.append(line)
        elif keyword == ".ends":
            inside = False
            tail.append(line)
        elif not inside:
            (tail if groups or body else head).append(line)
        elif is_mos(words):
            drain, gate, source, bulk, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            if params.pop("pre_layout", "0") != "0" or params.get("m", "1") != "1" or params.get("ng", "1") != "1":
                raise NetlistError(f"not a single extracted finger: {line.strip()}")
            low, high = sorted((drain, source))
            flipped = drain != low
            key = (model, gate, bulk, low, high, params["l"], value(params["w"]))
            group = groups.setdefault(key, {"count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            group["count"] += 1
            # the merged device's drain is the lower net; a finger drawn the other way round adds its
            # source's junction to the drain side
            group["ad"] += value(params["as" if flipped else "ad"])
            group["as"] += value(params["ad" if flipped else "as"])
            group["pd"] += value(params["ps" if flipped else "pd"])
            group["ps"] += value(params["pd" if flipped else "ps"])
        elif words and not line.startswith("*"):
            body.append(line)
    if not groups:
        raise NetlistError("no MOS finger found")

    merged = []
    for index, key in enumerate(sorted(groups)):
        model, gate, bulk, low, high, length, finger = key
        group = groups[key]
        count = group["count"]
        # one finger, m times, with the group's mean junction per finger
        merged.append(
            f"Xm{index} {low} {gate} {high} {bulk} {model} w={finger:.6g} l={length} m={count}"
            f" ad={group['ad'] / count:.6g} as={group['as'] / count:.6g}"
            f" pd={group['pd'] / count:.6g} ps={group['ps'] / count:.6g} pre_layout=0"
        )
    fingers = sum(group["count"] for group in groups.values())
    note = f"* {fingers} MOS fingers merged into {len(groups)} devices by layout/merge_fingers.py"
    # the other elements by their nets and values, not by Magic's names
    body.sort(key=lambda line: (line.split()[1:], line))
    return head + [note] + merged + body + tail, fingers, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST OUTPUT")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        lines, fingers, devices = merge(source.read_text().splitlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    header = [f"* generated by layout/merge_fingers.py from {source.name}, Magic's extraction; not edited by hand"]
    target.write_text("\n".join(header + lines) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {target}")


if __name__ == "__main__":
    main()
