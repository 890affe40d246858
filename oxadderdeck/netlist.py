# ----------------------------------------------------------------------
# netlist.py  cell schematic reader
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from .kit import minimum_widths

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
BULK   = {"n": "VSS", "p": "VDD"}
SCALE  = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str           # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    width: float        # um
    length: float       # um

    @property
    def diffusion(self):
        return (self.drain, self.source)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in found:
                    found.append(net)
        return found


# no row cell has a device this wide or long
LARGEST = 100


def _value(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{where}: value {text!r} not understood")
    try:
        number = float(match.group(1))
    except ValueError:
        raise NetlistError(f"{where}: value {text!r} not understood") from None
    return number * SCALE[match.group(2).lower()] * 1e6


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any statement")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_cell(path, name=None, minimum=None):
    """One subcircuit; minimum gives the least width of each kind, um (default: the kit's)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"schematic not found: {path}") from None
    cells = {}
    current = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise NetlistError(f"{path}: bad .subckt line: {line}")
            current = {"name": words[1], "ports": tuple(words[2:]), "devices": []}
        elif head == ".ends":
            if not current:
                raise NetlistError(f"{path}: .ends without .subckt")
            cells[current["name"]] = Cell(current["name"], current["ports"], tuple(current["devices"]))
            current = None
        elif current is None:
            raise NetlistError(f"{path}: statement outside a subcircuit: {line}")
        elif head[0] in "xm":
            current["devices"].append(_device(words, f"{path}: {words[0]}"))
        else:
            raise NetlistError(f"{path}: statement not understood: {line}")
    if current:
        raise NetlistError(f"{path}: subcircuit {current['name']} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    name = name or path.stem
    if name not in cells:
        raise NetlistError(f"{path}: no subcircuit {name}")
    cell = cells[name]
    if not cell.devices:
        raise NetlistError(f"{path}: subcircuit {name} has no devices")

    # bulk and width of every device
    minimum = minimum or minimum_widths()
    for device in cell.devices:
        model = next(m for m, kind in MODELS.items() if kind == device.kind)
        if device.bulk != BULK[device.kind]:
            raise NetlistError(f"{path}: {device.name}: bulk {device.bulk}, an {model} is drawn "
                               f"with its bulk on {BULK[device.kind]}")
        for key, value in (("w", device.width), ("l", device.length)):
            if value > LARGEST:
                raise NetlistError(f"{path}: {device.name}: {key}={value:g}u is over {LARGEST} um; "
                                   f"a value without a unit is read in metres")
        if round(device.width, 4) < round(minimum[device.kind], 4):
            raise NetlistError(f"{path}: {device.name}: w={device.width}u is below the kit's "
                               f"least {model} width, {minimum[device.kind]} um")
    return cell


def _device(words, where):
    positional = [word for word in words if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if len(positional) != 6:
        raise NetlistError(f"{where}: expected name, four nets and a model")
    model = positional[5].lower()
    if model not in MODELS:
        raise NetlistError(f"{where}: model {positional[5]} is not a 1.2 V MOS of ihp-sg13g2")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key}=")
    for key in ("ng", "m"):
        if key in params and params[key] not in ("1", "1.0"):
            raise NetlistError(f"{where}: {key}={params[key]} (only single devices are drawn)")
    name, drain, gate, source, bulk = positional[:5]
    return Device(name, MODELS[model], drain, gate, source, bulk,
                  round(_value(params["w"], where), 4), round(_value(params["l"], where), 4))
