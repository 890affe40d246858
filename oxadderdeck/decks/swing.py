# ----------------------------------------------------------------------
# swing.py  switch-level levels and threshold drops of a cell
# ----------------------------------------------------------------------

import argparse
import json
import re
import sys
import traceback
from collections import defaultdict, namedtuple
from pathlib import Path

# KLayout runs this file as a script with its own folder on the path, so the package root is
# added to reach the project's modules.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db
import klayout.rdb as rdb

from oxadderdeck.kit import ROOT, read_toml

MODELS      = {"SG13_LV_NMOS": "n", "SG13_LV_PMOS": "p"}
SUPPLIES    = {"VDD": "1", "VSS": "0"}
MOST_INPUTS = 6
MOST_STORED = 6
NAME        = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
STATEMENTS  = (".subckt", ".ends", ".end")

PASS  = 0
FAIL  = 1
ERROR = 2

RULES = {
    "SW.pin":   "An output pin must be strong (0 drops) in every vector.",
    "SW.gate":  "A net that reaches a gate or a pin must have a determined level of at most 1 drop.",
    "SW.both":  "A net other than the supplies and inputs must not be driven to both levels.",
    "SW.float": "A net that reaches a gate or a pin must not float.",
    "SW.hold":  "A loop that no input reaches must hold each stored value.",
    "SW.loops": f"A vector must need values for at most {MOST_STORED} loop nets to be evaluated.",
}
LIMITS = {
    "SW.gate":  "a determined level of 1 drop",
    "SW.both":  "one level",
    "SW.float": "a level from a supply or an input",
}
LISTINGS = {
    "SW.weak":  "Nets at a weak level (1 drop or more), by level, drops and vector.",
    "SW.leak":  "Devices off through a weak gate level of their off sense, by vector.",
    "SW.fight": "Loop nets resolved to the driven level over a loop level of more drops, by vector.",
}

Level      = namedtuple("Level", "level drops")
Transistor = namedtuple("Transistor", "name kind drain gate source")
Cell       = namedtuple("Cell", "name netlist ports inputs outputs transistors three_state")
Case       = namedtuple("Case", "stored levels settled lost fights beyond")
Fight      = namedtuple("Fight", "net winner loser devices resolved stored")

UNKNOWN = Level("X", None)
FLOAT   = Level("Z", None)
BOTH    = Level("both", None)


class SwingError(Exception):
    pass


class LoopLimit(Exception):
    """More loop nets of one vector than MOST_STORED need values; the nets in the order given."""

    def __init__(self, nets):
        super().__init__(" ".join(nets))
        self.nets = nets


# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------

class Reader(db.NetlistSpiceReaderDelegate):
    """Kit MOS lines as four-terminal devices, wiring capacitors dropped, all else refused."""

    problem = None

    def wants_subcircuit(self, name):
        return name.upper() in MODELS

    def control_statement(self, line):
        self.refuse(f"statement not understood: {line.strip()}")

    def element(self, circuit, element, name, model, value, nets, params):
        if element == "C" and len(nets) == 2:
            return True
        label = f"{element}{name}"
        if element not in ("X", "M") or model.upper() not in MODELS:
            kind = f" ({model})" if model and element in ("X", "M") else ""
            self.refuse(f"{label}{kind} is no sg13_lv_nmos or sg13_lv_pmos")
        if len(nets) != 4:
            self.refuse(f"{label}: {len(nets)} nets, where a MOS has four (drain, gate, source, bulk)")
        netlist = circuit.netlist()
        kind = netlist.device_class_by_name(model.upper())
        if kind is None:
            kind = db.DeviceClassMOS4Transistor()
            kind.name = model.upper()
            netlist.add(kind)
        device = circuit.create_device(kind, label)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        return True

    def refuse(self, message):
        self.problem = message
        raise ValueError(message)


