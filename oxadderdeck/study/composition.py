# ----------------------------------------------------------------------
# composition.py  area and delay of the kit's full-adder composition
# ----------------------------------------------------------------------

import argparse
import itertools
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from ..characterise import CharacteriseError
from ..characterise.config import lef_area, library_cells, read_settings
from ..characterise.logic import NAME, parse_function, tokens
from ..kit import ROOT, KitError, kit_root, read_toml
from ..liberty_reader import (LibertyError, name_of, number_of, read_library, table_of, templates_of,
                              text_of)
from . import StudyError

CORNERS      = ("typ_1p20V_25C", "slow_1p08V_125C")
INPUTS       = ("A", "B", "CI")
EDGES        = ("rise", "fall")
TABLES       = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SENSES       = {"positive_unate": {"rise": ("rise",), "fall": ("fall",)},
                "negative_unate": {"rise": ("fall",), "fall": ("rise",)},
                "non_unate":      {"rise": ("rise", "fall"), "fall": ("rise", "fall")}}
THRESHOLDS   = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
LIBRARY_LEF  = ROOT / "lef/oxa_cells.lef"
CELL_FOLDER  = ROOT / "cells"


# ----------------------------------------------------------------------
# compositions
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    cell: str
    inputs: tuple           # (pin, net) pairs
    outputs: tuple          # (pin, net) pairs


@dataclass(frozen=True)
class Composition:
    name: str
    instances: tuple
    functions: tuple        # (output net, function of A, B and CI) pairs

    @property
    def outputs(self):
        return tuple(net for net, _ in self.functions)


KIT_COMPOSITION = Composition("composition", (
    Instance("sg13g2_xor2_1",  (("A", "A"), ("B", "B")),                               (("X", "P"),)),
    Instance("sg13g2_xnor2_1", (("A", "P"), ("B", "CI")),                              (("Y", "S_N"),)),
    Instance("sg13g2_a22oi_1", (("A1", "A"), ("A2", "B"), ("B1", "P"), ("B2", "CI")),  (("Y", "CO_N"),)),
), (("S_N", "!(A^B^CI)"), ("CO_N", "!((A&B)|(A&CI)|(B&CI))")))


def library_composition(cell, folder=None):
    """One library cell on the nets A, B and CI, its outputs and functions from its settings."""
    path = Path(folder or CELL_FOLDER) / cell / f"{cell}.toml"
    settings = read_toml(path, f"{cell}: settings", StudyError)
    outputs, functions = settings.get("outputs"), settings.get("function")
    if not isinstance(outputs, list) or not outputs or not isinstance(functions, dict) \
            or sorted(functions) != sorted(outputs):
        raise StudyError(f"{path}: outputs {outputs!r} and the pins of [function] must be the same, "
                         f"one function for each output")
    instance = Instance(cell, tuple((pin, pin) for pin in INPUTS), tuple((pin, pin) for pin in outputs))
    return Composition(cell, (instance,), tuple((pin, functions[pin]) for pin in outputs))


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
# cells
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    when: str               # "" for a timing group without when
    condition: object       # Expression of when, None without when
    tables: dict            # cell_rise, rise_transition, cell_fall, fall_transition

    def label(self):
        return f"{self.related}->{self.output} " + (f"when {self.when}" if self.when else "without when")


@dataclass(frozen=True)
class Cell:
    name: str
    capacitance: dict       # input pin: {"rise": pF, "fall": pF, "source": attributes read}
    functions: dict         # output pin: function as written
    expressions: dict       # output pin: Expression
    arcs: tuple


def _capacitance(pin, where):
    plain = number_of(pin, "capacitance", where, required=False)
    found, sources = {}, []
    for edge in EDGES:
        value = number_of(pin, f"{edge}_capacitance", where, required=False)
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


def _condition(when, related, inputs, where):
    try:
        condition = parse_function(when)
    except CharacteriseError as error:
        raise StudyError(f"{where}: when {when!r} is not understood ({error})") from None
    for name in sorted(condition.pins()):
        if name == related:
            raise StudyError(f"{where}: when {when!r} names the related pin {name}")
        if name not in inputs:
            raise StudyError(f"{where}: when {when!r} names {name}, which is not an input pin")
    return condition


