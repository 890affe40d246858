# ----------------------------------------------------------------------
# claimed.py  claimed levels of the swing deck's cell report
# ----------------------------------------------------------------------

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import ROOT, read_toml
from . import StudyError

LEVELS   = ("0", "1", "X", "Z", "both")
SETTINGS = ROOT / "benches" / "levels" / "levels.toml"
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Claim:
    level: str              # "0", "1", "X", "Z" or "both"
    drops: object           # threshold drops, None where the level is X, Z or both

    @property
    def binary(self):
        return self.level in ("0", "1")

    @property
    def weak(self):
        return self.binary and self.drops >= 1


@dataclass(frozen=True)
class Claims:
    cell: str
    netlist: Path
    inputs: tuple
    outputs: tuple
    verdict: str
    judged: tuple
    vectors: dict           # bits: {net: Claim}
    weak: tuple             # nets the rule flags weak in some vector
    source: Path

    def compared(self):
        """Nets whose claims the bench holds: the judged nets and the flagged ones, outputs
        first, then in name order."""
        nets = set(self.judged) | set(self.weak)
        return tuple(sorted(nets, key=lambda net: (net not in self.outputs, net.lower())))

    def flagged_inner(self):
        return tuple(sorted((net for net in self.weak if net not in self.outputs), key=str.lower))


# ----------------------------------------------------------------------
# report of the swing deck
# ----------------------------------------------------------------------

def _names(data, key, where, empty=False):
    value = data.get(key)
    if not isinstance(value, list) or (not value and not empty) or \
            any(not isinstance(name, str) or not name for name in value) or len(set(value)) != len(value):
        raise StudyError(f"{where}: {key} {value!r} is not a list of distinct names")
    return tuple(value)


def _claim(entry, where):
    if not isinstance(entry, dict) or entry.get("level") not in LEVELS or "drops" not in entry:
        raise StudyError(f"{where}: claim {entry!r} has no level of {', '.join(LEVELS)} with drops")
    level, drops = entry["level"], entry["drops"]
    if level in ("0", "1"):
        if isinstance(drops, bool) or not isinstance(drops, int) or drops < 0:
            raise StudyError(f"{where}: level {level} with drops {drops!r}, not a count")
    elif drops is not None:
        raise StudyError(f"{where}: level {level} with drops {drops!r}, not null")
    return Claim(level, drops)