def statements(path):
    """Dot statements other than .subckt, .ends and .end refused, with their line."""
    # The file is scanned before KLayout reads it, because KLayout acts on .global, .lib,
    # .include, .param, .options and .model without asking the delegate (.global adds a port).
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if words and words[0].startswith(".") and words[0].lower() not in STATEMENTS:
            raise SwingError(f"{path}, line {number}: statement not understood: {line.strip()}")


def read_netlist(path, name):
    """Ports and transistors of one subcircuit, names in upper case as KLayout reads them."""
    path = Path(path)
    if not path.is_file():
        raise SwingError(f"extracted netlist not found: {path}")
    statements(path)
    reader  = Reader()
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(reader))
    except RuntimeError as error:
        line  = re.search(r"line (\d+)", str(error))
        where = f"{path}, line {line.group(1)}" if line else str(path)
        raise SwingError(f"{where}: {reader.problem or str(error).splitlines()[0]}") from None

    circuit = netlist.circuit_by_name(name.upper())
    if circuit is None:
        raise SwingError(f"{path}: no subcircuit {name}")
    for call in circuit.each_subcircuit():
        raise SwingError(f"{path}: X{call.name} calls subcircuit {call.circuit_ref().name}, which is "
                         f"no sg13_lv_nmos or sg13_lv_pmos")

    ports = [pin.name() for pin in circuit.each_pin()]
    transistors = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(terminal) for terminal in ("D", "G", "S")]
        if any(net is None for net in nets):
            raise SwingError(f"{path}: {device.name}: a terminal is not connected")
        transistors.append(Transistor(device.name, MODELS[device.device_class().name],
                                      *(net.name for net in nets)))
    if not transistors:
        raise SwingError(f"{path}: subcircuit {name} has no devices")
    return ports, transistors


# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

def read_outputs(path, ports):
    settings = read_toml(path, "cell settings", SwingError)
    outputs = settings.get("outputs")
    if outputs is None:
        raise SwingError(f"{path}: no outputs setting")
    if not isinstance(outputs, list) or not outputs or not all(isinstance(pin, str) for pin in outputs):
        raise SwingError(f"{path}: outputs must be a list of pin names")
    outputs = [pin.upper() for pin in outputs]
    for pin in outputs:
        if pin not in ports or pin in SUPPLIES:
            raise SwingError(f"{path}: output {pin} is no signal port of the netlist "
                             f"({', '.join(ports)})")
    if len(set(outputs)) != len(outputs):
        raise SwingError(f"{path}: an output is named twice")

    # An output left out of outputs would be driven as an input, so the function table's outputs
    # must be the same pins.
    function = settings.get("function")
    if function is not None:
        if not isinstance(function, dict):
            raise SwingError(f"{path}: function must be a table of output pins")
        named = sorted(pin.upper() for pin in function)
        if named != sorted(outputs):
            raise SwingError(f"{path}: outputs {', '.join(outputs)} differ from the pins of the "
                             f"function table ({', '.join(named) or 'none'})")
    return outputs


def read_three_state(path, name, outputs, inputs):
    """Enable expressions of the cell's three-state outputs, by output pin."""
    # The Liberty parser lives in the project's venv, not in KLayout's own Python.
    try:
        from oxadderdeck.characterise import CharacteriseError
        from oxadderdeck.characterise.logic import parse_function
        from oxadderdeck.liberty_reader import LibertyError, name_of, read_library, text_of
    except ImportError as error:
        raise SwingError(f"Liberty {path} needs the project's venv ({error})") from None

    try:
        top = read_library(path)
        cells = [group for group in top.get_groups("cell") if name_of(group, f"Liberty {path}") == name]
        if len(cells) != 1:
            raise SwingError(f"Liberty {path}: {len(cells)} cells named {name}")
        found = {}
        for pin in cells[0].get_groups("pin"):
            pin_name = name_of(pin, f"Liberty {path}: cell {name}")
            text = text_of(pin, "three_state", f"Liberty {path}: {name}/{pin_name}", required=False)
            if text is None:
                continue
            if pin_name.upper() not in outputs:
                raise SwingError(f"Liberty {path}: {name}/{pin_name} is three-state but no output")
            expression = parse_function(text)
            strangers = sorted(pin.upper() for pin in expression.pins() if pin.upper() not in inputs)
            if strangers:
                raise SwingError(f"Liberty {path}: {name}/{pin_name}: three_state {text!r} names "
                                 f"{', '.join(strangers)}, which are no inputs")
            found[pin_name.upper()] = (text, expression)
    except (LibertyError, CharacteriseError) as error:
        raise SwingError(str(error)) from None
    return found