def _arc(timing, number, cell, output, inputs, templates):
    where = f"cell {cell} pin {output} timing group {number}"
    related = text_of(timing, "related_pin", where)
    if related not in inputs:
        raise StudyError(f"{where}: related_pin {related!r} is not one input pin of the cell")
    kind = text_of(timing, "timing_type", where, required=False)
    if kind not in (None, "combinational"):
        raise StudyError(f"{where}: timing_type {kind} is not combinational")
    sense = text_of(timing, "timing_sense", where)
    if sense not in SENSES:
        raise StudyError(f"{where}: timing_sense {sense!r} not understood")
    when = text_of(timing, "when", where, required=False)
    condition = None if when is None else _condition(when, related, inputs, where)
    arc = f"{cell} {related}->{output} (timing group {number}" + (f", when {when})" if when else ")")
    tables = {key: table_of(timing, key, templates, arc) for key in TABLES}
    return Arc(related, output, sense, when or "", condition, tables)


def _cell(library, name):
    group = library.cells.get(name)
    if group is None:
        raise StudyError(f"cell {name} is not in Liberty {library.path}")
    where = f"cell {name}"
    capacitance, functions, outputs = {}, {}, []
    for pin in group.get_groups("pin"):
        pin_name = name_of(pin, where)
        if pin_name in capacitance or pin_name in functions:
            raise StudyError(f"{where}: pin {pin_name} is given twice")
        direction = text_of(pin, "direction", f"{where} pin {pin_name}")
        if direction == "input":
            capacitance[pin_name] = _capacitance(pin, f"{where} pin {pin_name}")
        elif direction == "output":
            functions[pin_name] = text_of(pin, "function", f"{where} pin {pin_name}")
            outputs.append((pin_name, pin))
        else:
            raise StudyError(f"{where} pin {pin_name}: direction {direction!r} is not supported")
    if not outputs:
        raise StudyError(f"{where}: no output pin")

    expressions = {}
    for pin_name, text in functions.items():
        try:
            expressions[pin_name] = parse_function(text)
        except CharacteriseError as error:
            raise StudyError(f"{where} pin {pin_name}: {error}") from None
        unknown = expressions[pin_name].pins() - set(capacitance)
        if unknown:
            raise StudyError(f"{where} pin {pin_name}: function {text} names {sorted(unknown)}, "
                             f"which are not input pins")

    arcs = []
    for pin_name, pin in outputs:
        timings = pin.get_groups("timing")
        if not timings:
            raise StudyError(f"{where} pin {pin_name}: no timing group")
        for number, timing in enumerate(timings, 1):
            arcs.append(_arc(timing, number, name, pin_name, capacitance, library.templates))
    return Cell(name, capacitance, functions, expressions, tuple(arcs))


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
        try:
            return _cell(self, name)
        except LibertyError as error:
            raise StudyError(str(error)) from None


def read_liberty(path):
    try:
        top = read_library(path)
        path = Path(path).resolve()
        where = f"Liberty {path}"
        thresholds = {key: number_of(top, key, where) for key in THRESHOLDS}
        derate = number_of(top, "slew_derate_from_library", where, required=False)
        thresholds["slew_derate_from_library"] = 1.0 if derate is None else derate
        templates = templates_of(top, where)
        cells = {}
        for group in top.get_groups("cell"):
            name = name_of(group, where)
            if name in cells:
                raise StudyError(f"{where}: cell {name} is given twice")
            cells[name] = group
    except LibertyError as error:
        raise StudyError(str(error)) from None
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
# logic
# ----------------------------------------------------------------------

def _order(instances):
    """Instances in an order where every input net is settled before the instance."""
    known, pending, order = set(INPUTS), list(instances), []
    while pending:
        ready = [i for i in pending if all(net in known for _, net in i.inputs)]
        if not ready:
            raise StudyError(f"the composition has a loop through {', '.join(i.cell for i in pending)}")
        for instance in ready:
            order.append(instance)
            known.update(net for _, net in instance.outputs)
            pending.remove(instance)
    return order


