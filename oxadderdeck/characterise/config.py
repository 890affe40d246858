# ----------------------------------------------------------------------
# config.py  corners, settings and the cells to characterise
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import ROOT, read_toml
from . import CharacteriseError
from .logic import parse_function

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


@dataclass(frozen=True)
class CellSpec:
    name: str
    netlist: Path
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict         # output: Expression
    texts: dict             # output: function as written
    area: float


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise CharacteriseError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def read_settings(path=None):
    path = Path(path or ROOT / "cells/characterise.toml")
    settings = read_toml(path, "characterisation settings", CharacteriseError)
    for group, keys in (("thresholds", ("delay_pct", "slew_low_pct", "slew_high_pct")),
                        ("timing", ("max_step_ps", "lead_ns", "settled_pct", "limit_ns")),
                        ("capacitance", ("slew_ns", "load_pf", "window_ns")),
                        ("leakage", ("hold_ns", "slew_ns", "load_pf", "max_step_ps")),
                        ("step_check", ("divisor", "tolerance_pct", "energy_pct", "energy_floor_pj"))):
        table = settings.get(group)
        if not isinstance(table, dict):
            raise CharacteriseError(f"{path}: no [{group}]")
        for key in keys:
            _number(table, key, f"{path} [{group}]")
    thresholds, timing = settings["thresholds"], settings["timing"]
    if not 0 < timing["settled_pct"] < thresholds["slew_low_pct"] < thresholds["delay_pct"] < \
            thresholds["slew_high_pct"] < 100:
        raise CharacteriseError(f"{path}: thresholds must satisfy 0 < settled_pct < slew_low_pct < "
                                f"delay_pct < slew_high_pct < 100")
    if settings["step_check"]["divisor"] <= 1:
        raise CharacteriseError(f"{path}: [step_check] divisor must be more than 1")
    if timing["limit_ns"] <= settings["leakage"]["hold_ns"]:
        raise CharacteriseError(f"{path}: [timing] limit_ns must be more than [leakage] hold_ns, "
                                f"which is the least length of every edge")
    options = settings["timing"].get("options")
    if not isinstance(options, dict) or not options or \
            any(not isinstance(value, (str, int, float)) or isinstance(value, bool)
                or not re.fullmatch(r"[\w.+-]+", str(value)) for value in options.values()):
        raise CharacteriseError(f"{path}: [timing] options must be a table of ngspice options, "
                                f"not {options!r}")
    for key in ("slew_ns", "load_pf"):
        values = settings.get("index", {}).get(key)
        if not isinstance(values, list) or len(values) < 2 or \
                any(_number({"v": v}, "v", f"{path} [index] {key}") <= 0 for v in values) or \
                values != sorted(set(values)):
            raise CharacteriseError(f"{path}: [index] {key} must rise strictly, not {values!r}")
    return settings


def read_corners(path=None):
    path = Path(path or ROOT / "signoff/oxadderdeck.toml")
    config = read_toml(path, "sign-off configuration", CharacteriseError)
    corners = []
    for entry in config.get("corner", []):
        where = f"{path} corner {entry.get('name', '?')}"
        if entry.get("process") not in ("tt", "ss", "ff", "sf", "fs"):
            raise CharacteriseError(f"{where}: process {entry.get('process')!r} not understood")
        corners.append(Corner(entry["name"], entry["process"], _number(entry, "vdd", where),
                              float(entry.get("temp", 25))))
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return corners


def library_cells(path=None):
    path = Path(path or ROOT / "signoff/oxadderdeck.toml")
    config = read_toml(path, "sign-off configuration", CharacteriseError)
    cells = config.get("library", {}).get("cells")
    if not cells:
        raise CharacteriseError(f"{path}: [library] names no cells")
    return list(cells)


def subckt_ports(netlist, name):
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{name}: extracted netlist not found: {netlist}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{name}: no .subckt {name} in {netlist}")
    return tuple(match.group(1).split())


def lef_area(lef, name):
    try:
        text = Path(lef).read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{name}: LEF not found: {lef}") from None
    block = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}$", text, re.M | re.S)
    size = block and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1), re.M)
    if not size:
        raise CharacteriseError(f"{name}: no MACRO with a SIZE in {lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def cell_spec(name, build=ROOT / "build", cells=ROOT / "cells"):
    settings = read_toml(Path(cells) / name / f"{name}.toml", f"{name}: settings", CharacteriseError)
    netlist = Path(build) / "extracted" / f"{name}.spice"
    ports = subckt_ports(netlist, name)
    outputs = tuple(settings.get("outputs", ()))
    texts = settings.get("function", {})
    if not outputs or set(texts) != set(outputs):
        raise CharacteriseError(f"{name}: settings give outputs {list(outputs)} and functions "
                                f"for {sorted(texts)}; each output needs exactly one function")
    missing = [port for port in (*outputs, *SUPPLIES) if port not in ports]
    if missing:
        raise CharacteriseError(f"{name}: ports {missing} are not on the extracted netlist's .subckt")
    inputs = tuple(port for port in ports if port not in outputs and port not in SUPPLIES)
    functions = {}
    for output in outputs:
        try:
            functions[output] = parse_function(texts[output])
        except CharacteriseError as error:
            raise CharacteriseError(f"{name}: {output}: {error}") from None
    area = lef_area(Path(build) / "lef" / "oxa_cells.lef", name)
    return CellSpec(name, netlist, ports, inputs, outputs, functions, dict(texts), area)