def load_cell(name, extracted, settings, liberty=None):
    if not NAME.fullmatch(name):
        raise SwingError(f"cell name {name!r} not understood")
    netlist = Path(extracted) / f"{name}.spice"
    ports, transistors = read_netlist(netlist, name)
    for supply in SUPPLIES:
        if supply not in ports:
            raise SwingError(f"{netlist}: {name} has no port {supply}")
    outputs = read_outputs(Path(settings) / name / f"{name}.toml", ports)
    inputs = [pin for pin in ports if pin not in SUPPLIES and pin not in outputs]
    if len(inputs) > MOST_INPUTS:
        raise SwingError(f"{netlist}: {name} has {len(inputs)} inputs ({' '.join(inputs)}), and the "
                         f"rule takes at most {MOST_INPUTS}")
    three_state = read_three_state(liberty, name, outputs, inputs) if liberty else {}
    return Cell(name, netlist, ports, inputs, outputs, transistors, three_state)


# ----------------------------------------------------------------------
# switch level
# ----------------------------------------------------------------------

def conduction(kind, gate):
    """("on", gate drops), "off", "leak" (off through a weak gate level) or "X"."""
    if gate.level not in ("1", "0") or gate.drops >= 2:
        return "X"
    if (gate.level == "1") == (kind == "n"):
        return ("on", gate.drops)
    return "leak" if gate.drops else "off"


def resolve(definite_one, definite_zero, maybe_one, maybe_zero):
    if maybe_one and maybe_zero:
        return BOTH if definite_one is not None and definite_zero is not None else UNKNOWN
    if maybe_one:
        return Level("1", definite_one) if definite_one is not None else UNKNOWN
    if maybe_zero:
        return Level("0", definite_zero) if definite_zero is not None else UNKNOWN
    return FLOAT