def settle(instances, cells, levels):
    """Level of every net for the input levels given."""
    state = dict(levels)
    for instance in _order(instances):
        pins = {pin: state[net] for pin, net in instance.inputs}
        for pin, net in instance.outputs:
            state[net] = cells[instance.cell].expressions[pin].value(pins)
    return state


def check_composition(composition, cells):
    """Every pin connected, each net driven once, and the composition's functions."""
    instances = composition.instances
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
    for net in composition.outputs:
        if net not in drivers:
            raise StudyError(f"output {net} has no driver")

    expected = {}
    for net, text in composition.functions:
        try:
            expected[net] = parse_function(text)
        except CharacteriseError as error:
            raise StudyError(f"{composition.name} {net}: {error}") from None
        unknown = expected[net].pins() - set(INPUTS)
        if unknown:
            raise StudyError(f"{composition.name} {net}: function {text} names {sorted(unknown)}, "
                             f"which are not the inputs {', '.join(INPUTS)}")
    for levels in itertools.product((0, 1), repeat=len(INPUTS)):
        state = settle(instances, cells, dict(zip(INPUTS, levels)))
        for net, text in composition.functions:
            if state[net] != expected[net].value(state):
                inputs = ", ".join(f"{name} = {state[name]}" for name in INPUTS)
                raise StudyError(f"the composition gives {net} = {state[net]} at {inputs}, "
                                 f"where {text} is {1 - state[net]}")


@dataclass(frozen=True)
class Vector:
    source: str
    edge: str
    held: tuple             # (input, level) pairs of the inputs that stay
    before: dict            # net: level
    after: dict             # net: level

    def changes(self, net):
        return self.before[net] != self.after[net]

    def edge_of(self, net):
        return "rise" if self.after[net] else "fall"

    def describe(self):
        return f"{self.source} {self.edge}" + (f" with {held_text(self.held)}" if self.held else "")


def held_text(held):
    words = [f"{name} = {level}" for name, level in held]
    return " and ".join(words) if len(words) < 3 else ", ".join(words[:-1]) + " and " + words[-1]


def vectors(instances, cells):
    """Each edge of each input with every level of the other inputs."""
    used = [net for net in INPUTS if any(net == n for i in instances for _, n in i.inputs)]
    for source in used:
        others = [net for net in used if net != source]
        for levels in itertools.product((0, 1), repeat=len(others)):
            held = tuple(zip(others, levels))
            for edge in EDGES:
                start = 1 if edge == "fall" else 0
                before = settle(instances, cells, {**dict(held), source: start})
                after = settle(instances, cells, {**dict(held), source: 1 - start})
                yield Vector(source, edge, held, before, after)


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
    held: tuple = ()        # (input, level) pairs of the other inputs; () for a path not sensitised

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


@dataclass(frozen=True)
class Arrival:
    stages: tuple
    time: float             # ns after the input edge
    slew: float             # ns


def net_load(net, edge, instances, cells, load, outputs):
    """Load on a net for one edge: the grid load at an output, plus the pins it drives."""
    total = load if net in outputs else 0.0
    for instance in instances:
        for pin, pin_net in instance.inputs:
            if pin_net == net:
                total += cells[instance.cell].capacitance[pin][edge]
    return total


def _stage(cell, arc, edge_in, edge_out, slew, load, source, edge, stages):
    try:
        delay = arc.tables[f"cell_{edge_out}"].at(slew, load)
        transition = arc.tables[f"{edge_out}_transition"].at(slew, load)
    except LibertyError as error:
        steps = [f"{source} {edge}"] + [f"{s.cell} {s.arc.output} {s.edge_out}" for s in stages]
        steps.append(f"{cell.name} {arc.output} {edge_out}")
        raise StudyError(f"{' -> '.join(steps)}: {error}") from None
    return Stage(cell.name, arc, edge_in, edge_out, slew, load, delay, transition)


def usable_arcs(cell, default_arcs=False):
    """Timing groups to time through: a group without when is left out where the pin pair
    has conditional groups, unless default_arcs is set.

    The kit's xor2 and xnor2 repeat their slowest conditional group without when and as
    non_unate, so that group would time an input edge with the tables of the other edge."""
    conditional = {(arc.related, arc.output) for arc in cell.arcs if arc.when}
    return tuple(arc for arc in cell.arcs
                 if default_arcs or arc.when or (arc.related, arc.output) not in conditional)


