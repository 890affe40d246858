# ----------------------------------------------------------------------
# liberty_reader.py  Liberty files, attributes and lookup tables
# ----------------------------------------------------------------------

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

NAME      = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER    = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
VARIABLES = {"lu_table_template":  ("input_net_transition", "total_output_net_capacitance"),
             "power_lut_template": ("input_transition_time", "total_output_net_capacitance")}


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------
# files
# ----------------------------------------------------------------------

def read_library(path):
    """Top group of a Liberty in ns and pF, kept for the run while the file is unchanged."""
    path = Path(path)
    try:
        stat = path.stat()
    except OSError as error:
        raise LibertyError(f"Liberty {path} cannot be read: {error.strerror}") from None
    return _read_library(path.resolve(), stat.st_mtime_ns, stat.st_size)


@functools.lru_cache(maxsize=8)
def _read_library(path, mtime_ns, size):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"Liberty {path} cannot be read: {error}") from None
    try:
        top = parse_liberty(text)
    except LibertyParserError as error:
        line = getattr(error, "line_num", None)
        place = f" at line {line + 1}" if line is not None else ""
        raise LibertyError(f"Liberty {path} does not parse{place}: {getattr(error, 'e', error)!r}") from None
    where = f"Liberty {path}"
    if top.group_name != "library":
        raise LibertyError(f"{where}: top group is {top.group_name}, not library")
    unit = text_of(top, "time_unit", where)
    if unit != "1ns":
        raise LibertyError(f"{where}: time_unit {unit!r}, expected 1ns")
    load_unit = top.get_attributes("capacitive_load_unit")
    words = [str(plain(item)).strip().lower() for item in load_unit[0]] \
        if len(load_unit) == 1 and isinstance(load_unit[0], list) else []
    if words not in (["1", "pf"], ["1.0", "pf"]):
        raise LibertyError(f"{where}: capacitive_load_unit {load_unit!r}, expected (1,pf)")
    return top


# ----------------------------------------------------------------------
# attributes
# ----------------------------------------------------------------------

def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def attribute(group, key, where, required=True):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{where}: {key} is given {len(values)} times")
    if not values:
        if required:
            raise LibertyError(f"{where}: no {key}")
        return None
    return plain(values[0])


def text_of(group, key, where, required=True):
    value = attribute(group, key, where, required)
    if value is not None and not isinstance(value, str):
        raise LibertyError(f"{where}: {key} {value!r} is not a string")
    return value.strip() if value is not None else None


def number_of(group, key, where, required=True):
    value = attribute(group, key, where, required)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {key} {value!r} is not a number")
    return float(value)


def name_of(group, where):
    args = [plain(arg) for arg in group.args]
    if len(args) != 1 or not isinstance(args[0], str) or not NAME.fullmatch(args[0].strip()):
        raise LibertyError(f"{where}: {group.group_name} ({', '.join(map(str, args))}) needs one plain name")
    return args[0].strip()


def numbers(text, where):
    """Comma-separated finite numbers of one quoted string."""
    items = [item.strip() for item in text.replace("\\\r\n", "").replace("\\\n", "").split(",")]
    values = []
    for item in items:
        if not NUMBER.fullmatch(item):
            raise LibertyError(f"{where}: {item!r} is not a number")
        value = float(item)
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {item!r} is not a finite number")
        values.append(value)
    return values


def strings(group, key, where):
    value = attribute(group, key, where)
    if not isinstance(value, list) or not value or not all(isinstance(item, EscapedString) for item in value):
        raise LibertyError(f"{where}: {key} is not a list of quoted strings")
    return [item.value for item in value]


# ----------------------------------------------------------------------
# lookup tables
# ----------------------------------------------------------------------

def _bracket(index, value, what, where):
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{where}: {what} {value:.6g} is outside the table ({index[0]:.6g} to "
                           f"{index[-1]:.6g}), and the tables are not extrapolated")
    i = 0
    while i < len(index) - 2 and index[i + 1] <= value:
        i += 1
    return i, (value - index[i]) / (index[i + 1] - index[i])


@dataclass(frozen=True)
class Table:
    where: str
    index_1: tuple          # input slew, ns
    index_2: tuple          # output load, pF
    values: tuple           # one row for each index_1 point

    @property
    def size(self):
        return len(self.index_1), len(self.index_2)

    def at(self, slew, load):
        """Bilinear value inside the table; a point outside it fails."""
        i, t = _bracket(self.index_1, slew, "input slew (ns)", self.where)
        j, u = _bracket(self.index_2, load, "load (pF)", self.where)
        v = self.values
        return ((1 - t) * (1 - u) * v[i][j] + (1 - t) * u * v[i][j + 1]
                + t * (1 - u) * v[i + 1][j] + t * u * v[i + 1][j + 1])

    def middle(self):
        """Entry at index_1[n//2] and index_2[m//2] of an n by m table."""
        return self.values[len(self.index_1) // 2][len(self.index_2) // 2]


def templates_of(top, where):
    """Delay and power table templates by name, which the two kinds share."""
    templates = {}
    for kind in VARIABLES:
        for group in top.get_groups(kind):
            name = name_of(group, where)
            if name in templates:
                raise LibertyError(f"{where}: {kind} {name} is given twice")
            templates[name] = group
    return templates


def _index(table, template, key, where):
    source = table if table.get_attributes(key) else template
    found = strings(source, key, where)
    if len(found) != 1:
        raise LibertyError(f"{where}: {key} holds {len(found)} strings, not one")
    index = numbers(found[0], f"{where}, {key}")
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise LibertyError(f"{where}: {key} must hold two or more points that rise strictly, not {index}")
    return tuple(index)


def table_of(group, key, templates, where):
    """Lookup table `key` of a timing or internal_power group, its indices from the table or
    its template."""
    kind = "power_lut_template" if key.endswith("_power") else "lu_table_template"
    tables = group.get_groups(key)
    if len(tables) != 1:
        raise LibertyError(f"{where}: {'no' if not tables else len(tables)} {key}")
    table = tables[0]
    where = f"{where}, {key}"
    name = name_of(table, where)
    if name not in templates:
        raise LibertyError(f"{where}: {kind} {name} is not in the library")
    template = templates[name]
    if template.group_name != kind:
        raise LibertyError(f"{where}: {name} is a {template.group_name}, not a {kind}")
    variables = tuple(text_of(template, f"variable_{n}", f"{kind} {name}") for n in (1, 2))
    if variables != VARIABLES[kind]:
        raise LibertyError(f"{where}: {kind} {name} has the variables {variables}, "
                           f"expected {VARIABLES[kind]}")
    index_1 = _index(table, template, "index_1", where)
    index_2 = _index(table, template, "index_2", where)
    rows = strings(table, "values", where)
    if len(rows) != len(index_1):
        raise LibertyError(f"{where}: values has {len(rows)} rows, index_1 has {len(index_1)} points")
    values = []
    for number, row in enumerate(rows, 1):
        found = numbers(row, f"{where}, values row {number}")
        if len(found) != len(index_2):
            raise LibertyError(f"{where}: values row {number} has {len(found)} values, "
                               f"index_2 has {len(index_2)} points")
        values.append(tuple(found))
    return Table(where, index_1, index_2, tuple(values))
