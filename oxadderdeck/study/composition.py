# ----------------------------------------------------------------------
# composition.py  area and delay of the kit's full-adder composition
# ----------------------------------------------------------------------

import argparse
import functools
import itertools
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from ..characterise import CharacteriseError
from ..characterise.config import lef_area, read_settings
from ..characterise.logic import parse_function
from ..kit import ROOT, KitError, kit_root
from . import StudyError

CORNERS      = ("typ_1p20V_25C", "slow_1p08V_125C")
INPUTS       = ("A", "B", "CI")
OUTPUTS      = ("S_N", "CO_N")
FUNCTIONS    = {"S_N": "!(A^B^CI)", "CO_N": "!((A&B)|(A&CI)|(B&CI))"}
EDGES        = ("rise", "fall")
VARIABLES    = ("input_net_transition", "total_output_net_capacitance")
TABLES       = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SENSES       = {"positive_unate": {"rise": ("rise",), "fall": ("fall",)},
                "negative_unate": {"rise": ("fall",), "fall": ("rise",)},
                "non_unate":      {"rise": ("rise", "fall"), "fall": ("rise", "fall")}}
THRESHOLDS   = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
LIBRARY_CELL = "oxa_fa18a_1"
LIBRARY_LEF  = ROOT / "lef/oxa_cells.lef"


# ----------------------------------------------------------------------
# compositions
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    cell: str
    inputs: tuple           # (pin, net) pairs
    outputs: tuple          # (pin, net) pairs


KIT_COMPOSITION = (
    Instance("sg13g2_xor2_1",  (("A", "A"), ("B", "B")),                               (("X", "P"),)),
    Instance("sg13g2_xnor2_1", (("A", "P"), ("B", "CI")),                              (("Y", "S_N"),)),
    Instance("sg13g2_a22oi_1", (("A1", "A"), ("A2", "B"), ("B1", "P"), ("B2", "CI")),  (("Y", "CO_N"),)),
)

LIBRARY_COMPOSITION = (
    Instance(LIBRARY_CELL, (("A", "A"), ("B", "B"), ("CI", "CI")), (("S_N", "S_N"), ("CO_N", "CO_N"))),
)


def kit_lef():
    return _kit() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def kit_liberty(corner):
    return _kit() / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def library_liberty(corner):
    return ROOT / f"lib/oxa_{corner}.lib"


def _kit():
    try:
        return kit_root()
    except KitError as error:
        raise StudyError(str(error)) from None


# ----------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------