def structural_paths(composition, cells, slew, load, default_arcs=False):
    """Every chain of timing groups from an input to an output, whether or not its side
    pins can hold its when conditions together; kept to show what sensitisation removes."""
    instances, outputs = composition.instances, composition.outputs
    found = []
    arcs = {name: usable_arcs(cell, default_arcs) for name, cell in cells.items()}

    def walk(source, edge, net, net_edge, net_slew, stages):
        if len(stages) > len(instances):
            raise StudyError(f"the path from {source} passes more stages than there are cells")
        for instance in instances:
            cell = cells[instance.cell]
            pins = dict(instance.outputs)
            for pin, pin_net in instance.inputs:
                if pin_net != net:
                    continue
                for arc in arcs[cell.name]:
                    if arc.related != pin:
                        continue
                    out_net = pins[arc.output]
                    for out_edge in SENSES[arc.sense][net_edge]:
                        out_load = net_load(out_net, out_edge, instances, cells, load, outputs)
                        stage = _stage(cell, arc, net_edge, out_edge, net_slew, out_load, source, edge,
                                       stages)
                        chain = stages + [stage]
                        if out_net in outputs:
                            found.append(TimingPath(source, edge, tuple(chain), out_net))
                        walk(source, edge, out_net, out_edge, stage.transition, chain)

    for source in INPUTS:
        for edge in EDGES:
            walk(source, edge, source, edge, slew, [])
    return found


def _side_levels(instance, pin, time, vector, arrivals):
    """Levels the other pins can hold when `pin` switches at `time`. A side net that switches
    in the same vector holds its new level if every arrival at it is earlier, its old level if
    every arrival is later, and either where they overlap."""
    choices = []
    for side, net in instance.inputs:
        if side == pin:
            continue
        if not vector.changes(net):
            levels = [vector.before[net]]
        elif all(arrival.time < time for arrival in arrivals[net]):
            levels = [vector.after[net]]
        elif all(arrival.time > time for arrival in arrivals[net]):
            levels = [vector.before[net]]
        else:
            levels = [vector.before[net], vector.after[net]]
        choices.append([(side, level) for level in levels])
    for combination in itertools.product(*choices):
        yield dict(combination)


def _sensitised_arcs(cell, pin, output, side, vector, net_in, net_out, default_arcs):
    """Timing groups of pin to output that time this edge with the side levels given.

    The edge must switch the cell's own function towards the output's new level. Among the
    conditional groups of the pin pair those whose when holds are taken, and the group
    without when only where none holds (or always, with default_arcs)."""
    function = cell.expressions[output]
    old = function.value({**side, pin: vector.before[net_in]})
    new = function.value({**side, pin: vector.after[net_in]})
    if old == new or new != vector.after[net_out]:
        return []
    pair = [arc for arc in cell.arcs if arc.related == pin and arc.output == output]
    holding = [arc for arc in pair if arc.condition is not None and arc.condition.value(side)]
    default = [arc for arc in pair if arc.condition is None]
    chosen = holding + default if default_arcs else holding or default
    edge_in, edge_out = vector.edge_of(net_in), vector.edge_of(net_out)
    for arc in chosen:
        if edge_out not in SENSES[arc.sense][edge_in]:
            levels = ", ".join(f"{name} = {level}" for name, level in sorted(side.items()))
            raise StudyError(f"cell {cell.name} {arc.label()} is {arc.sense}, but its function makes "
                             f"{output} {edge_out} as {pin} goes {edge_in} with {levels}")
    return chosen


