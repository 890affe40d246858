# ----------------------------------------------------------------------
# wiring.py  Metal1, Via1 and Metal2 as a z3 model
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as kdb
import z3

from . import BuildError
from .frame import dbu
from .routing import Router, least_cost

SUPPLIES = ("VDD", "VSS")

# router limits, each a count: rounds an attempt, rounds without progress, attempts
ROUNDS    = 300
PATIENCE  = 100
ATTEMPTS  = 8

LAYER_NAME = {"M1": "Metal1", "M2": "Metal2", "V1": "Via1"}

# objective weights: Metal2 length, then vias, then Metal1 length
COST = {"bar2": 20, "cut": 10, "bar1": 1}


@dataclass
class Primitive:
    index: int
    layer: str                  # M1, M2, V1, or None for a gate vertex
    kind: str                   # node1 node2 bar1 bar2 cut pad1 pad2 pin gpad gate fixed
    box: tuple
    key: tuple
    nets: tuple = ()
    fixed: str = None           # net of a fixed shape
    owner: int = None           # primitive whose variables this one shares
    half: object = None


@dataclass
class Wiring:
    shapes: list                # (layer, box, net)
    pins: dict                  # net -> box of its pin shape
    gates: dict                 # (half, column) -> contact row
    steps: int
    cost: int
    shortened: int              # nets wired at their least cost with the others held
    counts: dict = field(default_factory=dict)
    router: dict = field(default_factory=dict)