def read_claims(path):
    """A cell report of the swing deck, refused when missing, garbled or not consistent."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no swing report {path}")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise StudyError(f"{path}: unreadable swing report ({error})") from None
    if not isinstance(data, dict):
        raise StudyError(f"{path}: swing report is not a table")
    where = str(path)
    for key in ("cell", "netlist", "verdict"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise StudyError(f"{where}: no {key}")
    if data["verdict"] not in ("pass", "fail"):
        raise StudyError(f"{where}: verdict {data['verdict']!r} is neither pass nor fail")
    inputs, outputs = _names(data, "inputs", where), _names(data, "outputs", where)
    judged = _names(data, "judged", where)
    if set(inputs) & set(outputs):
        raise StudyError(f"{where}: {sorted(set(inputs) & set(outputs))} are inputs and outputs")

    # vectors
    table = data.get("vectors")
    expected = {format(k, f"0{len(inputs)}b") for k in range(2 ** len(inputs))}
    if not isinstance(table, dict) or set(table) != expected:
        found = sorted(table) if isinstance(table, dict) else table
        raise StudyError(f"{where}: vectors {found!r}, not the {len(expected)} vectors of "
                         f"{', '.join(inputs)}")
    vectors = {}
    for bits in sorted(expected):
        nets = table[bits]
        if not isinstance(nets, dict):
            raise StudyError(f"{where}: vector {bits} is not a table of nets")
        vectors[bits] = {net: _claim(entry, f"{where} vector {bits} net {net}")
                         for net, entry in nets.items()}
        missing = [net for net in judged if net not in nets]
        if missing:
            raise StudyError(f"{where}: vector {bits} has no claim of judged nets {missing}")

    # weak nets, each entry as the vectors give it
    weak = data.get("weak")
    if not isinstance(weak, list):
        raise StudyError(f"{where}: weak {weak!r} is not a list")
    flagged = []
    for entry in weak:
        if not isinstance(entry, dict) or not isinstance(entry.get("net"), str) or \
                not isinstance(entry.get("vectors"), list) or not entry["vectors"]:
            raise StudyError(f"{where}: weak entry {entry!r} garbled")
        net = entry["net"]
        for bits in entry["vectors"]:
            claim = vectors.get(bits, {}).get(net)
            if claim is None or claim.level != entry.get("level") or claim.drops != entry.get("drops") \
                    or not claim.weak:
                raise StudyError(f"{where}: weak entry of {net} in {bits} is not the vector's claim "
                                 f"{claim}")
        if net not in flagged:
            flagged.append(net)
    for bits, nets in vectors.items():
        for net, claim in nets.items():
            if claim.weak and net not in flagged:
                raise StudyError(f"{where}: {net} is weak in {bits} but not in the weak list")

    netlist = Path(data["netlist"])
    netlist = netlist if netlist.is_absolute() else ROOT / netlist
    return Claims(data["cell"], netlist, inputs, outputs, data["verdict"], judged, vectors,
                  tuple(flagged), path)


# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------

def netlist_nets(path, cell):
    """Ports and nets of one subcircuit, by lower-case name as ngspice reads them."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{cell}: netlist not found: {path}")
    nets, ports, inside, found = {}, None, False, False
    for raw in path.read_text(errors="replace").splitlines():
        words = raw.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                found, ports = True, tuple(words[2:])
                nets.update({port.lower(): port for port in ports})
        elif head.startswith(".ends"):
            inside = False
        elif inside and head[0] in "xm":
            positional = [word for word in words if "=" not in word]
            nets.update({net.lower(): net for net in positional[1:5]})
        elif inside and head[0] in "cr":
            nets.update({net.lower(): net for net in words[1:3]})
    if not found:
        raise StudyError(f"{cell}: no .subckt {cell} in {path}")
    return ports, nets


def node_of(net, ports, instance="x1"):
    """ngspice node of a cell net in a bench that places the cell as one instance."""
    if net.lower() in (port.lower() for port in ports):
        return net.lower()
    return f"{instance}.{net.lower()}"


def check_nets(claims, ports, nets):
    """Every net that the bench reads must be in the netlist, and the pins must agree."""
    pins = [port for port in ports if port not in SUPPLIES]
    if sorted(pins) != sorted((*claims.inputs, *claims.outputs)):
        raise StudyError(f"{claims.source}: inputs {list(claims.inputs)} and outputs "
                         f"{list(claims.outputs)} are not the pins {pins} of {claims.netlist}")
    missing = [net for net in claims.compared() if net.lower() not in nets]
    if missing:
        raise StudyError(f"{claims.source}: nets {missing} are not in {claims.netlist}")


# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

def _positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise StudyError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def read_bench_settings(path=None):
    path = Path(path or SETTINGS)
    settings = read_toml(path, "level bench settings", StudyError)
    for group, keys in (("sequence", ("hold_ns", "ramp_ns", "load_pf", "max_step_ps", "window_ns",
                                      "max_points")),
                        ("claims", ("settle_ns", "load_pf", "max_step_ps", "max_points",
                                    "weak_margin_v", "strong_pct"))):
        table = settings.get(group)
        if not isinstance(table, dict):
            raise StudyError(f"{path}: no [{group}]")
        for key in keys:
            table[key] = _positive(table, key, f"{path} [{group}]")
    sequence = settings["sequence"]
    if not sequence["ramp_ns"] < sequence["window_ns"] < sequence["hold_ns"] - sequence["ramp_ns"]:
        raise StudyError(f"{path}: [sequence] needs ramp_ns < window_ns < hold_ns - ramp_ns")
    if settings["claims"]["strong_pct"] >= 50:
        raise StudyError(f"{path}: [claims] strong_pct must be below 50")
    corner = settings["claims"].get("corner")
    if not isinstance(corner, str) or not re.fullmatch(r"[\w.]+", corner):
        raise StudyError(f"{path}: [claims] corner {corner!r} is not a corner name")
    return settings