def paths(composition, cells, slew, load, default_arcs=False):
    """Every path an input edge takes to an output with the other inputs held, each stage
    sensitised by the levels of the vector's nets before and after the edge.

    Each path carries its own slews from stage to stage. Graph-based STA keeps only the
    largest slew at each net, so it can read a little longer on the same composition."""
    instances, outputs = composition.instances, composition.outputs
    order = _order(instances)
    found = []
    for vector in vectors(instances, cells):
        arrivals = {vector.source: [Arrival((), 0.0, slew)]}
        for instance in order:
            cell = cells[instance.cell]
            for output, out_net in instance.outputs:
                if not vector.changes(out_net):
                    continue
                edge_out = vector.edge_of(out_net)
                load_out = net_load(out_net, edge_out, instances, cells, load, outputs)
                reached = []
                for pin, net in instance.inputs:
                    if not vector.changes(net):
                        continue
                    for arrival in arrivals[net]:
                        arcs = []
                        for side in _side_levels(instance, pin, arrival.time, vector, arrivals):
                            for arc in _sensitised_arcs(cell, pin, output, side, vector, net, out_net,
                                                        default_arcs):
                                if all(arc is not other for other in arcs):
                                    arcs.append(arc)
                        for arc in arcs:
                            stage = _stage(cell, arc, vector.edge_of(net), edge_out, arrival.slew, load_out,
                                           vector.source, vector.edge, arrival.stages)
                            reached.append(Arrival(arrival.stages + (stage,), arrival.time + stage.delay,
                                                   stage.transition))
                if not reached:
                    raise StudyError(f"{vector.describe()}: {out_net} goes {edge_out} at {cell.name} "
                                     f"{output}, but no timing group of the cell times that edge with "
                                     f"the levels its other pins hold")
                arrivals[out_net] = reached
        for net in outputs:
            for arrival in arrivals.get(net, []):
                found.append(TimingPath(vector.source, vector.edge, arrival.stages, net, vector.held))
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
    structural: TimingPath  # worst path without sensitisation


def timing(composition, library, slew, load, default_arcs=False):
    instances, outputs = composition.instances, composition.outputs
    cells = {instance.cell: library.cell(instance.cell) for instance in instances}
    check_composition(composition, cells)
    found = tuple(paths(composition, cells, slew, load, default_arcs))
    structural = structural_paths(composition, cells, slew, load, default_arcs)
    inner = sorted({net for instance in instances for _, net in instance.outputs} - set(outputs))
    loads = {}
    for net in inner:
        sources = sorted({f"{cells[i.cell].capacitance[pin]['source']} of {i.cell} {pin}"
                          for i in instances for pin, pin_net in i.inputs if pin_net == net})
        loads[net] = {f"{edge}_pf": net_load(net, edge, instances, cells, load, outputs) for edge in EDGES}
        loads[net]["from"] = ", ".join(sources)
    return Timing(found, worst(found), {net: worst(found, net) for net in outputs}, loads, worst(structural))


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


def signoff_cells():
    try:
        return library_cells()
    except CharacteriseError as error:
        raise StudyError(str(error)) from None


def full_adders(cells, folder=None):
    """The cells whose settings give functions of exactly A, B and CI."""
    found = []
    for cell in cells:
        path = Path(folder or CELL_FOLDER) / cell / f"{cell}.toml"
        functions = read_toml(path, f"{cell}: settings", StudyError).get("function")
        if not isinstance(functions, dict) or not functions:
            raise StudyError(f"{path}: no [function]")
        try:
            names = {word for text in functions.values() for word in tokens(text) if NAME.fullmatch(word)}
        except CharacteriseError as error:
            raise StudyError(f"{path}: {error}") from None
        if names == set(INPUTS):
            found.append(cell)
    return found


def _path_figures(path):
    return {"delay_ns": path.delay, "slew_ns": path.transition, "path": path.describe(),
            "held": held_text(path.held), "arcs": path.arcs()}


def _timing_figures(result):
    return {"worst": _path_figures(result.worst),
            "outputs": {net: _path_figures(path) for net, path in result.outputs.items()},
            "paths": len(result.paths),
            "structural": {key: value for key, value in _path_figures(result.structural).items()
                           if key != "held"}}