class Model:
    """Grid primitives, their geometric relations and the z3 encoding."""

    def __init__(self, cell, frame, plan, settings=None):
        self.cell, self.frame, self.plan = cell, frame, plan
        self.settings = settings or {}
        r = frame.rules
        self.width = {"M1": dbu(r["M1_a"]), "M2": dbu(r["Mn_a"]), "V1": dbu(r["V1_a"])}
        self.space = {"M1": dbu(r["M1_b"]), "M2": dbu(r["Mn_b"]), "V1": dbu(r["V1_b"])}
        self.cut = dbu(r["V1_a"])
        self.pad1 = (self.cut + 2 * dbu(r["V1_c1"]), self.cut + 2 * dbu(r["V1_c"]))
        self.pad2 = (self.cut + 2 * dbu(r["Vn_c"]), self.cut + 2 * dbu(r["Vn_c1"]))
        contact = dbu(r["Cnt_a"])
        self.gate_pad = (contact, contact + 2 * dbu(r["M1_c1"]))
        self.primitives = []
        self.nodes = {}             # (layer, column, y) -> primitive
        self.bars, self.vias, self.pins, self.links = [], [], [], []
        self._nets()
        self._build()
        self._relations()
        self._graph()

    # ------------------------------------------------------------------
    # nets and their terminals
    # ------------------------------------------------------------------
    def _nets(self):
        counts = {}
        for terminal in self.plan.terminals:
            counts[terminal.net] = counts.get(terminal.net, 0) + 1
        for gate in self.plan.gates:
            counts[gate.net] = counts.get(gate.net, 0) + 1
        self.pin_nets = [p for p in self.cell.ports if p not in SUPPLIES]
        for net in self.pin_nets:
            if net not in counts:
                raise BuildError(f"{self.cell.name}: wiring: port {net} reaches no device")
        self.nets = sorted(n for n, c in counts.items() if c > 1 or n in self.pin_nets)
        self.halves = {n: set() for n in self.nets}
        for item in list(self.plan.terminals) + list(self.plan.gates):
            if item.net in self.halves:
                self.halves[item.net].add(item.half)

    # ------------------------------------------------------------------
    # primitives
    # ------------------------------------------------------------------
    def _add(self, layer, kind, box, key, nets=(), fixed=None, owner=None, half=None):
        if layer and kind != "fixed":
            margin = -(-self.space[layer] // 2)
            if box[0] < margin or box[2] > self.frame.width - margin:
                return None
        primitive = Primitive(len(self.primitives), layer, kind, box, key, tuple(nets), fixed, owner, half)
        self.primitives.append(primitive)
        return primitive

    def _build(self):
        f = self.frame
        signal = [n for n in self.nets if n not in SUPPLIES]
        self.fixed = []
        for terminal in self.plan.terminals:
            if terminal.net in self.nets:
                self.fixed.append(self._add("M1", "fixed", terminal.box, ("terminal", terminal.kind),
                                            fixed=terminal.net, half=terminal.half))

        def m1_nets(y):
            half = f.half_of(y)
            return [n for n in self.nets if half in self.halves[n] or n in SUPPLIES]

        w1, w2 = self.width["M1"] // 2, self.width["M2"] // 2
        m1_rows = [y for y, _, _ in f.rows]
        for i, x in enumerate(f.xs):
            for y in m1_rows:
                node = self._add("M1", "node1", (x - w1, y - w1, x + w1, y + w1), ("node1", i, y), m1_nets(y))
                if node:
                    self.nodes["M1", i, y] = node

        # Metal2 on every second column, where two wires fit side by side
        m2_rows = [y for y, kind, _ in f.rows if kind == "track"]
        step = 2 if 2 * f.half_pitch >= self.width["M2"] + self.space["M2"] > f.half_pitch else 1
        for i, x in enumerate(f.xs):
            if i % step:
                continue
            for y in m2_rows:
                node = self._add("M2", "node2", (x - w2, y - w2, x + w2, y + w2), ("node2", i, y), signal)
                if node:
                    self.nodes["M2", i, y] = node

        for (layer, i, y), node in list(self.nodes.items()):
            half = self.width[layer] // 2
            x = f.xs[i]
            kind = "bar1" if layer == "M1" else "bar2"
            rows = m1_rows if layer == "M1" else m2_rows
            right = self.nodes.get((layer, i + (1 if layer == "M1" else step), y))
            if right and y not in (0, f.single, f.height):
                self._bar(layer, kind, (x - half, y - half, f.xs[right.key[1]] + half, y + half), node, right)
            above = [row for row in rows if row > y]
            up = self.nodes.get((layer, i, above[0])) if above else None
            if up:
                self._bar(layer, kind, (x - half, y - half, x + half, above[0] + half), node, up)

        for (layer, i, y), lower in list(self.nodes.items()):
            upper = self.nodes.get(("M2", i, y))
            if layer == "M1" and upper:
                self._via(f.xs[i], y, lower, upper, [n for n in signal if n in lower.nets], pad=True)
        # gate contacts: one row of each column's candidates
        self.gate_vertices = []
        gx, gy = self.gate_pad[0] // 2, self.gate_pad[1] // 2
        for site in self.plan.gates:
            if site.net not in self.nets:
                raise BuildError(f"{self.cell.name}: wiring: gate net {site.net} is not routed")
            vertex = self._add(None, "gate", (site.x, min(site.rows), site.x, max(site.rows)),
                               ("gate", site.half, site.index), fixed=site.net, half=site.half)
            self.gate_vertices.append(vertex)
            i = f.xs.index(site.x)
            for y in site.rows:
                pad = self._add("M1", "gpad", (site.x - gx, y - gy, site.x + gx, y + gy),
                                ("gpad", site.half, site.index, y), [site.net])
                node = self.nodes.get(("M1", i, y))
                if pad and node:
                    self.links.append((vertex, node, pad))

        # a pin is a via landing on a pin track; the block router's via and Metal2 pad above it
        # are kept clear of the cell's own Via1 and Metal2, though they are not drawn
        self.pins = []
        p1, p2, c = self.pad1, self.pad2, self.cut // 2
        for x in f.pin_xs:
            for y, kind, half in f.rows:
                if kind != "track":
                    continue
                nets = [n for n in self.pin_nets if half in self.halves[n]]
                if not nets:
                    continue
                pin = self._add("M1", "pin", (x - p1[0] // 2, y - p1[1] // 2, x + p1[0] // 2, y + p1[1] // 2),
                                ("pin", x, y), nets)
                if not pin:
                    continue
                above = [self._add("V1", "keep", (x - c, y - c, x + c, y + c), ("keep1", x, y), nets, owner=pin.index),
                         self._add("M2", "keep", (x - p2[0] // 2, y - p2[1] // 2, x + p2[0] // 2, y + p2[1] // 2),
                                   ("keep2", x, y), nets, owner=pin.index)]
                if all(above):
                    self.pins.append(pin)
                else:
                    pin.nets = ()

    def _bar(self, layer, kind, box, a, b):
        nets = [n for n in a.nets if n in b.nets]
        if nets:
            bar = self._add(layer, kind, box, (kind, a.key, b.key), nets)
            if bar:
                self.bars.append((bar, a, b))

    def _via(self, x, y, lower, upper, nets, pad):
        c = self.cut // 2
        cut = self._add("V1", "cut", (x - c, y - c, x + c, y + c), ("cut", x, y), nets)
        if not cut:
            return
        p1 = self.pad1
        if pad and not self._add("M1", "pad1", (x - p1[0] // 2, y - p1[1] // 2, x + p1[0] // 2, y + p1[1] // 2),
                                 ("pad1", x, y), nets, owner=cut.index):
            cut.nets = ()
            return
        p2 = self.pad2
        if not self._add("M2", "pad2", (x - p2[0] // 2, y - p2[1] // 2, x + p2[0] // 2, y + p2[1] // 2),
                         ("pad2", x, y), nets, owner=cut.index):
            cut.nets = ()
            return
        self.vias.append((cut, lower, upper))

    # ------------------------------------------------------------------
    # geometric relations
    # ------------------------------------------------------------------
    def _relations(self):
        bucket = 1000
        grid = {}
        for p in self.primitives:
            if p.layer is None:
                continue
            x0, y0, x1, y1 = p.box
            for bx in range(x0 // bucket, x1 // bucket + 1):
                for by in range(y0 // bucket, y1 // bucket + 1):
                    grid.setdefault((p.layer, bx, by), []).append(p)
        pairs = set()
        for (layer, bx, by), items in grid.items():
            around = []
            for dx in (-1, 0, 1):
                for dy in (-1, 0, 1):
                    around += grid.get((layer, bx + dx, by + dy), [])
            for a in items:
                for b in around:
                    if a.index < b.index:
                        pairs.add((a.index, b.index))
        self.touch, self.near = [], []
        for ia, ib in sorted(pairs):
            a, b = self.primitives[ia], self.primitives[ib]
            if self._owner(a) == self._owner(b):
                continue
            relation = _relation(a.box, b.box, self.space[a.layer])
            if relation == "touch":
                self.touch.append((a, b))
            elif relation == "near":
                self.near.append((a, b))

        # a shape that touches a fixed shape carries its net; bars and pads follow their ends
        changed = True
        while changed:
            changed = False
            for a, b in self.touch:
                for p, q in ((a, b), (b, a)):
                    if p.fixed and not q.fixed:
                        keep = tuple(n for n in q.nets if n == p.fixed)
                        changed |= keep != q.nets
                        q.nets = keep
            for bar, a, b in self.bars:
                keep = tuple(n for n in bar.nets if n in a.nets and n in b.nets)
                changed |= keep != bar.nets
                bar.nets = keep
            for cut, lower, upper in self.vias:
                keep = tuple(n for n in cut.nets if n in lower.nets + ((lower.fixed,) if lower.fixed else ())
                             and n in upper.nets)
                changed |= keep != cut.nets
                cut.nets = keep
            for p in self.primitives:
                if p.owner is not None:
                    owner = self.primitives[p.owner]
                    keep = tuple(n for n in owner.nets if n in p.nets)
                    changed |= keep != owner.nets or p.nets != keep
                    owner.nets = p.nets = keep

        self.touching = {}
        for a, b in self.touch:
            self.touching.setdefault(a.index, set()).add(b.index)
            self.touching.setdefault(b.index, set()).add(a.index)
        # a pin vertex joins each pin net to the pin shapes it may use
        self.pin_vertices = []
        for net in self.pin_nets:
            vertex = self._add(None, "pinv", (0, 0, 0, 0), ("pin", net), fixed=net)
            self.pin_vertices.append(vertex)
            for pin in self.pins:
                if net not in pin.nets:
                    continue
                for i in sorted(self.touching.get(pin.index, ())):
                    node = self.primitives[i]
                    if node.kind == "node1" and net in node.nets:
                        self.links.append((vertex, node, pin))

        cache = {}
        self.bridged = []
        for a, b in self.near:
            common = sorted(self.touching.get(a.index, set()) & self.touching.get(b.index, set()))
            bridges = [self.primitives[c] for c in common
                       if _clean((a.box, b.box, self.primitives[c].box), self.width[a.layer],
                                 self.space[a.layer], cache)]
            self.bridged.append((a, b, bridges))

    def _owner(self, p):
        return p.owner if p.owner is not None else p.index

    def _graph(self):
        """Graph of every net: nodes, terminals and gate vertices, joined by bars, vias and links;
        and the two-terminal connections that the wiring must make."""
        edges = [(a, b, bar) for bar, a, b in self.bars]
        edges += [(lower, upper, cut) for cut, lower, upper in self.vias]
        edges += [(vertex, node, pad) for vertex, node, pad in self.links]
        for p in self.fixed:
            for i in sorted(self.touching.get(p.index, ())):
                q = self.primitives[i]
                if q.kind == "node1" and p.fixed in q.nets:
                    edges.append((p, q, None))
        self.edges = edges
        self.incident = {}
        for index, (a, b, _) in enumerate(edges):
            self.incident.setdefault(a.index, []).append(index)
            self.incident.setdefault(b.index, []).append(index)
        self.connections = self._connections()

    # ------------------------------------------------------------------
    # z3 encoding
    # ------------------------------------------------------------------
    def encode(self):
        """The whole model, every net free, with a guard on each connection for proofs of no
        wiring; fixed shapes of two nets that touch or come within spacing fail the build."""
        cell = self.cell.name
        for a, b in self.touch:
            if a.fixed and b.fixed and a.fixed != b.fixed:
                raise BuildError(f"{cell}: wiring: fixed shapes of {a.fixed} and {b.fixed} touch")
        for a, b, _ in self.bridged:
            if a.fixed and b.fixed:
                raise BuildError(f"{cell}: wiring: fixed shapes at {a.box} and {b.box} are too close")

        # unused shapes first: the first wiring then carries little that the shortening must remove
        seed = self.settings.get("seed", 1)
        z3.set_param("sat.phase", "always_false")
        z3.set_param("sat.random_seed", seed)
        z3.set_param("smt.random_seed", seed)
        text, symbols, _ = self._net_model(self.nets, {}, guarded=True)
        solver = z3.SolverFor("QF_FD")
        solver.from_string(text)
        self.variables = {key: z3.Bool(name) for key, name in symbols.items()}
        self.guards = [z3.Bool(f"connection{number}") for number in range(len(self.connections))]
        return solver

    def solve(self, step_limit):
        """A first wiring, then each net shortened with the others held; every check counted in steps."""
        cell = self.cell.name
        steps = 0

        # a first wiring from the router, its shapes held while z3 completes it
        rounds = self.settings.get("rounds", ROUNDS)
        patience = self.settings.get("patience", PATIENCE)
        attempts = self.settings.get("attempts", ATTEMPTS)
        for name, number, least in (("rounds", rounds, 0), ("patience", patience, 1), ("attempts", attempts, 1)):
            if not isinstance(number, int) or isinstance(number, bool) or number < least:
                raise BuildError(f"{cell}: wiring: {name} must be a whole number, at least {least}")
        self.first, self.repairs, self.held = None, 0, "none"
        if rounds:
            self.first = Router(self).search(rounds, patience, attempts, self.settings.get("seed", 1))

        solver = self.encode()
        guards = self.guards

        def check(*assumptions):
            nonlocal steps
            remaining = step_limit - steps
            if remaining <= 0:
                return z3.unknown
            solver.set("rlimit", remaining)
            before = _rlimit(solver)
            result = solver.check(*guards, *assumptions)
            steps += _rlimit(solver) - before
            return result

        result = None
        if self.first is not None and self.first.conflicts >= 0:
            result = self._repair(self.first, check, solver)
            self.held = "router" if not self.first.conflicted else "router, in part"
        if result is None:
            self.held = "none"
            result = check()
        if result == z3.unknown:
            raise BuildError(f"{cell}: wiring: step limit {step_limit} reached before a first wiring")
        if result == z3.unsat:
            core = sorted(int(str(g)[len("connection"):]) for g in solver.unsat_core())
            raise BuildError(f"{cell}: wiring: no wiring exists on this grid ({steps} steps); "
                             f"these connections conflict: {', '.join(self._describe(n) for n in core)}")
        model = solver.model()
        value = {key: z3.is_true(model.eval(variable, model_completion=True))
                 for key, variable in self.variables.items()}
        self.first_steps = steps
        self.first_cost = self._cost(value)

        # each net in turn at its least cost, the others held as they are
        passes = self.settings.get("passes", 2)
        proved = 0
        floors = {}
        for _ in range(passes):
            for net in self.nets:
                steps = self._shorten(net, value, floors.setdefault(net, self._floor(net)), steps, step_limit)
                proved += 1
        self.final = value
        wiring = self._extract(lambda p, n: self._value(value, p, n), steps, self._cost(value), proved)
        if self.first is not None:
            wiring.router = {"attempts": self.first.attempts, "rounds": self.first.total_rounds,
                             "conflicts": self.first.conflicts, "first_wiring": self.held,
                             "releases": self.repairs, "first_steps": self.first_steps,
                             "first_cost": self.first_cost}
        return wiring

    def _value(self, value, p, net):
        p = self.primitives[self._owner(p)]
        if p.fixed:
            return p.fixed == net
        return net in p.nets and value.get((p.index, net), False)

    def _cost(self, value, net=None):
        return sum(COST[p.kind] for p in self.primitives if p.kind in COST
                   for n in p.nets if (net is None or n == net) and self._value(value, p, n))

    def _shorten(self, net, value, low, steps, step_limit):
        """One net at its least cost, by bisection on a model of that net alone with every
        other net held at its value; value is updated in place. Returns the steps so far."""
        cell = self.cell.name
        text, symbols, terms = self._net_model({net}, value)
        solver = z3.SolverFor("QF_FD")
        solver.from_string(text)
        weights = [(z3.Bool(name), weight) for name, weight in terms]
        best = self._cost(value, net)
        while low < best:
            middle = (low + best) // 2
            remaining = step_limit - steps
            if remaining <= 0:
                raise BuildError(f"{cell}: wiring: step limit {step_limit} reached while "
                                 f"shortening {net} (cost {best}, least {low} not proved)")
            solver.push()
            solver.add(z3.PbLe(weights, middle))
            solver.set("rlimit", remaining)
            before = _rlimit(solver)
            result = solver.check()
            steps += _rlimit(solver) - before
            if result == z3.unknown:
                raise BuildError(f"{cell}: wiring: step limit {step_limit} reached while "
                                 f"shortening {net} (cost {best}, least {low} not proved)")
            if result == z3.sat:
                model = solver.model()
                for key in [key for key in value if key[1] == net]:
                    value[key] = False
                for (index, other), name in symbols.items():
                    value[index, other] = z3.is_true(model.eval(z3.Bool(name), model_completion=True))
                best = self._cost(value, net)
            else:
                low = middle + 1
            solver.pop()
        return steps

    def _net_model(self, nets, value, guarded=False):
        """SMT-LIB text of the wiring model with every net but the given ones fixed at its value:
        the constraints that name a free net, with the other nets' variables as constants. With
        guarded, a connection need reach its ends only where its guard is assumed. Text, because
        z3 parses it far faster than it builds the same terms through its Python interface."""
        cell = self.cell.name
        free = set(nets)
        label = ", ".join(sorted(free))
        asserts, symbols = [], {}

        def lit(p, m):
            p = self.primitives[self._owner(p)]
            if p.fixed:
                return TRUE if p.fixed == m else FALSE
            if m not in p.nets:
                return FALSE
            if m not in free:
                return TRUE if value.get((p.index, m), False) else FALSE
            if (p.index, m) not in symbols:
                symbols[p.index, m] = f"u{p.index}_{m}"
            return f"|{symbols[p.index, m]}|"

        def used(p):
            p = self.primitives[self._owner(p)]
            return TRUE if p.fixed else _or([lit(p, m) for m in p.nets])

        def add(text):
            if text == FALSE:
                raise BuildError(f"{cell}: wiring: the nets held while wiring {label} break the model")
            if text != TRUE:
                asserts.append(text)

        def carries(p):
            owner = self.primitives[self._owner(p)]
            return bool(free & set(owner.nets)) or owner.fixed in free

        for p in self.primitives:
            if not p.fixed and p.owner is None and free & set(p.nets) and len(p.nets) > 1:
                add(_count([lit(p, m) for m in p.nets], "at-most", 1))
        for bar, a, b in self.bars:
            for n in sorted(free & set(bar.nets)):
                add(_or([_not(lit(bar, n)), _and([lit(a, n), lit(b, n)])]))
        for cut, lower, upper in self.vias:
            for n in sorted(free & set(cut.nets)):
                add(_or([_not(lit(cut, n)), _and([lit(lower, n), lit(upper, n)])]))
        for pin in self.pins:
            for n in sorted(free & set(pin.nets)):
                base = [self.primitives[i] for i in sorted(self.touching.get(pin.index, ()))
                        if self.primitives[i].kind in ("node1", "bar1", "fixed", "gpad")]
                add(_or([_not(lit(pin, n))] + [lit(q, n) for q in base]))
        for vertex in self.gate_vertices:
            if vertex.fixed in free:
                pads = sorted({pad.index: pad for v, _, pad in self.links if v is vertex}.values(),
                              key=lambda p: p.index)
                add(_count([lit(pad, vertex.fixed) for pad in pads], "exactly", 1))
        for vertex, node, pad in self.links:
            if vertex.fixed in free:
                add(_or([_not(lit(pad, vertex.fixed)), lit(node, vertex.fixed)]))

        # shorts and spacing
        for a, b in self.touch:
            if (a.fixed and b.fixed) or not (carries(a) or carries(b)):
                continue
            for m in sorted(set(a.nets) | set(b.nets) | ({a.fixed, b.fixed} - {None})):
                add(_or([_not(lit(a, m)), _not(used(b)), lit(b, m)]))
                add(_or([_not(lit(b, m)), _not(used(a)), lit(a, m)]))
        for a, b, bridges in self.bridged:
            if carries(a) or carries(b) or any(carries(c) for c in bridges):
                add(_or([_not(used(a)), _not(used(b))] + [used(c) for c in bridges]))

        # connectivity of the net's own connections
        edges, support = self.edges, {}
        for number, (net, source, target) in enumerate(self.connections):
            if net not in free:
                continue
            chosen = {}
            for index, (a, b, link) in enumerate(edges):
                if link is not None and net not in link.nets:
                    continue
                if any(v.fixed and v.fixed != net for v in (a, b)):
                    continue
                if any(v.layer is None and v not in (source, target) for v in (a, b)):
                    continue
                chosen[index] = f"|e{number}_{index}|"
                symbols["edge", number, index] = chosen[index][1:-1]
                if link is not None:
                    add(_or([_not(chosen[index]), lit(link, net)]))
                    support.setdefault((self._owner(link), net), []).append(chosen[index])
                    if link.kind in ("gpad", "pin"):
                        add(_or([_not(chosen[index]), lit(b, net)]))
            vertices = {v for index in chosen for v in (edges[index][0].index, edges[index][1].index)}
            for v in sorted(vertices | {source.index, target.index}):
                around = [chosen[i] for i in self.incident.get(v, ()) if i in chosen]
                if v in (source.index, target.index):
                    if not around:
                        raise BuildError(f"{cell}: wiring: a {net} terminal at {self.primitives[v].box} "
                                         "has no routing node")
                    add(_count(around, "at-most", 1))
                    reach = _count(around, "at-least", 1)
                    if guarded:
                        guard = f"|connection{number}|"
                        symbols["guard", number] = guard[1:-1]
                        reach = _or([_not(guard), reach])
                    add(reach)
                    continue
                add(_count(around, "at-most", 2))
                on = f"|v{number}_{v}|"
                symbols["vertex", number, v] = on[1:-1]
                for e in around:
                    add(_or([_not(e), on]))
                add(_or([_not(on), _count(around, "at-least", 2)]))
                if not self.primitives[v].fixed:
                    add(_or([_not(on), lit(self.primitives[v], net)]))
                    support.setdefault((v, net), []).append(on)

        # nothing is drawn that no connection carries
        for p in self.primitives:
            if p.fixed or p.owner is not None or p.kind in ("pin", "gpad") or p.layer is None:
                continue
            for n in sorted(free & set(p.nets)):
                add(_or([_not(lit(p, n))] + support.get((p.index, n), [])))

        terms = [(lit(p, n)[1:-1], COST[p.kind]) for p in self.primitives if p.kind in COST
                 for n in sorted(free & set(p.nets)) if lit(p, n) not in (TRUE, FALSE)]
        names = [name for name in symbols.values()]
        text = ("".join(f"(declare-const |{name}|  Bool)" for name in names)
                + "".join(f"(assert {a})" for a in asserts))
        shapes = {key: name for key, name in symbols.items() if key[0] not in ("edge", "vertex", "guard")}
        return text, shapes, terms

    def _floor(self, net):
        """A cost below which no wiring of the net exists: the dearest of its connections'
        cheapest paths, each alone on the grid."""
        weight = lambda link: COST.get(link.kind, 0)
        costs = [least_cost(self, number, weight) for number, (other, _, _) in enumerate(self.connections)
                 if other == net]
        return max([c for c in costs if c is not None], default=0)

    def _repair(self, first, check, solver):
        """The router's shapes held, except on the routes that meet a conflict; a held shape
        named in a proof of no wiring is let go, and the check repeated."""
        if first.conflicts < 0:
            return None
        held = {str(literal): literal for literal in self._held(first)}
        self.released = set()
        while True:
            result = check(*held.values())
            if result != z3.unsat:
                return result
            core = {str(literal) for literal in solver.unsat_core()} & set(held)
            if not core:
                return result
            for name in sorted(core):
                del held[name]
            self.released |= core
            self.repairs += 1

    def _held(self, first):
        """Literals that hold the router's shapes, except on routes that meet a conflict."""
        free = set()
        for route in first.routes:
            if route.groups & first.conflicted:
                free |= {(group, route.net) for group in route.groups}
        used = first.used()
        return [variable for (index, net), variable in sorted(self.variables.items(), key=lambda item: str(item[1]))
                if (index, net) in used and (index, net) not in free]

    def _describe(self, number):
        net, a, b = self.connections[number]

        def name(p):
            if p.kind == "gate":
                return f"gate column {p.key[2]} of half {p.key[1]}"
            if p.kind == "pinv":
                return "a pin track"
            x, y = _middle(p.box)
            return f"{p.key[1]} at ({x / 1000:.3f}, {y / 1000:.3f})"

        return f"{net} from {name(a)} to {name(b)}"

    def _connections(self):
        """Two-terminal connections of every net: a least spanning tree over its terminals."""
        terminals = self.fixed + self.gate_vertices
        connections = []
        for net in self.nets:
            items = [p for p in terminals if p.fixed == net]
            pins = [p for p in self.pin_vertices if p.fixed == net]
            if pins:
                connections.append((net, items[0], pins[0]))
            if net in SUPPLIES:
                groups = []
                for half in (0, 1):
                    group = [p for p in items if p.half == half or (p.key[1] == "rail" and p.half is None)]
                    if any(p.key[1] != "rail" for p in group):
                        groups.append(group)
            else:
                groups = [items]
            for group in groups:
                connections += [(net, a, b) for a, b in _spanning_tree(group)]
        return connections

    def _extract(self, carried, steps, cost, shortened):
        shapes, pins, gates, counts = [], {}, {}, {}
        for p in self.primitives:
            if p.fixed or p.layer is None or p.kind == "keep":
                continue
            for n in p.nets:
                if carried(p, n):
                    shapes.append((LAYER_NAME[p.layer], p.box, n))
                    counts[p.kind] = counts.get(p.kind, 0) + 1
                    if p.kind == "pin" and n not in pins:
                        pins[n] = p.box
                    if p.kind == "gpad":
                        gates[p.key[1], p.key[2]] = p.key[3]
        return Wiring(shapes, pins, gates, steps, cost, shortened, counts)


TRUE, FALSE = "true", "false"


def _not(term):
    return FALSE if term == TRUE else TRUE if term == FALSE else f"(not {term})"


def _or(terms):
    if TRUE in terms:
        return TRUE
    terms = [t for t in terms if t != FALSE]
    return FALSE if not terms else terms[0] if len(terms) == 1 else f"(or {' '.join(terms)})"


def _and(terms):
    if FALSE in terms:
        return FALSE
    terms = [t for t in terms if t != TRUE]
    return TRUE if not terms else terms[0] if len(terms) == 1 else f"(and {' '.join(terms)})"


def _count(terms, kind, k):
    """At most, at least or exactly k of the terms, with the constants counted out."""
    k -= terms.count(TRUE)
    free = [t for t in terms if t not in (TRUE, FALSE)]
    if kind == "at-most":
        return FALSE if k < 0 else TRUE if k >= len(free) else f"((_ at-most {k}) {' '.join(free)})"
    if kind == "at-least":
        return TRUE if k <= 0 else FALSE if k > len(free) else f"((_ at-least {k}) {' '.join(free)})"
    if k < 0 or k > len(free):
        return FALSE
    return f"((_ pbeq {k} {' '.join('1' for _ in free)}) {' '.join(free)})" if free else TRUE


def _middle(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def _spanning_tree(items):
    """Edges of the least spanning tree by distance between centres; rails count in y only."""
    if len(items) < 2:
        return []

    def distance(a, b):
        (ax, ay), (bx, by) = _middle(a.box), _middle(b.box)
        apart = a.half is not None and b.half is not None and a.half != b.half
        if "rail" in (a.key[1], b.key[1]):
            return abs(ay - by) + (100_000 if apart else 0)
        return abs(ax - bx) + abs(ay - by) + (100_000 if apart else 0)

    tree, done, rest = [], [items[0]], list(items[1:])
    while rest:
        _, _, _, a, b = min(((distance(a, b), a.index, b.index, a, b) for a in done for b in rest),
                            key=lambda item: item[:3])
        tree.append((a, b))
        done.append(b)
        rest.remove(b)
    return tree


def _rlimit(solver):
    statistics = solver.statistics()
    return statistics.get_key_value("rlimit count") if "rlimit count" in statistics.keys() else 0


def _relation(a, b, space):
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    if (dx < 0 and dy <= 0) or (dy < 0 and dx <= 0):
        return "touch"
    if math.hypot(max(dx, 0), max(dy, 0)) < space:
        return "near"
    return None


def _clean(boxes, width, space, cache):
    x0 = min(b[0] for b in boxes)
    y0 = min(b[1] for b in boxes)
    key = tuple(sorted((b[0] - x0, b[1] - y0, b[2] - x0, b[3] - y0) for b in boxes))
    if key not in cache:
        region = kdb.Region()
        for b in key:
            region.insert(kdb.Box(*b))
        region.merge()
        metrics = kdb.Metrics.Euclidian
        bad = region.space_check(space, False, metrics).count() + region.width_check(width, False, metrics).count()
        cache[key] = bad == 0
    return cache[key]
