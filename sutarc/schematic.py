"""Kit devices of the core's subcircuits, read from ip/*.spice for the drawing."""
import glob
import os
import re

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd", "cap_cmim": "cmim"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


class SchematicError(Exception):
    pass


def value(text, where):
    found = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)", text)
    if not found:
        raise SchematicError(f"{where}: cannot read the value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def whole(number, key, where):
    if abs(number - round(number)) > 1e-9 or round(number) < 1:
        raise SchematicError(f"{where}: {key}={number:g} is not a whole count")
    return int(round(number))


class Device:
    """One instance line: a kit device, or a subcircuit of the core."""

    def __init__(self, cell, name, model, nets, params, where):
        self.cell, self.name, self.model, self.nets = cell, name, model, tuple(nets)
        self.where = where
        self.params = {k: value(v, where) for k, v in params.items()}
        self.w = round(self.params.get("w", 0.0) * 1e6, 6)      # um
        self.l = round(self.params.get("l", 0.0) * 1e6, 6)      # um
        self.ng = whole(self.params.get("ng", 1.0), "ng", where)
        self.m = whole(self.params.get("m", 1.0), "m", where)

    @property
    def pcell(self):
        return PCELLS.get(self.model)

    @property
    def finger(self):
        return round(self.w / self.ng, 6)

    def __repr__(self):
        return f"{self.cell} {self.name} ({self.model} {' '.join(self.nets)})"


class Schematic:
    """Subcircuits of every file in a folder. A cell's lines are read only when
    the drawing asks for it, and every device taken is ticked off, so that
    whatever the drawing leaves out can be listed."""

    def __init__(self, folder):
        self.blocks = {}
        self.cells = {}
        self.taken = set()
        paths = sorted(glob.glob(os.path.join(folder, "*.spice")))
        if not paths:
            raise SchematicError(f"no *.spice in {folder}")
        for path in paths:
            self._split(path)

    def _split(self, path):
        current = None
        with open(path) as f:
            lines = f.read().splitlines()
        for number, raw in enumerate(lines, 1):
            line = raw.split(";")[0].split("$")[0].rstrip()
            where = f"{path}:{number}"
            if line.startswith("+"):
                if current is None or not current["lines"]:
                    raise SchematicError(f"{where}: continuation with nothing before it")
                current["lines"][-1][1] += " " + line[1:].strip()
                continue
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = {"ports": ports, "lines": [], "where": where}
                self.blocks[words[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is not None:
                current["lines"].append([where, line.strip()])

    def cell(self, name):
        name = name.lower()
        if name not in self.cells:
            if name not in self.blocks:
                raise SchematicError(f"no subcircuit {name} in the schematic")
            devices = {}
            for where, line in self.blocks[name]["lines"]:
                words = line.split()
                if not words[0].upper().startswith("X"):
                    raise SchematicError(f"{where}: '{line}' is not an instance the drawing can place")
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                if len(nodes) < 2:
                    raise SchematicError(f"{where}: '{line}' has no model")
                model = nodes.pop().lower()
                if model not in PCELLS and model not in self.blocks:
                    raise SchematicError(f"{where}: {words[0]} is a {model}, which the kit's PCells do not draw")
                device = Device(name, words[0], model, nodes, params, where)
                if device.name.upper() in devices:
                    raise SchematicError(f"{where}: {device.name} is given twice")
                devices[device.name.upper()] = device
            self.cells[name] = devices
        return self.cells[name]

    def take(self, cell, name):
        device = self.cell(cell).get(name.upper())
        if device is None:
            raise SchematicError(f"{cell} has no device {name}, which the drawing places")
        key = (device.cell, device.name.upper())
        if key in self.taken:
            raise SchematicError(f"{device} is placed twice")
        self.taken.add(key)
        return device

    def take_all(self, cell, model, nets):
        """Every device of one model between one set of nets, in name order."""
        found = [d for d in self.cell(cell).values()
                 if d.model == model and sorted(d.nets) == sorted(nets)
                 and (d.cell, d.name.upper()) not in self.taken]
        return [self.take(cell, d.name) for d in sorted(found, key=lambda d: d.name.upper())]

    def left_out(self, top):
        """Devices under top that were never taken."""
        missing = []
        for device in self.cell(top).values():
            if (device.cell, device.name.upper()) not in self.taken:
                missing.append(device)
            if device.model in self.blocks:
                missing += self.left_out(device.model)
        return missing