def _bracket(index, value, what, where):
    if not index[0] <= value <= index[-1]:
        raise StudyError(f"{where}: {what} {value:.6g} is outside the table ({index[0]:.6g} to "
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

    def at(self, slew, load):
        """Bilinear value inside the table; a point outside it fails."""
        i, t = _bracket(self.index_1, slew, "input slew (ns)", self.where)
        j, u = _bracket(self.index_2, load, "load (pF)", self.where)
        v = self.values
        return ((1 - t) * (1 - u) * v[i][j] + (1 - t) * u * v[i][j + 1]
                + t * (1 - u) * v[i + 1][j] + t * u * v[i + 1][j + 1])


# ----------------------------------------------------------------------
# Liberty groups
# ----------------------------------------------------------------------

def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _attribute(group, key, where, required=True):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise StudyError(f"{where}: {key} is given {len(values)} times")
    if not values:
        if required:
            raise StudyError(f"{where}: no {key}")
        return None
    return _plain(values[0])


def _text(group, key, where, required=True):
    value = _attribute(group, key, where, required)
    if value is not None and not isinstance(value, str):
        raise StudyError(f"{where}: {key} {value!r} is not a string")
    return value.strip() if value is not None else None


def _number(group, key, where, required=True):
    value = _attribute(group, key, where, required)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: {key} {value!r} is not a number")
    return float(value)


def _name(group, where):
    args = [_plain(arg) for arg in group.args]
    if len(args) != 1 or not isinstance(args[0], str) or not args[0].strip():
        raise StudyError(f"{where}: {group.group_name} ({', '.join(map(str, args))}) needs one name")
    return args[0].strip()


def _numbers(text, where):
    values = []
    for item in text.split(","):
        try:
            value = float(item.strip())
        except ValueError:
            raise StudyError(f"{where}: {item.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{where}: {item.strip()!r} is not a finite number")
        values.append(value)
    return values


def _strings(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise StudyError(f"{where}: {'no' if not values else len(values)} {key}")
    value = values[0]
    if not isinstance(value, list) or not value or not all(isinstance(item, EscapedString) for item in value):
        raise StudyError(f"{where}: {key} is not a list of quoted strings")
    return [item.value for item in value]


def _index(table, template, key, where):
    source = table if table.get_attributes(key) else template
    strings = _strings(source, key, where)
    if len(strings) != 1:
        raise StudyError(f"{where}: {key} holds {len(strings)} strings, not one")
    index = _numbers(strings[0], f"{where}, {key}")
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise StudyError(f"{where}: {key} must hold two or more points that rise strictly, not {index}")
    return tuple(index)


def _table(timing, key, templates, where):
    tables = timing.get_groups(key)
    if len(tables) != 1:
        raise StudyError(f"{where}: {'no' if not tables else len(tables)} {key}")
    table = tables[0]
    where = f"{where} {key}"
    name = _name(table, where)
    if name not in templates:
        raise StudyError(f"{where}: lu_table_template {name} is not in the library")
    template = templates[name]
    variables = tuple(_text(template, f"variable_{n}", f"lu_table_template {name}") for n in (1, 2))
    if variables != VARIABLES:
        raise StudyError(f"{where}: lu_table_template {name} has the variables {variables}, "
                         f"expected {VARIABLES}")
    index_1 = _index(table, template, "index_1", where)
    index_2 = _index(table, template, "index_2", where)
    rows = _strings(table, "values", where)
    if len(rows) != len(index_1):
        raise StudyError(f"{where}: values has {len(rows)} rows, index_1 has {len(index_1)} points")
    values = []
    for number, row in enumerate(rows, 1):
        numbers = _numbers(row, f"{where} values row {number}")
        if len(numbers) != len(index_2):
            raise StudyError(f"{where}: values row {number} has {len(numbers)} values, "
                             f"index_2 has {len(index_2)} points")
        values.append(tuple(numbers))
    return Table(where, index_1, index_2, tuple(values))


# ----------------------------------------------------------------------
# cells
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    when: str               # "" for a timing group without when
    tables: dict            # cell_rise, rise_transition, cell_fall, fall_transition

    def label(self):
        return f"{self.related}->{self.output} " + (f"when {self.when}" if self.when else "without when")


@dataclass(frozen=True)
class Cell:
    name: str
    capacitance: dict       # input pin: {"rise": pF, "fall": pF, "source": attributes read}
    functions: dict         # output pin: function as written
    arcs: tuple


def _capacitance(pin, where):
    plain = _number(pin, "capacitance", where, required=False)
    found, sources = {}, []
    for edge in EDGES:
        value = _number(pin, f"{edge}_capacitance", where, required=False)
        if value is not None:
            sources.append(f"{edge}_capacitance")
        elif plain is not None:
            value = plain
            sources.append("capacitance")
        else:
            raise StudyError(f"{where}: neither {edge}_capacitance nor capacitance is given")
        if value <= 0:
            raise StudyError(f"{where}: {sources[-1]} {value!r} is not positive")
        found[edge] = value
    found["source"] = " and ".join(dict.fromkeys(sources))
    return found


def _arc(timing, number, cell, output, inputs, templates):
    where = f"cell {cell} pin {output} timing group {number}"
    related = _text(timing, "related_pin", where)
    if related not in inputs:
        raise StudyError(f"{where}: related_pin {related!r} is not one input pin of the cell")
    kind = _text(timing, "timing_type", where, required=False)
    if kind not in (None, "combinational"):
        raise StudyError(f"{where}: timing_type {kind} is not combinational")
    sense = _text(timing, "timing_sense", where)
    if sense not in SENSES:
        raise StudyError(f"{where}: timing_sense {sense!r} not understood")
    when = _text(timing, "when", where, required=False) or ""
    arc = f"{cell} {related}->{output} (timing group {number}" + (f", when {when})" if when else ")")
    tables = {key: _table(timing, key, templates, arc) for key in TABLES}
    return Arc(related, output, sense, when, tables)


def _cell(library, name):
    group = library.cells.get(name)
    if group is None:
        raise StudyError(f"cell {name} is not in Liberty {library.path}")
    where = f"cell {name}"
    capacitance, functions, outputs = {}, {}, []
    for pin in group.get_groups("pin"):
        pin_name = _name(pin, where)
        if pin_name in capacitance or pin_name in functions:
            raise StudyError(f"{where}: pin {pin_name} is given twice")
        direction = _text(pin, "direction", f"{where} pin {pin_name}")
        if direction == "input":
            capacitance[pin_name] = _capacitance(pin, f"{where} pin {pin_name}")
        elif direction == "output":
            functions[pin_name] = _text(pin, "function", f"{where} pin {pin_name}")
            outputs.append((pin_name, pin))
        else:
            raise StudyError(f"{where} pin {pin_name}: direction {direction!r} is not supported")
    if not outputs:
        raise StudyError(f"{where}: no output pin")
    arcs = []
    for pin_name, pin in outputs:
        timings = pin.get_groups("timing")
        if not timings:
            raise StudyError(f"{where} pin {pin_name}: no timing group")
        for number, timing in enumerate(timings, 1):
            arcs.append(_arc(timing, number, name, pin_name, capacitance, library.templates))
    return Cell(name, capacitance, functions, tuple(arcs))


# ----------------------------------------------------------------------
# Liberty files
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Library:
    path: Path
    cells: dict             # cell name: liberty group
    templates: dict
    thresholds: dict

    def cell(self, name):
        return _cell(self, name)


def read_liberty(path):
    """Parsed Liberty, kept for the run while the file is unchanged."""
    path = Path(path)
    try:
        stat = path.stat()
    except OSError as error:
        raise StudyError(f"Liberty {path} cannot be read: {error.strerror}") from None
    return _read_liberty(path.resolve(), stat.st_mtime_ns, stat.st_size)


@functools.lru_cache(maxsize=8)
def _read_liberty(path, mtime_ns, size):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"Liberty {path} cannot be read: {error}") from None
    try:
        top = parse_liberty(text)
    except LibertyParserError as error:
        line = getattr(error, "line_num", None)
        place = f" at line {line + 1}" if line is not None else ""
        raise StudyError(f"Liberty {path} does not parse{place}") from None
    where = f"Liberty {path}"
    if top.group_name != "library":
        raise StudyError(f"{where}: top group is {top.group_name}, not library")

    # units
    unit = _text(top, "time_unit", where)
    if unit != "1ns":
        raise StudyError(f"{where}: time_unit {unit!r}, expected 1ns")
    load_unit = top.get_attributes("capacitive_load_unit")
    words = [str(_plain(item)).lower() for item in load_unit[0]] if len(load_unit) == 1 else []
    if words not in (["1", "pf"], ["1.0", "pf"]):
        raise StudyError(f"{where}: capacitive_load_unit {load_unit!r}, expected (1,pf)")

    # thresholds
    thresholds = {key: _number(top, key, where) for key in THRESHOLDS}
    derate = _number(top, "slew_derate_from_library", where, required=False)
    thresholds["slew_derate_from_library"] = 1.0 if derate is None else derate

    templates, cells = {}, {}
    for group in top.get_groups("lu_table_template"):
        name = _name(group, where)
        if name in templates:
            raise StudyError(f"{where}: lu_table_template {name} is given twice")
        templates[name] = group
    for group in top.get_groups("cell"):
        name = _name(group, where)
        if name in cells:
            raise StudyError(f"{where}: cell {name} is given twice")
        cells[name] = group
    return Library(path, cells, templates, thresholds)


def same_thresholds(libraries):
    """Fail unless every Liberty measures delay and slew at the same thresholds."""
    first = libraries[0]
    for other in libraries[1:]:
        for key, value in first.thresholds.items():
            if other.thresholds[key] != value:
                raise StudyError(f"{key} is {value:g} in {first.path} but {other.thresholds[key]:g} "
                                 f"in {other.path}, so one's output slew is not the other's input slew")


# ----------------------------------------------------------------------
# composition checks
# ----------------------------------------------------------------------

def check_composition(instances, cells):
    """Every pin connected, each net driven once, and the full adder's functions."""
    drivers = {net: "input" for net in INPUTS}
    for instance in instances:
        cell = cells[instance.cell]
        connected = {pin for pin, _ in instance.inputs}
        for pin in connected - set(cell.capacitance):
            raise StudyError(f"cell {cell.name} has no input pin {pin}")
        for pin in set(cell.capacitance) - connected:
            raise StudyError(f"cell {cell.name}: input pin {pin} is not connected")
        for pin, net in instance.outputs:
            if pin not in cell.functions:
                raise StudyError(f"cell {cell.name} has no output pin {pin}")
            if net in drivers:
                raise StudyError(f"net {net} is driven twice ({drivers[net]} and {cell.name} {pin})")
            drivers[net] = f"{cell.name} {pin}"
    for instance in instances:
        for pin, net in instance.inputs:
            if net not in drivers:
                raise StudyError(f"net {net} at {instance.cell} {pin} has no driver")
    for net in OUTPUTS:
        if net not in drivers:
            raise StudyError(f"output {net} has no driver")

    expressions = {}
    for instance in instances:
        for pin, _ in instance.outputs:
            text = cells[instance.cell].functions[pin]
            try:
                expression = parse_function(text)
            except CharacteriseError as error:
                raise StudyError(f"cell {instance.cell} pin {pin}: {error}") from None
            unknown = expression.pins() - set(cells[instance.cell].capacitance)
            if unknown:
                raise StudyError(f"cell {instance.cell} pin {pin}: function {text} names {sorted(unknown)}, "
                                 f"which are not input pins")
            expressions[(instance.cell, pin)] = expression
    expected = {net: parse_function(text) for net, text in FUNCTIONS.items()}
    for levels in itertools.product((0, 1), repeat=len(INPUTS)):
        state = dict(zip(INPUTS, levels))
        pending = list(instances)
        while pending:
            ready = [i for i in pending if all(net in state for _, net in i.inputs)]
            if not ready:
                raise StudyError(f"the composition has a loop through {', '.join(i.cell for i in pending)}")
            for instance in ready:
                pins = {pin: state[net] for pin, net in instance.inputs}
                for pin, net in instance.outputs:
                    state[net] = expressions[(instance.cell, pin)].value(pins)
                pending.remove(instance)
        for net, text in FUNCTIONS.items():
            if state[net] != expected[net].value(state):
                inputs = ", ".join(f"{name} = {state[name]}" for name in INPUTS)
                raise StudyError(f"the composition gives {net} = {state[net]} at {inputs}, "
                                 f"where {text} is {1 - state[net]}")


# ----------------------------------------------------------------------
# paths
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    cell: str
    arc: Arc
    edge_in: str
    edge_out: str
    slew: float             # input slew, ns
    load: float             # pF
    delay: float            # ns
    transition: float       # output slew, ns


@dataclass(frozen=True)
class TimingPath:
    source: str
    edge: str
    stages: tuple
    sink: str

    @property
    def delay(self):
        return sum(stage.delay for stage in self.stages)

    @property
    def transition(self):
        return self.stages[-1].transition

    @property
    def conditional(self):
        return sum(1 for stage in self.stages if stage.arc.when)

    def describe(self):
        steps = [f"{stage.cell} {stage.arc.output} {stage.edge_out}" for stage in self.stages]
        return " -> ".join([f"{self.source} {self.edge}"] + steps) + f" = {self.sink}"

    def arcs(self):
        return ", ".join(f"{stage.cell} {stage.arc.label()}" for stage in self.stages)


def net_load(net, edge, instances, cells, load):
    """Load on a net for one edge: the grid load at an output, plus the pins it drives."""
    total = load if net in OUTPUTS else 0.0
    for instance in instances:
        for pin, pin_net in instance.inputs:
            if pin_net == net:
                total += cells[instance.cell].capacitance[pin][edge]
    return total


def usable_arcs(cell, default_arcs=False):
    """Timing groups to time through: a group without when is left out where the pin pair
    has conditional groups, unless default_arcs is set.

    The kit's xor2 and xnor2 repeat their slowest conditional group without when and as
    non_unate, so that group would time an input edge with the tables of the other edge."""
    conditional = {(arc.related, arc.output) for arc in cell.arcs if arc.when}
    return tuple(arc for arc in cell.arcs
                 if default_arcs or arc.when or (arc.related, arc.output) not in conditional)


def paths(instances, cells, slew, load, default_arcs=False):
    """Every path, edge and timing group from an input to an output, stage by stage.

    Each path carries its own slews from stage to stage. Graph-based STA keeps only the
    largest slew at each net, so it can read a little longer on the same composition."""
    found = []
    arcs = {name: usable_arcs(cell, default_arcs) for name, cell in cells.items()}

    def walk(source, edge, net, net_edge, net_slew, stages):
        if len(stages) > len(instances):
            raise StudyError(f"the path from {source} passes more stages than there are cells")
        for instance in instances:
            cell = cells[instance.cell]
            outputs = dict(instance.outputs)
            for pin, pin_net in instance.inputs:
                if pin_net != net:
                    continue
                for arc in arcs[cell.name]:
                    if arc.related != pin:
                        continue
                    out_net = outputs[arc.output]
                    for out_edge in SENSES[arc.sense][net_edge]:
                        out_load = net_load(out_net, out_edge, instances, cells, load)
                        try:
                            delay = arc.tables[f"cell_{out_edge}"].at(net_slew, out_load)
                            transition = arc.tables[f"{out_edge}_transition"].at(net_slew, out_load)
                        except StudyError as error:
                            steps = [f"{source} {edge}"]
                            steps += [f"{s.cell} {s.arc.output} {s.edge_out}" for s in stages]
                            steps.append(f"{cell.name} {arc.output} {out_edge}")
                            raise StudyError(f"{' -> '.join(steps)}: {error}") from None
                        stage = Stage(cell.name, arc, net_edge, out_edge, net_slew, out_load,
                                      delay, transition)
                        chain = stages + [stage]
                        if out_net in OUTPUTS:
                            found.append(TimingPath(source, edge, tuple(chain), out_net))
                        walk(source, edge, out_net, out_edge, transition, chain)

    for source in INPUTS:
        for edge in EDGES:
            walk(source, edge, source, edge, slew, [])
    return found


def worst(found, sink=None):
    """Longest path; on a tie the one with the larger slew, then the more conditional arcs."""
    chosen = [path for path in found if sink in (None, path.sink)]
    if not chosen:
        raise StudyError(f"no path reaches {sink or 'an output'}")
    return max(chosen, key=lambda path: (path.delay, path.transition, path.conditional))


# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    paths: tuple
    worst: TimingPath
    outputs: dict           # output net: worst path
    loads: dict             # inner net: {"rise_pf": load, "fall_pf": load, "from": pins and attributes}


def timing(instances, library, slew, load, default_arcs=False):
    cells = {instance.cell: library.cell(instance.cell) for instance in instances}
    check_composition(instances, cells)
    found = tuple(paths(instances, cells, slew, load, default_arcs))
    inner = sorted({net for instance in instances for _, net in instance.outputs} - set(OUTPUTS))
    loads = {}
    for net in inner:
        sources = sorted({f"{cells[i.cell].capacitance[pin]['source']} of {i.cell} {pin}"
                          for i in instances for pin, pin_net in i.inputs if pin_net == net})
        loads[net] = {f"{edge}_pf": net_load(net, edge, instances, cells, load) for edge in EDGES}
        loads[net]["from"] = ", ".join(sources)
    return Timing(found, worst(found), {net: worst(found, net) for net in OUTPUTS}, loads)


def area(instances, lef):
    """LEF area of each cell (SIZE W BY H) and of the whole composition, in um2."""
    cells = {}
    try:
        for instance in instances:
            cells[instance.cell] = lef_area(lef, instance.cell)
    except CharacteriseError as error:
        raise StudyError(str(error)) from None
    return cells, round(sum(cells[instance.cell] for instance in instances), 6)


def grid_point(settings=None):
    """Middle point of the library's own indices."""
    try:
        index = read_settings(settings)["index"]
    except CharacteriseError as error:
        raise StudyError(str(error)) from None
    return index["slew_ns"][len(index["slew_ns"]) // 2], index["load_pf"][len(index["load_pf"]) // 2]


def _path_figures(path):
    return {"delay_ns": path.delay, "slew_ns": path.transition, "path": path.describe(), "arcs": path.arcs()}


def _timing_figures(result):
    return {"worst": _path_figures(result.worst),
            "outputs": {net: _path_figures(path) for net, path in result.outputs.items()},
            "paths": len(result.paths)}


def figures(corners, slew, load, default_arcs=False):
    kit_areas, kit_total = area(KIT_COMPOSITION, kit_lef())
    _, own_total = area(LIBRARY_COMPOSITION, LIBRARY_LEF)
    data = {"grid": {"slew_ns": slew, "load_pf": load},
            "arcs": "every timing group" if default_arcs else "conditional groups where a pin pair has them",
            "area_um2": {"cells": kit_areas, "composition": kit_total, LIBRARY_CELL: own_total,
                         "ratio": own_total / kit_total},
            "sources": {"kit_lef": str(kit_lef()), "library_lef": str(LIBRARY_LEF)},
            "corners": {}}
    for corner in corners:
        kit_library = read_liberty(kit_liberty(corner))
        own_library = read_liberty(library_liberty(corner))
        same_thresholds([kit_library, own_library])
        kit = timing(KIT_COMPOSITION, kit_library, slew, load, default_arcs)
        own = timing(LIBRARY_COMPOSITION, own_library, slew, load, default_arcs)
        data["corners"][corner] = {
            "kit_liberty": str(kit_library.path), "library_liberty": str(own_library.path),
            "inner_loads": kit.loads,
            "composition": _timing_figures(kit), LIBRARY_CELL: _timing_figures(own),
            "ratio": {"delay": own.worst.delay / kit.worst.delay}}
    return data


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------

def report_lines(data):
    rows = [("grid.slew_ns", f"{data['grid']['slew_ns']:g}"),
            ("grid.load_pf", f"{data['grid']['load_pf']:g}"),
            ("arcs", data["arcs"]),
            ("kit_lef", data["sources"]["kit_lef"]),
            ("library_lef", data["sources"]["library_lef"])]
    areas = data["area_um2"]
    rows += [(f"area.{cell}_um2", f"{value:.4f}") for cell, value in areas["cells"].items()]
    rows += [("area.composition_um2", f"{areas['composition']:.4f}"),
             (f"area.{LIBRARY_CELL}_um2", f"{areas[LIBRARY_CELL]:.4f}"),
             (f"area.ratio.{LIBRARY_CELL}_to_composition", f"{areas['ratio']:.3f}")]
    for corner, found in data["corners"].items():
        rows += [(f"{corner}.kit_liberty", found["kit_liberty"]),
                 (f"{corner}.library_liberty", found["library_liberty"])]
        for net, loads in found["inner_loads"].items():
            rows += [(f"{corner}.composition.{net}.load_{edge}_pf", f"{loads[f'{edge}_pf']:.6f}")
                     for edge in EDGES]
            rows.append((f"{corner}.composition.{net}.load_from", loads["from"]))
        for name in ("composition", LIBRARY_CELL):
            result = found[name]
            rows.append((f"{corner}.{name}.paths", str(result["paths"])))
            for label, path in [("worst", result["worst"])] + list(result["outputs"].items()):
                prefix = f"{corner}.{name}.{label}"
                rows += [(f"{prefix}_ns", f"{path['delay_ns']:.4f}"),
                         (f"{prefix}_slew_ns", f"{path['slew_ns']:.4f}"),
                         (f"{prefix}_path", path["path"]),
                         (f"{prefix}_arcs", path["arcs"])]
        rows.append((f"{corner}.delay.ratio.{LIBRARY_CELL}_to_composition", f"{found['ratio']['delay']:.3f}"))
    width = max(len(name) for name, _ in rows)
    return [f"{name:<{width}} = {value}" for name, value in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oxadderdeck.study.composition",
                                     description="Area and worst delay of the kit's full-adder "
                                                 f"composition against {LIBRARY_CELL}.")
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="corner to time (repeatable; both when not given)")
    parser.add_argument("--slew", type=float, metavar="NS", help="input slew of the grid point, ns")
    parser.add_argument("--load", type=float, metavar="PF", help="output load of the grid point, pF")
    parser.add_argument("--default-arcs", action="store_true",
                        help="time through the timing groups without when as well, as OpenSTA does "
                             "with sta_cond_default_arcs_enabled 1")
    parser.add_argument("--json", type=Path, metavar="PATH", help="write the figures to this JSON file")
    args = parser.parse_args(argv)
    if (args.slew is None) != (args.load is None):
        parser.error("--slew and --load are given together")
    try:
        if args.slew is None:
            slew, load = grid_point()
        else:
            slew, load = args.slew, args.load
        if not (slew > 0 and load > 0):
            raise StudyError(f"the grid point needs a positive slew and load, not {slew} ns and {load} pF")
        data = figures(args.corner or list(CORNERS), slew, load, args.default_arcs)
        for line in report_lines(data):
            print(line)
        if args.json:
            args.json.parent.mkdir(parents=True, exist_ok=True)
            args.json.write_text(json.dumps(data, indent=2) + "\n")
    except (StudyError, OSError) as error:
        print(f"composition: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
