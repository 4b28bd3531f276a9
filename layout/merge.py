"""Merge the fingers of Magic's extracted MOS devices"""

import re
import sys
from collections import defaultdict

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)

# Zero-bias junctions of the kit's isolbox model: p-well to nBuLay and NWell, and nBuLay to substrate
WELL_AREA, WELL_EDGE = 0.9672e-15, 0.436e-15
SUBSTRATE_AREA, SUBSTRATE_EDGE = 0.07013e-15, 0.4713e-15
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip(), re.I)
    if not match:
        raise ValueError(f"merge: cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse(line):
    """(name, nodes, model, {key: text}) of one MOS instance line."""
    words = line.split()
    if len(words) < 6 or not MOS.match(words[5]) or any("=" not in word for word in words[6:]):
        raise ValueError(f"merge: not a MOS instance with drain, gate, source and bulk: '{line[:80]}'")
    values = dict(word.split("=", 1) for word in words[6:])
    for key in ("w", "l"):
        if key not in values:
            raise ValueError(f"merge: no {key} in '{line[:80]}'")
    return words[0], words[1:5], words[5], values


def merge_fingers(lines):
    """One multi-finger device for each set of MOS fingers in parallel, with their widths, areas and perimeters summed."""
    groups, kept = defaultdict(list), []
    for line in lines:
        words = line.split()
        if any(MOS.match(word) for word in words[:5] + words[6:]):
            raise ValueError(f"merge: a MOS instance without its four nodes: '{line[:80]}'")
        if len(words) > 5 and MOS.match(words[5]):
            name, (drain, gate, source, bulk), model, values = parse(line)
            others = tuple(sorted((key, value) for key, value in values.items()
                                  if key not in ("w", "l", "ng", "as", "ad", "ps", "pd")))
            key = (model, gate, bulk, tuple(sorted((drain, source))), values["l"], number(values["w"]), others)
            groups[key].append((name, drain, source, values))
        else:
            kept.append(line)

    merged = []
    for (model, gate, bulk, (first, second), length, _, others), fingers in groups.items():
        totals = {"w": 0.0, "ng": 0, "a1": 0.0, "p1": 0.0, "a2": 0.0, "p2": 0.0}
        for name, drain, source, values in fingers:
            totals["w"] += number(values["w"])
            totals["ng"] += int(number(values.get("ng", "1")))
            at_first = ("ad", "pd") if drain == first else ("as", "ps")
            at_second = ("as", "ps") if drain == first else ("ad", "pd")
            totals["a1"] += number(values.get(at_first[0], "0"))
            totals["p1"] += number(values.get(at_first[1], "0"))
            totals["a2"] += number(values.get(at_second[0], "0"))
            totals["p2"] += number(values.get(at_second[1], "0"))
        words = [fingers[0][0], first, gate, second, bulk, model, f"w={totals['w'] * 1e6:.6g}u", f"l={length}",
                 f"ng={totals['ng']}", f"ad={totals['a1'] * 1e12:.6g}p", f"pd={totals['p1'] * 1e6:.6g}u",
                 f"as={totals['a2'] * 1e12:.6g}p", f"ps={totals['p2'] * 1e6:.6g}u"]
        words += [f"{key}={value}" for key, value in others]
        merged.append(" ".join(words))

    # Keep the devices ahead of the wiring, inside the subcircuit
    ends = next((index for index, line in enumerate(kept) if line.lower().startswith(".ends")), len(kept))
    body = next((index for index, line in enumerate(kept) if line.lower().startswith(".subckt")), -1) + 1
    return kept[:body] + merged + kept[body:ends] + kept[ends:]


def well_junctions(rows, supply="vdd18", ground="vss"):
    """Capacitor lines for the isolated wells, from rows of net, hole width and height, outer width and height in um.
    Magic extracts no isolbox, so each p-well's junction to its NWell ring and nBuLay is added at zero bias,
    its largest value."""
    lines = []
    for index, row in enumerate(rows):
        if len(row) != 5:
            raise ValueError(f"merge: a well needs a net and four sizes: {row}")
        net, *sizes = row
        width, height, outer_width, outer_height = (float(size) for size in sizes)
        if min(width, height) <= 0 or outer_width < width or outer_height < height:
            raise ValueError(f"merge: the well on {net} has impossible sizes: {row}")
        well = WELL_AREA * width * height + WELL_EDGE * 2 * (width + height)
        substrate = SUBSTRATE_AREA * outer_width * outer_height + SUBSTRATE_EDGE * 2 * (outer_width + outer_height)
        lines.append(f"Cwell{index} {net} {supply} {well:.6g}")
        lines.append(f"Cwellsub{index} {supply} {ground} {substrate:.6g}")
    return lines


def main(source, target, wells=None):
    with open(source) as handle:
        lines = handle.read().splitlines()
    before = sum(1 for line in lines if len(line.split()) > 5 and MOS.match(line.split()[5]))
    lines = merge_fingers(lines)

    # Add the isolated wells' junctions ahead of the subcircuit's end
    if wells:
        with open(wells) as handle:
            rows = [line.strip().split(",") for line in handle if line.strip()][1:]
        ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
        lines[ends:ends] = well_junctions(rows)
        print(f"merge: {len(rows)} isolated wells from {wells}")
    after = sum(1 for line in lines if len(line.split()) > 5 and MOS.match(line.split()[5]))
    lines[0] = lines[0].replace("extracted by Magic", "extracted by Magic, fingers merged and well junctions added by layout/merge.py")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"merge: {before} MOS fingers into {after} devices, wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
