"""Merge the fingers of each MOS device in an extracted netlist into one instance with ng fingers.

Magic extracts every finger as a device of its own, which multiplies the PSP evaluations of a
transient fourfold in the analog loop. Fingers with the same model, gate, bulk, length, finger
width and pair of diffusion nets are one device: they are written as one instance with the total
width, ng set to their count and the diffusion areas and perimeters summed, as the schematic has
it. A fresh instance keeps its own mismatch draw over the whole area, as the schematic's does.
Every other line, capacitors included, is copied unchanged.

Magic drops the junction between an isolated p-well and its deep n-well. With --junction, each
deep n-well drawn in the cell's .mag adds that junction's capacitance between the two nets named,
at zero bias, from the area and perimeter rules of the kit's dpwdnw diode model. Zero bias gives
the largest value the junction reaches.

usage: python3 layout/merge_fingers.py EXTRACTED.spice [--junction CELL.mag PWELL_NET NWELL_NET] > MERGED.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a value: '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of an instance line of a kit MOS, else None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word '{word}' in: {line.strip()}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line.strip()}")
    if "ng" in parameters or "m" in parameters:
        raise NetlistError(f"already merged or multiplied: {line.strip()}")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge(lines):
    """The netlist's lines with the fingers of each device merged, in the order of first appearance."""
    groups = {}
    order = []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, value(parameters["l"]), value(parameters["w"]))
        if key not in groups:
            groups[key] = {"name": name, "drain": first, "source": second, "fingers": 0, "l": parameters["l"],
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "extra": {k: v for k, v in parameters.items() if k not in ("w", "l", "as", "ad", "ps", "pd")}}
            order.append(key)
        group = groups[key]
        # Areas follow the net: a finger drawn the other way round brings its source area to our drain.
        swapped = drain != first
        group["fingers"] += 1
        group["w"] += value(parameters["w"])
        group["ad"] += value(parameters["as" if swapped else "ad"])
        group["as"] += value(parameters["ad" if swapped else "as"])
        group["pd"] += value(parameters["ps" if swapped else "pd"])
        group["ps"] += value(parameters["pd" if swapped else "ps"])
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        group, (model, gate, bulk) = groups[item], item[:3]
        extra = "".join(f" {k}={v}" for k, v in group["extra"].items())
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model}"
                   f" w={group['w'] * 1e6:.6g}u l={group['l']} ng={group['fingers']}"
                   f" ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p"
                   f" pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u{extra}\n")
    return out


# dpwdnw in the kit's diode library: the p-well is the drawn deep n-well less 1.05 um a side, its
# sidewall perimeter takes 3 um off, and the junction has 967.2 aF/um2 and 436 aF/um at zero bias.
WELL_INSET = 2.1e-6
PERIMETER_CUT = 3e-6
AREA_CAP = 967.2e-18 / 1e-12
PERIMETER_CAP = 436e-18 / 1e-6


def deep_wells(mag_lines):
    """(width, length) in metres of each deep n-well of a flat .mag, which must be one rectangle each."""
    unit = None
    rects = []
    section = None
    for line in mag_lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale" and len(words) == 3:
            unit = 10e-9 * int(words[1]) / int(words[2])
        elif words[0] == "<<":
            section = words[1] if len(words) > 1 else None
        elif words[0] == "rect" and section == "dnwell":
            if len(words) != 5:
                raise NetlistError(f"garbled rect: {line.strip()}")
            rects.append(tuple(int(word) for word in words[1:]))
    if unit is None:
        raise NetlistError("no magscale line in the .mag")
    wells = []
    for rect in rects:
        x1, y1, x2, y2 = rect
        if x2 <= x1 or y2 <= y1:
            raise NetlistError(f"empty dnwell rect {rect}")
        touching = [other for other in rects if other != rect
                    and other[0] <= x2 and x1 <= other[2] and other[1] <= y2 and y1 <= other[3]]
        if touching:
            raise NetlistError(f"dnwell rect {rect} is not a well of its own")
        wells.append(((x2 - x1) * unit, (y2 - y1) * unit))
    return wells


def junction_capacitance(width, length):
    """Zero-bias capacitance in farads of the isolated p-well inside a deep n-well of width by length metres."""
    if width <= WELL_INSET or length <= WELL_INSET:
        raise NetlistError(f"deep n-well of {width * 1e6:.3g} by {length * 1e6:.3g} um is too small for a p-well")
    area = (width - WELL_INSET) * (length - WELL_INSET)
    perimeter = 2 * (width + length) - 4 * WELL_INSET - PERIMETER_CUT
    return AREA_CAP * area + PERIMETER_CAP * perimeter


def add_junctions(lines, wells, pwell, nwell):
    """The netlist's lines with one capacitor per well from pwell to nwell, placed before the cell's .ends."""
    if not wells:
        raise NetlistError("the layout has no deep n-well, so there is no junction to add")
    nets = set()
    for line in lines:
        if line[:1] in "XxCcRr":
            nets.update(line.split()[1:5])
    for net in (pwell, nwell):
        if net not in nets:
            raise NetlistError(f"no net {net} in the netlist")
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends:
        raise NetlistError("no .ends in the netlist")
    added = [f"Cjunction{k} {pwell} {nwell} {junction_capacitance(*well):.6g}\n" for k, well in enumerate(wells)]
    return lines[:ends[-1]] + added + lines[ends[-1]:]


def main():
    arguments = sys.argv[1:]
    junction = None
    if len(arguments) == 5 and arguments[1] == "--junction":
        junction = arguments[2:]
    elif len(arguments) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        sys.exit(2)
    try:
        with open(arguments[0]) as netlist:
            lines = netlist.readlines()
        if not any(parse_mos(line) for line in lines):
            raise NetlistError(f"{arguments[0]}: no MOS device found")
        merged = merge(lines)
        if junction:
            with open(junction[0]) as mag:
                wells = deep_wells(mag.readlines())
            merged = add_junctions(merged, wells, junction[1], junction[2])
        sys.stdout.writelines(merged)
    except (OSError, NetlistError) as error:
        print(f"error: merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
