"""Join Magic's fingers back into the drawn MOS cells for simulation.

Magic extracts one MOS instance a finger, so the drawn core comes out with
about 1,600 PSP instances where the schematic has under 100 (design review
R14). Fingers that share gate, bulk, length, finger width and their source
and drain nets (in either order) are one group. The kit's model adds a gate
resistance to each instance, so a group is written in the cell structure of
the schematic device with the same nets: ng fingers a cell and m cells, the
way the PCells are drawn. A group with no such device, or one whose finger
count is not a whole number of its cells, is written as one instance with a
note, and LVS then tells the difference. Junction areas and perimeters are
summed on each side. Dummy fingers, whose four terminals are one net, carry
nothing and are left out. Every other line is copied unchanged.

    python3 -m sutarc.merge EXTRACTED.spice SCHEMATIC.spice CELL OUT.spice
"""
import os
import sys
from collections import OrderedDict

from sutarc import schematic

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class MergeError(Exception):
    pass


def value(text):
    try:
        return schematic.value(text, "merge")
    except schematic.SchematicError as error:
        raise MergeError(str(error)) from None


def logical_lines(text):
    out = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip():
            out.append(line.strip())
    return out


def parameters(words, line):
    params = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"unparsed word {word!r} in: {line}")
        k, v = word.split("=", 1)
        params[k.lower()] = v
    return params


# SCHEMATIC CELLS
def read_subckts(path, root, subckts=None):
    """Every .subckt in path and the files it includes (paths from root)."""
    subckts = {} if subckts is None else subckts
    current = None
    with open(path) as f:
        lines = logical_lines(f.read())
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_subckts(os.path.join(root, words[1].strip("'\"")), root, subckts)
        elif head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = subckts[words[1].lower()] = {"ports": ports, "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("*"):
            current["lines"].append(words)
    return subckts


def flatten(subckts, cell, nets=None, prefix=""):
    """The MOS devices of cell with the extracted netlist's net names."""
    if cell not in subckts:
        raise MergeError(f"no subcircuit {cell}")
    nets = nets or {p: p for p in subckts[cell]["ports"]}
    devices = []
    for words in subckts[cell]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop().lower()

        def name(n):
            return nets.get(n, prefix + n)

        if model in MOS_MODELS:
            params = parameters([w for w in words[1:] if "=" in w], " ".join(words))
            devices.append({
                "model": model, "nets": [name(n).lower() for n in nodes],
                "w": value(params["w"]), "l": value(params["l"]),
                "ng": int(value(params.get("ng", "1")))})
        elif model in subckts:
            ports = subckts[model]["ports"]
            inner = {p: name(n) for p, n in zip(ports, nodes)}
            devices += flatten(subckts, model, inner, prefix + words[0].lower() + "_")
    return devices


def cell_of(devices, model, a, g, c, b, finger, length):
    """ng of the schematic device that a group of fingers belongs to, or None."""
    found = set()
    for dev in devices:
        d, dg, s, db_ = dev["nets"]
        if (dev["model"] == model and dg == g.lower() and db_ == b.lower()
                and sorted((d, s)) == sorted((a.lower(), c.lower()))
                and abs(dev["l"] - length) < 1e-9
                and abs(dev["w"] / dev["ng"] - finger) < 1e-9):
            found.add(dev["ng"])
    return found.pop() if len(found) == 1 else None


# MERGE
def merge(text, devices=()):
    """Return the merged netlist, the fingers read, the instances written and the notes."""
    groups = OrderedDict()
    out = []
    before = 0
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            before += 1
            name, d, g, s, b, model = words[:6]
            if d == g == s == b:
                continue
            params = parameters(words[6:], line)
            for key in ("w", "l"):
                if key not in params:
                    raise MergeError(f"no {key} in: {line}")
            if int(value(params.get("ng", "1"))) != 1 or params.get("m", "1") != "1":
                raise MergeError(f"already a multi-finger device: {line}")
            # source and drain in a fixed order, so that a finger drawn the
            # other way round joins its neighbours
            a, c = sorted((d, s))
            flipped = (a, c) != (d, s)
            key = (model, a, g, c, b, params["w"], params["l"],
                   tuple(sorted((k, v) for k, v in params.items()
                                if k not in ("w", "l", "ad", "as", "pd", "ps"))))
            if key not in groups:
                groups[key] = {"name": name, "n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                out.append(key)
            grp = groups[key]
            grp["n"] += 1
            for side, other in (("ad", "as"), ("pd", "ps")):
                first, second = (other, side) if flipped else (side, other)
                grp[side] += value(params.get(first, "0"))
                grp[other] += value(params.get(second, "0"))
        else:
            out.append(line)

    notes = []
    text_out = []
    for item in out:
        if not isinstance(item, tuple):
            text_out.append(item)
            continue
        model, a, g, c, b, w, l, rest = item
        grp = groups[item]
        n, finger = grp["n"], value(w)
        ng, cells = n, 1
        per_cell = cell_of(devices, model, a, g, c, b, finger, value(l)) if devices else None
        if per_cell and n % per_cell == 0:
            ng, cells = per_cell, n // per_cell
        elif devices:
            notes.append(f"{grp['name']} ({model} {a} {g} {c}, {n} fingers of {w}): "
                         "no schematic cell fits, written as one instance")
        areas = {k: grp[k] / cells for k in ("ad", "as", "pd", "ps")}
        if a == c:
            # both sides on one net: share the areas so that neither is zero
            areas["ad"] = areas["as"] = (areas["ad"] + areas["as"]) / 2
            areas["pd"] = areas["ps"] = (areas["pd"] + areas["ps"]) / 2
        extra = " ".join(f"{k}={v}" for k, v in rest)
        mult = f" m={cells}" if cells > 1 else ""
        text_out.append(
            f"{grp['name']} {a} {g} {c} {b} {model} w={finger * ng * 1e6:.6g}u l={l} ng={ng}{mult} "
            + " ".join(f"{k}={areas[k]:.6g}" for k in ("ad", "as", "pd", "ps"))
            + (" " + extra if extra else ""))
    return "\n".join(text_out) + "\n", before, len(groups), notes


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m sutarc.merge EXTRACTED.spice SCHEMATIC.spice CELL OUT.spice")
    source, schematic, cell, target = argv
    try:
        devices = flatten(read_subckts(schematic, os.getcwd()), cell.lower())
        with open(source) as f:
            merged, before, after, notes = merge(f.read(), devices)
    except (OSError, MergeError, KeyError) as err:
        raise SystemExit(f"merge: {err}")
    if before == 0:
        raise SystemExit(f"merge: no MOS instance in {source}")
    with open(target, "w") as f:
        f.write(f"* Generated by python3 -m sutarc.merge from {source}: Magic's fingers\n")
        f.write("* joined into the drawn cells; every capacitor kept.\n")
        f.write(merged)
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    print(f"merged {before} MOS fingers into {after} devices")


if __name__ == "__main__":
    main(sys.argv[1:])
