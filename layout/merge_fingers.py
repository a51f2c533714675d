"""Joins the MOS fingers of an extracted leaf into the devices of its schematic.

    merge_fingers.py CELL EXTRACTED.spice MERGED.spice SCHEMATIC.spice ...

Magic writes each finger of a drawn device as a device of its own. ngspice then solves a matrix with
four times as many transistors in OTA1, and at tt a 27-cycle cut of the modulator's 128-cycle bench
and the OTA1 gain bench each took 40 % longer than with the joined devices. The merged netlist keeps
every wiring capacitance of the extraction as it is, sums the widths and junction areas and perimeters of the fingers (taking a
finger drawn source first by its other side), and drops kit devices whose terminals all lie on one
net, the shorted dummies. Sign-off checks that the result matches the schematic and holds at least
half of the wiring capacitance that Magic finds.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = re.compile(r"sg13_(hv|lv)_[np]mos$", re.I)
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    """A netlist that cannot be read or does not fit its schematic."""


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def element(line):
    """(name, nodes, model, parameters) of a subcircuit call, nets in lower case."""
    words = line.split("$")[0].split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"cannot read: {line}")
    parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
    return words[0], [node.lower() for node in plain[:-1]], plain[-1], parameters


def subcircuit(lines, name):
    """The element lines of one subcircuit."""
    inside, found = False, None
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, found = True, []
        elif inside and words[:1] and words[0].lower() == ".ends":
            return found
        elif inside and words and words[0][0] in "Xx":
            found.append(line)
    raise NetlistError(f"no complete .subckt {name}")


def key(model, parameters, nodes):
    drain, gate, source, bulk = nodes
    return model.lower(), number(parameters["l"]), gate, bulk, frozenset((drain, source))


def merge(extracted, schematic):
    """Extracted lines with the fingers of each schematic MOS device joined into one device of its ng
    fingers, and kit devices with every terminal on one net (dummies) left out. Parallel fingers are
    shared out over the schematic's devices of the same model, length and nets in their order, so each
    repeated instance of the schematic stays one instance with its own mismatch draw. Fingers that no
    schematic device claims are kept as they are."""
    wanted = defaultdict(list)
    for line in schematic:
        name, nodes, model, parameters = element(line)
        if MOS.match(model):
            wanted[key(model, parameters, nodes)].append((name, nodes, parameters))
    fingers, out, spelling = defaultdict(list), [], {}
    for line in extracted:
        if line[:1] in "Xx":
            spelling.update((node.lower(), node) for node in line.split("$")[0].split()[1:] if "=" not in node)
        if not line[:1] in "Xx":
            out.append(line)
            continue
        name, nodes, model, parameters = element(line)
        if len(set(nodes)) == 1:
            continue
        if not MOS.match(model) or key(model, parameters, nodes) not in wanted:
            out.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{name} has {len(nodes)} nodes, not four")
        group = key(model, parameters, nodes)
        if not fingers[group]:
            out.append(group)
        fingers[group].append((name, nodes, model, parameters))
    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        found, devices = fingers[item], wanted[item]
        count = sum(int(parameters.get("ng", "1")) for _, _, parameters in devices)
        if len(found) != count:
            raise NetlistError(f"{len(found)} fingers for {', '.join(name for name, _, _ in devices)}, "
                               f"which have {count}")
        for name, nodes, parameters in devices:
            share, found = found[:int(parameters.get("ng", "1"))], found[int(parameters.get("ng", "1")):]
            width = number(parameters["w"])
            drawn = sum(number(finger[3]["w"]) for finger in share)
            if abs(drawn - width) > 0.01 * width:
                raise NetlistError(f"{name}: the fingers add up to {drawn * 1e6:.4g} um, not {width * 1e6:.4g} um")
            areas = dict.fromkeys(AREAS, 0.0)
            for _, finger_nodes, _, finger in share:
                flipped = finger_nodes[0] != nodes[0]
                for area in AREAS:
                    areas[SWAPPED[area] if flipped else area] += number(finger.get(area, "0"))
            extra = " ".join(f"{k}={v}" for k, v in share[0][3].items() if k not in ("w", "l", "ng", *AREAS))
            merged.append(f"{share[0][0]} {' '.join(spelling[node] for node in nodes)} {share[0][2]} w={drawn:.6g} l={parameters['l']} "
                          f"ng={len(share)} " + " ".join(f"{area}={areas[area]:.6g}" for area in AREAS)
                          + f" {extra}".rstrip())
    return merged


def main(argv):
    if len(argv) < 4:
        print("usage: merge_fingers.py CELL EXTRACTED.spice MERGED.spice SCHEMATIC.spice ...", file=sys.stderr)
        return 2
    cell, source, target, schematics = argv[1], Path(argv[2]), Path(argv[3]), [Path(path) for path in argv[4:]]
    for path in (source, *schematics):
        if not path.is_file():
            print(f"error: {path}: no such file", file=sys.stderr)
            return 1
    lines = source.read_text().replace("\n+", " ").splitlines()
    schematic = [line for path in schematics for line in path.read_text().replace("\n+", " ").splitlines()]
    try:
        subcircuit(lines, cell)
        merged = merge(lines, subcircuit(schematic, cell))
    except NetlistError as error:
        print(f"error: {cell}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(merged) + "\n")
    print(f"{target}: {len(lines) - len(merged)} elements fewer than the extraction")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