class Switches:
    """One cell's transistors as switches that pass levels with a count of drops."""

    def __init__(self, cell):
        self.cell   = cell
        self.fixed  = set(SUPPLIES) | set(cell.inputs)
        found       = {net for t in cell.transistors for net in (t.drain, t.gate, t.source)}
        self.nets   = sorted((found | set(cell.outputs)) - self.fixed)
        self.gates  = {t.gate for t in cell.transistors} - self.fixed
        self.judged = sorted(self.gates | set(cell.outputs))
        self.diodes = {t.name for t in cell.transistors
                       if t.drain != t.source and t.gate in (t.drain, t.source)}
        self.loops  = self.loop_nets()

        # A chain of gates settles in at most one round a net. A loop whose values still change
        # after twice that is not settled, and its nets that changed within the window are X.
        self.rounds = 4 * len(self.nets) + 8
        self.window = 2 * len(self.nets) + 4

    def loop_nets(self):
        """Gate nets whose devices lead back to themselves through other gates."""
        parent = {net: net for net in self.nets}

        def find(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for t in self.cell.transistors:
            if t.drain not in self.fixed and t.source not in self.fixed:
                parent[find(t.drain)] = find(t.source)

        follows  = defaultdict(set)
        gates_in = defaultdict(set)
        for t in self.cell.transistors:
            if t.name in self.diodes or t.gate in self.fixed:
                continue
            for end in (t.drain, t.source):
                if end not in self.fixed:
                    follows[t.gate].add(find(end))
        for gate in follows:
            gates_in[find(gate)].add(gate)

        loops = []
        for gate in sorted(follows):
            seen, todo = set(), list(follows[gate])
            while todo:
                group = todo.pop()
                if group not in seen:
                    seen.add(group)
                    todo.extend(group_after for inner in gates_in[group] for group_after in follows[inner])
            if find(gate) in seen:
                loops.append(gate)
        return loops

    # paths

    def edges(self, level, states, maybe):
        """Directed steps (from, to, least drops, drops added, device) that pass the level."""
        found = []
        for t in self.cell.transistors:
            if t.drain == t.source:
                continue
            lossy = (level == "1") == (t.kind == "n")

            # A diode-connected NMOS passes a 1 away from its gate and a 0 towards it, a PMOS the
            # reverse, each one threshold below the level it starts from.
            if t.name in self.diodes:
                inner = t.gate
                outer = t.source if t.gate == t.drain else t.drain
                start, end = (inner, outer) if lossy else (outer, inner)
                found.append((start, end, 0, 1, t.name))
                continue

            state = states[t.name]
            if isinstance(state, tuple):
                least = state[1] + 1 if lossy else 0
            elif state == "X" and maybe:
                least = 0
            else:
                continue
            found.append((t.drain, t.source, least, 0, t.name))
            found.append((t.source, t.drain, least, 0, t.name))
        return found

    def reach(self, level, levels, states, maybe):
        """Fewest drops at which the level reaches each net, from the supplies and inputs."""
        best = {net: value.drops for net, value in levels.items()
                if net in self.fixed and value.level == level}
        steps = self.edges(level, states, maybe)
        for _ in range(len(self.nets) + 1):
            changed = False
            for start, end, least, added, _ in steps:
                if start in best and end not in self.fixed:
                    drops = max(best[start] + added, least)
                    if drops < best.get(end, drops + 1):
                        best[end] = drops
                        changed = True
            if not changed:
                return best
        raise SwingError(f"{self.cell.name}: path search did not end within {len(self.nets) + 1} passes")

    def carriers(self, level, levels, states, net, maybe=False):
        """Devices on the paths of fewest drops, then fewest devices, that bring the level to the net."""
        best  = {start: (value.drops, 0) for start, value in levels.items()
                 if start in self.fixed and value.level == level}
        steps = self.edges(level, states, maybe)

        def label(start, least, added):
            return max(best[start][0] + added, least), best[start][1] + 1

        for _ in range(len(self.nets) + 1):
            changed = False
            for start, end, least, added, _ in steps:
                if start not in best or end in self.fixed:
                    continue
                found = label(start, least, added)
                if end not in best or found < best[end]:
                    best[end] = found
                    changed = True
            if not changed:
                break
        else:
            raise SwingError(f"{self.cell.name}: path search did not end within {len(self.nets) + 1} passes")

        devices, todo = set(), [net] if net in best else []
        while todo:
            end = todo.pop()
            for start, step_end, least, added, name in steps:
                if step_end == end and start in best and label(start, least, added) == best[end]:
                    devices.add(name)
                    if start not in self.fixed:
                        todo.append(start)
        return sorted(devices, key=natural)

    # rounds

    def states(self, levels, pinned):
        return {t.name: conduction(t.kind, pinned.get(t.gate, levels[t.gate]))
                for t in self.cell.transistors if t.name not in self.diodes}

    def step(self, levels, pinned):
        states = self.states(levels, pinned)
        one, zero             = (self.reach(level, levels, states, False) for level in "10")
        maybe_one, maybe_zero = (self.reach(level, levels, states, True) for level in "10")
        new = {net: value for net, value in levels.items() if net in self.fixed}
        for net in self.nets:
            new[net] = resolve(one.get(net), zero.get(net), net in maybe_one, net in maybe_zero)
        return new

    def settle(self, start, pinned):
        """Rounds to a fixed point, at most self.rounds; nets still changing are X."""
        levels  = dict(start)
        history = [levels]
        for _ in range(self.rounds):
            new = self.step(levels, pinned)
            if new == levels:
                return levels, True
            levels = new
            history.append(new)
        for net in self.nets:
            if len({past[net] for past in history[-self.window:]}) > 1:
                levels[net] = UNKNOWN
        return levels, False

    def driven(self, levels, pinned):
        """Nets that a path of on devices joins to a supply or an input, with the fewest drops."""
        states = self.states(levels, pinned)
        found  = {}
        for level in "10":
            for net, drops in self.reach(level, levels, states, False).items():
                found[net] = min(drops, found.get(net, drops))
        return found

    def vector(self, bits):
        """Every case of one vector: one, or one for each combination of stored values."""
        start = dict((net, Level(level, 0)) for net, level in SUPPLIES.items())
        start.update((pin, Level(bit, 0)) for pin, bit in zip(self.cell.inputs, bits))
        start.update((net, UNKNOWN) for net in self.nets)
        levels, settled = self.settle(start, {})
        try:
            return self.cases(levels, settled, {}, [])
        except LoopLimit as limit:
            return [Case({}, levels, settled, [], (), limit.nets)]

    def cases(self, levels, settled, pinned, stored, fights=()):
        # A loop net left at X is given each value in turn on the gates it drives, the rest
        # settles, and then the value is let go. A net that no input reaches must hold both
        # values. Of a net that an input reaches, only a value that holds can occur, and the other
        # value must reach it with more drops than the driven level. Such nets are taken first,
        # the most strongly driven first, so that no stored value is given to a net beyond them.
        open_loops = [net for net in self.loops if net not in pinned and levels[net].level == "X"]
        if not settled or not open_loops:
            return [self.release(levels, settled, pinned, stored, fights)]

        driven = self.driven(levels, pinned)
        net    = min(open_loops, key=lambda net: (net not in driven, driven.get(net, 0)))
        if len(pinned) == MOST_STORED:
            raise LoopLimit([*pinned, net])

        def branches(kept):
            trials, found = {}, {}
            for value in "01":
                held = {**pinned, net: Level(value, 0)}
                trials[value] = self.settle(levels, held)
                found[value]  = self.cases(*trials[value], held, kept, fights)
            return trials, found

        if net in driven:
            trials, found = branches(stored)
            holding = [value for value in "01" if all(net not in case.lost for case in found[value])]
            if len(holding) == 1:
                won, lost = holding[0], "1" if holding[0] == "0" else "0"
                context = {name: pinned[name].level for name in stored}
                fight   = self.fight(net, lost, trials[lost][0], {**pinned, net: Level(lost, 0)}, context)
                if fight is None:
                    return found[won]
                if fight.resolved:
                    return [case._replace(fights=case.fights + (fight,)) for case in found[won]]
                # The nets that the fought net gates are left at X rather than given stored values.
                forced = {**pinned, net: BOTH}
                return [self.release(*self.settle(levels, forced), forced, stored, fights + (fight,))]
        _, found = branches(stored + [net])
        return found["0"] + found["1"]

    def release(self, levels, settled, pinned, stored, fights):
        """The case at the end of one branch, its stored values let go."""
        if not pinned:
            return Case({}, levels, settled, [], fights, ())

        # A net whose loop did not lose its fight stays driven to both levels.
        forced = {net: value for net, value in pinned.items() if value == BOTH}
        released, done = self.settle(levels, forced)
        released.update(forced)
        lost = [net for net, value in pinned.items() if value != BOTH and released[net].level != value.level]
        return Case({net: pinned[net].level for net in stored}, released, done, lost, fights, ())

    def fight(self, net, lost, levels, pinned, stored):
        """The two levels at a net while its losing value is held on its gates, or None where
        the losing value can't reach the net."""
        # A level that reaches the net only through undetermined devices has no drop count, and
        # such a fight is never resolved.
        states = self.states(levels, pinned)
        if net not in self.reach(lost, levels, states, True):
            return None
        won     = "1" if lost == "0" else "0"
        reached = {level: self.reach(level, levels, states, False).get(net) for level in "01"}
        winner  = Level(won, reached[won])
        loser   = Level(lost, reached[lost])
        devices = self.carriers(lost, levels, states, net, loser.drops is None)
        resolved = None not in reached.values() and loser.drops > winner.drops
        return Fight(net, winner, loser, devices, resolved, stored)


# ----------------------------------------------------------------------
# judgement
# ----------------------------------------------------------------------

def spoken(value):
    if value.level == "X":
        return "undetermined (X, no drop count)"
    if value.level == "Z":
        return "floating (Z, no drop count)"
    if value.level == "both":
        return "driven to both levels (no drop count)"
    return f"a {strength(value)}"


def strength(value):
    """A binary level in words, as "weak 1 (1 drop)"."""
    if value.drops is None:
        return f"{value.level} of undetermined drops"
    word = {0: "strong", 1: "weak"}.get(value.drops, "doubly weak")
    return f"{word} {value.level} ({value.drops} drop{'' if value.drops == 1 else 's'})"


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def role(net, switches):
    places = [word for word, member in (("gate", net in switches.gates),
                                        ("pin", net in switches.cell.outputs)) if member]
    return " and ".join(places) or "sources and drains only"


def enabled(cell, pin, bits):
    if pin not in cell.three_state:
        return True
    _, expression = cell.three_state[pin]
    state = {}
    for name in expression.pins():
        state[name] = int(bits[cell.inputs.index(name.upper())])
    return not expression.value(state)


def judge_case(cell, switches, bits, case):
    """Findings of one case of one vector, as (rule, net, level) triples."""
    if case.beyond:
        return [("SW.loops", case.beyond[-1], UNKNOWN)]
    found = []
    for net in switches.nets:
        if net in cell.outputs and not enabled(cell, net, bits):
            continue
        value  = case.levels[net]
        judged = net in switches.judged
        if net in cell.outputs and value.level in ("1", "0") and value.drops >= 1:
            found.append(("SW.pin", net, value))
        if judged and (value.level == "X" or (value.level in ("1", "0") and value.drops >= 2)):
            found.append(("SW.gate", net, value))
        elif value.level == "both":
            found.append(("SW.both", net, value))
        elif judged and value.level == "Z":
            found.append(("SW.float", net, value))
    for net in case.lost:
        if net in case.stored:
            found.append(("SW.hold", net, case.levels[net]))
    return found


def vector_of(bits, cell):
    return f"vector {bits or '(none)'} of {' '.join(cell.inputs) or 'no inputs'}"


def stored_text(stored):
    return f", with {' '.join(f'{n}={v}' for n, v in stored.items())} stored" if stored else ""


def message(rule, net, value, bits, cell, switches, case):
    vector = vector_of(bits, cell)
    stored = case.stored
    fight  = next((fight for fight in case.fights if fight.net == net and not fight.resolved), None)
    if rule == "SW.loops":
        return (f"SW.loops: {vector} has more than {MOST_STORED} loop nets to give values "
                f"({' '.join(case.beyond)}); not evaluated")
    if rule == "SW.hold":
        others = " ".join(f"{n}={v}" for n, v in stored.items() if n != net)
        kept = f", with {others} stored" if others else ""
        return (f"SW.hold: {net} at {vector}{kept} does not hold a stored {stored[net]}; it ends "
                f"{spoken(value)}")
    kept = stored_text(stored)
    if rule == "SW.pin":
        return f"SW.pin: output {net} at {vector}{kept} is {spoken(value)}; limit 0 drops"
    if rule == "SW.both" and fight:
        return (f"SW.both: {net} ({role(net, switches)}) at {vector}{kept} is driven to both levels, "
                f"the driven {strength(fight.winner)} against the loop's {strength(fight.loser)} "
                f"through {' '.join(fight.devices)}; limit a loop level of more drops than the "
                f"driven level")
    return f"{rule}: {net} ({role(net, switches)}) at {vector}{kept} is {spoken(value)}; limit {LIMITS[rule]}"


def judge(cell):
    switches = Switches(cell)
    count    = len(cell.inputs)
    listed   = cell.inputs + [net for net in cell.outputs if net not in cell.inputs] + \
               [net for net in switches.nets if net not in cell.outputs]

    vectors, stored, unsettled = {}, {}, []
    weak, leaking, findings    = defaultdict(list), defaultdict(list), {}
    fights                     = {}
    for index in range(2 ** count):
        bits  = format(index, f"0{count}b") if count else ""
        cases = switches.vector(bits)
        vectors[bits] = {net: level_json(cases[0].levels[net]) for net in listed}
        if cases[0].stored:
            stored[bits] = [{"values": case.stored, "holds": not case.lost, "settled": case.settled,
                             "levels": {net: level_json(case.levels[net]) for net in listed}}
                            for case in cases]

        for case in cases:
            if not case.settled and bits not in unsettled:
                unsettled.append(bits)
            for net in switches.nets:
                value = case.levels[net]
                if value.level in ("1", "0") and value.drops >= 1:
                    entry = weak[(net, value.level, value.drops)]
                    if bits not in entry:
                        entry.append(bits)
            for t in cell.transistors:
                if t.name not in switches.diodes and conduction(t.kind, case.levels[t.gate]) == "leak":
                    entry = leaking[(t.name, t.gate)]
                    if bits not in entry:
                        entry.append(bits)
            for fight in case.fights:
                key = (fight.net, bits, tuple(sorted(fight.stored.items())))
                if fight.resolved and key not in fights:
                    fights[key] = fight_json(fight, bits)
            for rule, net, value in judge_case(cell, switches, bits, case):
                key = (rule, net, bits, tuple(sorted(case.stored.items())))
                if key in findings:
                    continue
                finding = {"rule": rule, "net": net, "vector": bits, "drops": value.drops,
                           "level": value.level,
                           "message": message(rule, net, value, bits, cell, switches, case)}
                if case.stored:
                    finding["stored"] = case.stored
                findings[key] = finding

    order = list(RULES)
    return {
        "cell":        cell.name,
        "netlist":     shown(cell.netlist),
        "inputs":      cell.inputs,
        "outputs":     cell.outputs,
        "verdict":     "fail" if findings else "pass",
        "judged":      switches.judged,
        "vectors":     vectors,
        "weak":        [{"net": net, "level": level, "drops": drops, "vectors": weak[(net, level, drops)]}
                        for net, level, drops in sorted(weak, key=lambda key: (natural(key[0]), key[1:]))],
        "leaking":     [{"device": device, "gate": gate, "vectors": leaking[(device, gate)]}
                        for device, gate in sorted(leaking, key=lambda key: natural(key[0]))],
        "fights":      [fights[key] for key in sorted(fights, key=lambda key: (natural(key[0]), key[1:]))],
        "findings":    sorted(findings.values(),
                              key=lambda f: (order.index(f["rule"]), natural(f["net"]), f["vector"])),
        "stored":      stored,
        "unsettled":   unsettled,
        "three_state": {pin: text for pin, (text, _) in cell.three_state.items()},
        "rounds":      switches.rounds,
    }


def level_json(value):
    return {"level": value.level, "drops": value.drops}


def fight_json(fight, bits):
    entry = {"net": fight.net, "vector": bits, "winner": level_json(fight.winner),
             "loser": level_json(fight.loser), "devices": fight.devices}
    if fight.stored:
        entry["stored"] = fight.stored
    return entry


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# ----------------------------------------------------------------------
# reports
# ----------------------------------------------------------------------

def write_markers(path, report):
    database = rdb.ReportDatabase(f"swing {report['cell']}")
    database.generator     = "oxadderdeck.decks.swing"
    database.original_file = report["netlist"]
    database.top_cell_name = report["cell"]
    top = database.create_cell(report["cell"])

    categories = {}
    for rule, text in {**RULES, **LISTINGS}.items():
        category = database.create_category(rule)
        category.description = text
        categories[rule] = category

    lines = [(finding["rule"], finding["message"]) for finding in report["findings"]]
    for entry in report["weak"]:
        drops = entry["drops"]
        word = "weak" if drops == 1 else "doubly weak"
        lines.append(("SW.weak", f"SW.weak: {entry['net']} is a {word} {entry['level']} "
                                 f"({drops} drop{'' if drops == 1 else 's'}) at vector "
                                 f"{' '.join(entry['vectors'])} of {' '.join(report['inputs'])}"))
    for entry in report["leaking"]:
        lines.append(("SW.leak", f"SW.leak: {entry['device']} is off through a weak level on its "
                                 f"gate {entry['gate']} (1 drop) at vector {' '.join(entry['vectors'])} "
                                 f"of {' '.join(report['inputs'])}"))
    for entry in report["fights"]:
        winner, loser = (Level(entry[side]["level"], entry[side]["drops"]) for side in ("winner", "loser"))
        lines.append(("SW.fight", f"SW.fight: {entry['net']} at vector {entry['vector']} of "
                                  f"{' '.join(report['inputs'])}{stored_text(entry.get('stored'))} is "
                                  f"resolved to the driven {strength(winner)} over the loop's "
                                  f"{strength(loser)} through {' '.join(entry['devices'])}"))
    for rule, text in lines:
        item = database.create_item(top.rdb_id(), categories[rule].rdb_id())
        item.add_value(text)
    database.save(str(path))


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def summary(report):
    weak    = sorted({entry["net"] for entry in report["weak"]}, key=natural)
    leaking = [entry["device"] for entry in report["leaking"]]
    fights  = sorted({entry["net"] for entry in report["fights"]}, key=natural)
    return (f"swing: {report['cell']} {report['verdict'].upper()} "
            f"{plural(len(report['vectors']), 'vector')}, {plural(len(report['findings']), 'finding')}, "
            f"weak nets {' '.join(weak) or 'none'}, leaking {' '.join(leaking) or 'none'}, "
            f"fights {' '.join(fights) or 'none'}")


def run_cell(name, arguments):
    folder = Path(arguments.out)
    report_path, marker_path = folder / f"{name}.json", folder / f"{name}.lyrdb"
    try:
        for stale in (report_path, marker_path):
            stale.unlink(missing_ok=True)
        cell = load_cell(name, arguments.extracted, arguments.settings, arguments.liberty)
        report = judge(cell)
        folder.mkdir(parents=True, exist_ok=True)
        report_path.write_text(json.dumps(report, indent=1) + "\n")
        write_markers(marker_path, report)
    except (SwingError, OSError) as error:
        print(f"swing: {name} ERROR {error}", flush=True)
        return ERROR
    except Exception:
        traceback.print_exc()
        print(f"swing: {name} ERROR the deck stopped on an internal error", flush=True)
        return ERROR
    print(summary(report), flush=True)
    for finding in report["findings"]:
        print(f"    {finding['message']}", flush=True)
    return FAIL if report["findings"] else PASS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swing", description="Swing rule on extracted cells.")
    parser.add_argument("names", nargs="+", metavar="CELL")
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted"),
                        help="folder of the extracted netlists CELL.spice")
    parser.add_argument("--cells", dest="settings", default=str(ROOT / "cells"),
                        help="folder of the cell folders CELL/CELL.toml")
    parser.add_argument("--out", default=str(ROOT / "build/decks/swing"),
                        help="folder of the reports CELL.json and CELL.lyrdb")
    parser.add_argument("--liberty", help="Liberty whose three_state attributes are honoured")
    arguments = parser.parse_args(argv)
    return max(run_cell(name, arguments) for name in arguments.names)


def klayout_arguments(given):
    """-rd cell=CELL[,CELL...] and the options as -rd extracted=, cells=, out=, liberty=."""
    argv = [name for name in str(given.get("cell", "")).split(",") if name]
    for key in ("extracted", "cells", "out", "liberty"):
        if key in given:
            argv += [f"--{key}", str(given[key])]
    return argv


if __name__ == "__main__":
    if "pya" in sys.modules:
        argv = klayout_arguments(globals())
        if not argv or argv[0].startswith("--"):
            print("swing: ERROR no cell; give it as -rd cell=CELL", flush=True)
            sys.exit(ERROR)
        sys.exit(main(argv))
    sys.exit(main())