def figures(corners, slew, load, cells=None, default_arcs=False):
    """Figures of the kit composition and of each library cell named (the sign-off
    configuration's full adders when none are given; an empty list times the composition alone)."""
    cells = full_adders(signoff_cells()) if cells is None else list(cells)
    compositions = [library_composition(cell) for cell in cells]
    kit_areas, kit_total = area(KIT_COMPOSITION.instances, kit_lef())
    own_areas = {c.name: area(c.instances, LIBRARY_LEF)[1] for c in compositions}
    data = {"grid": {"slew_ns": slew, "load_pf": load},
            "arcs": "every timing group" if default_arcs else "conditional groups where a pin pair has them",
            "area_um2": {"cells": kit_areas, "composition": kit_total, "library": own_areas,
                         "ratio": {cell: value / kit_total for cell, value in own_areas.items()}},
            "sources": {"kit_lef": str(kit_lef()), "library_lef": str(LIBRARY_LEF)},
            "corners": {}}
    for corner in corners:
        kit_library = read_liberty(kit_liberty(corner))
        own_library = read_liberty(library_liberty(corner)) if compositions else None
        same_thresholds([kit_library] + ([own_library] if own_library else []))
        kit = timing(KIT_COMPOSITION, kit_library, slew, load, default_arcs)
        found = {"kit_liberty": str(kit_library.path), "thresholds": dict(kit_library.thresholds),
                 "inner_loads": kit.loads, "composition": _timing_figures(kit), "cells": {}, "ratio": {}}
        if own_library:
            found["library_liberty"] = str(own_library.path)
        for composition in compositions:
            own = timing(composition, own_library, slew, load, default_arcs)
            found["cells"][composition.name] = _timing_figures(own)
            found["ratio"][composition.name] = own.worst.delay / kit.worst.delay
        data["corners"][corner] = found
    return data


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------

def _path_rows(prefix, path):
    rows = [(f"{prefix}_ns", f"{path['delay_ns']:.4f}"),
            (f"{prefix}_slew_ns", f"{path['slew_ns']:.4f}"),
            (f"{prefix}_path", path["path"])]
    if "held" in path:
        rows.append((f"{prefix}_held", path["held"]))
    return rows + [(f"{prefix}_arcs", path["arcs"])]


def report_lines(data):
    rows = [("grid.slew_ns", f"{data['grid']['slew_ns']:g}"),
            ("grid.load_pf", f"{data['grid']['load_pf']:g}"),
            ("arcs", data["arcs"]),
            ("kit_lef", data["sources"]["kit_lef"]),
            ("library_lef", data["sources"]["library_lef"])]
    areas = data["area_um2"]
    rows += [(f"area.{cell}_um2", f"{value:.4f}") for cell, value in areas["cells"].items()]
    rows.append(("area.composition_um2", f"{areas['composition']:.4f}"))
    for cell, value in areas["library"].items():
        rows += [(f"area.{cell}_um2", f"{value:.4f}"),
                 (f"area.ratio.{cell}_to_composition", f"{areas['ratio'][cell]:.3f}")]
    for corner, found in data["corners"].items():
        rows.append((f"{corner}.kit_liberty", found["kit_liberty"]))
        if "library_liberty" in found:
            rows.append((f"{corner}.library_liberty", found["library_liberty"]))
        for net, loads in found["inner_loads"].items():
            rows += [(f"{corner}.composition.{net}.load_{edge}_pf", f"{loads[f'{edge}_pf']:.6f}")
                     for edge in EDGES]
            rows.append((f"{corner}.composition.{net}.load_from", loads["from"]))
        for name, result in [("composition", found["composition"])] + list(found["cells"].items()):
            rows.append((f"{corner}.{name}.paths", str(result["paths"])))
            for label, path in [("worst", result["worst"])] + list(result["outputs"].items()):
                rows += _path_rows(f"{corner}.{name}.{label}", path)
            rows += _path_rows(f"{corner}.{name}.structural_worst", result["structural"])
        rows += [(f"{corner}.delay.ratio.{cell}_to_composition", f"{value:.3f}")
                 for cell, value in found["ratio"].items()]
    width = max(len(name) for name, _ in rows)
    return [f"{name:<{width}} = {value}" for name, value in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oxadderdeck.study.composition",
                                     description="Area and worst delay of the kit's full-adder "
                                                 "composition against the library's cells.")
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="corner to time (repeatable; both when not given)")
    parser.add_argument("--cell", action="append", metavar="NAME",
                        help="library cell to time (repeatable; the sign-off configuration's cells "
                             "when not given)")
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
        data = figures(args.corner or list(CORNERS), slew, load, args.cell, args.default_arcs)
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
