# ----------------------------------------------------------------------
# routing.py  negotiated first wiring for the z3 model
# ----------------------------------------------------------------------

import heapq
import random
from dataclasses import dataclass, field

# base cost of a shape by kind, Metal2 and vias dearer than Metal1
BASE = {"node1": 1, "node2": 2, "bar1": 1, "bar2": 4, "cut": 6, "gpad": 1, "pin": 1}

PRESENT  = 0.5          # cost factor of one conflicting use, first round
GROWTH   = 1.05         # growth of that factor each round
HISTORY  = 2.0          # cost added each round to a shape still in conflict
SHARED   = 0.05         # share of the base cost for a shape that the net already uses
NOTCH    = 1.0          # a shape near its own net's shapes with no bridge yet, in conflicts


@dataclass
class Route:
    net: str
    vertices: list = field(default_factory=list)    # primitive indices, source first
    edges: list = field(default_factory=list)       # edge indices
    groups: set = field(default_factory=set)        # owner indices of every shape used


@dataclass
class FirstWiring:
    routes: list            # one Route a connection, in the model's order
    rounds: int             # rounds run
    conflicts: int          # shape groups in conflict in the kept round, -1 for no path
    conflicted: set = field(default_factory=set)
    kept: int = 0           # round whose routes are kept, the one with fewest conflicts
    seed: int = 1
    attempts: int = 1
    total_rounds: int = 0

    def used(self):
        """(owner index, net) of every shape that the routes use."""
        return {(group, route.net) for route in self.routes for group in route.groups}


class Router:
    """Rip-up and reroute of every connection, with the cost of shared shapes raised each
    round until no two nets touch or come within spacing."""

    def __init__(self, model):
        self.model = model
        primitives = model.primitives
        self.owner = [model._owner(p) for p in primitives]
        self.edges = model.edges
        self.incident = model.incident

        # neighbours of each shape group: touching, and near with the bridges that could join them
        self.touching, self.near = {}, {}
        for a, b in model.touch:
            ga, gb = self.owner[a.index], self.owner[b.index]
            self.touching.setdefault(ga, set()).add(gb)
            self.touching.setdefault(gb, set()).add(ga)
        for a, b, bridges in model.bridged:
            ga, gb = self.owner[a.index], self.owner[b.index]
            joined = tuple(sorted({self.owner[c.index] for c in bridges}))
            self.near.setdefault(ga, []).append((gb, joined))
            self.near.setdefault(gb, []).append((ga, joined))

        # a shape near a fixed shape of another net can never be used by any net but that one
        self.fixed_net = {p.index: p.fixed for p in primitives if p.fixed and p.layer}
        self.blocked, self.fixed_near = {}, {}
        for group, items in self.near.items():
            for other, bridges in items:
                if other in self.fixed_net:
                    self.blocked.setdefault(group, set()).add(self.fixed_net[other])
                    self.fixed_near.setdefault(group, []).append((self.fixed_net[other], bridges))

        # groups whose use by a net crowds a group: itself, those touching and those near it
        self.around = {}
        for group in set(self.touching) | set(self.near):
            self.around[group] = tuple(sorted(self.touching.get(group, set())
                                              | {other for other, _ in self.near.get(group, ())}
                                              | {group}))
        self.near_groups = {g: tuple(sorted({other for other, _ in items})) for g, items in self.near.items()}

        # groups within spacing of each other that no shape can join: never both used
        self.never = {}
        for group, items in self.near.items():
            for other, bridges in items:
                if not bridges:
                    self.never.setdefault(group, set()).add(other)
        self.reset()

    def reset(self):
        self.users = {}         # group -> net -> connections using it
        self.crowd = {}         # group -> net -> uses within its own, touching and near groups
        self.total = {}         # group -> uses of any net within them
        self.near_uses = {}     # group -> net -> uses in near groups

    # ------------------------------------------------------------------
    # costs
    # ------------------------------------------------------------------
    def _cost(self, group, net, present, history):
        """Cost of net taking the shape group, given the present users of every group."""
        p = self.model.primitives[group]
        if p.fixed:
            return 0.0 if p.fixed == net else None
        if p.layer is None:
            return 0.0
        if net not in p.nets:
            return None
        blocked = self.blocked.get(group)
        if blocked and any(other != net for other in blocked):
            return None
        base = BASE.get(p.kind, 1)
        users = self.users
        mine = users.get(group)
        cost = (base * SHARED if mine and mine.get(net) else base) + history.get(group, 0.0)
        crowd = self.total.get(group, 0) - self.crowd.get(group, {}).get(net, 0)
        if self.near_uses.get(group, {}).get(net):
            for other, bridges in self.near[group]:
                if users.get(other, {}).get(net) and not any(users.get(b, {}).get(net) for b in bridges):
                    crowd += NOTCH
        for fixed, bridges in self.fixed_near.get(group, ()):
            if fixed == net and not any(users.get(b, {}).get(net) for b in bridges):
                crowd += NOTCH
        return cost * (1 + present * crowd)

    # ------------------------------------------------------------------
    # one connection
    # ------------------------------------------------------------------
    def _route(self, number, present, history, pads):
        net, source, target = self.model.connections[number]
        primitives = self.model.primitives
        ends = {source.index, target.index}
        best = {source.index: 0.0}
        back = {}
        heap = [(0.0, source.index)]
        while heap:
            cost, v = heapq.heappop(heap)
            if cost > best.get(v, float("inf")):
                continue
            if v == target.index:
                break
            vertex = primitives[v]
            if vertex.layer is None and v != source.index:
                continue
            for index in self.incident.get(v, ()):
                a, b, link = self.edges[index]
                w = b if a.index == v else a
                if w.layer is None and w.index not in ends:
                    continue
                if w.fixed and w.fixed != net:
                    continue
                step = 0.0
                if link is not None:
                    group = self.owner[link.index]
                    price = self._cost(group, net, present, history)
                    if price is None:
                        continue
                    if link.kind == "gpad":
                        gate = a if a.layer is None else b
                        price += present * sum(1 for pad in pads.get(gate.index, ()) if pad != group)
                    step += price
                if not w.fixed and w.layer is not None:
                    price = self._cost(w.index, net, present, history)
                    if price is None:
                        continue
                    step += price
                if self._clashes(v, w, link, back, source.index):
                    step += present
                total = cost + step
                if total < best.get(w.index, float("inf")) - 1e-9:
                    best[w.index] = total
                    back[w.index] = (v, index)
                    heapq.heappush(heap, (total, w.index))
        if target.index not in best:
            return None
        route = Route(net)
        v = target.index
        while v != source.index:
            u, index = back[v]
            route.vertices.append(v)
            route.edges.append(index)
            v = u
        route.vertices.append(source.index)
        route.vertices.reverse()
        route.edges.reverse()
        for v in route.vertices:
            if primitives[v].layer is not None and not primitives[v].fixed:
                route.groups.add(v)
        for index in route.edges:
            link = self.edges[index][2]
            if link is not None:
                route.groups.add(self.owner[link.index])
        return route

    def _clashes(self, v, w, link, back, source, depth=4):
        """Whether the shapes of a step come within spacing, unjoinably, of the last shapes of
        the path that reaches v; the costs see only other connections."""
        new = [self.owner[link.index]] if link is not None else []
        if w.layer is not None and not w.fixed:
            new.append(w.index)
        never = [self.never[g] for g in new if g in self.never]
        if not never:
            return False
        primitives = self.model.primitives
        for _ in range(depth):
            if primitives[v].layer is not None and any(v in n for n in never):
                return True
            if v == source or v not in back:
                return False
            v, index = back[v]
            link = self.edges[index][2]
            if link is not None and any(self.owner[link.index] in n for n in never):
                return True
        return False

    # ------------------------------------------------------------------
    # rounds
    # ------------------------------------------------------------------
    def search(self, rounds, patience, attempts, seed=1):
        """Attempts from seed upwards, each stopped after rounds, or after patience rounds
        with no fewer conflicts; the first wiring free of conflicts, else the best one."""
        best, total = None, 0
        for attempt in range(attempts):
            result = self.run(rounds, seed + attempt, patience)
            total += result.rounds
            if best is None or 0 <= result.conflicts < best.conflicts or best.conflicts < 0:
                best = result
            if result.conflicts <= 0:
                break
        best.attempts, best.total_rounds = attempt + 1, total
        return best

    def run(self, rounds, seed=1, patience=None):
        count = len(self.model.connections)
        routes = [None] * count
        order = list(range(count))
        shuffle = random.Random(seed).shuffle
        history = {}
        present = PRESENT
        best = None
        self.reset()
        for round_number in range(1, rounds + 1):
            if round_number > 1:
                shuffle(order)
            for number in order:
                if routes[number] is not None:
                    self._change(routes[number], -1)
                pads = self._pads(routes, number)
                route = self._route(number, present, history, pads)
                if route is None:
                    return FirstWiring(routes, round_number, -1, seed=seed)
                routes[number] = route
                self._change(route, 1)
            conflicted = self.conflicts(self.users)
            conflicted |= self.pad_conflicts(routes)
            if best is None or len(conflicted) < best.conflicts:
                best = FirstWiring(list(routes), round_number, len(conflicted), conflicted, round_number, seed)
            stalled = patience is not None and round_number - best.kept >= patience
            if not conflicted or round_number == rounds or stalled:
                best.rounds = round_number
                return best
            for group in conflicted:
                history[group] = history.get(group, 0.0) + HISTORY
            present *= GROWTH

    def _pads(self, routes, number):
        """Gate pads that other connections use, by gate vertex."""
        pads = {}
        for other, route in enumerate(routes):
            if route is None or other == number:
                continue
            for gate, pad in self._gate_pads(route):
                pads.setdefault(gate, set()).add(pad)
        return pads

    def pad_conflicts(self, routes):
        """Gate pads of every gate whose routes use more than one of its pads."""
        pads = {}
        for route in routes:
            for gate, pad in self._gate_pads(route):
                pads.setdefault(gate, set()).add(pad)
        return {pad for chosen in pads.values() if len(chosen) > 1 for pad in chosen}

    def _gate_pads(self, route):
        for index in route.edges:
            a, b, link = self.edges[index]
            if link is not None and link.kind == "gpad":
                yield (a if a.layer is None else b).index, self.owner[link.index]

    def _change(self, route, sign):
        net = route.net
        for group in route.groups:
            mine = self.users.setdefault(group, {})
            mine[net] = mine.get(net, 0) + sign
            if not mine[net]:
                del mine[net]
            for other in self.around.get(group, (group,)):
                crowd = self.crowd.setdefault(other, {})
                crowd[net] = crowd.get(net, 0) + sign
                self.total[other] = self.total.get(other, 0) + sign
            for other in self.near_groups.get(group, ()):
                near = self.near_uses.setdefault(other, {})
                near[net] = near.get(net, 0) + sign

    def conflicts(self, users):
        """Shape groups in a short, in a spacing violation, or near their own net unbridged."""
        used = {g: [n for n, c in nets.items() if c] for g, nets in users.items()}
        used = {g: nets for g, nets in used.items() if nets}
        for group, net in self.fixed_net.items():
            used.setdefault(group, [net])
        bad = set()
        for group, nets in used.items():
            if self.model.primitives[group].fixed:
                continue
            if len(nets) > 1:
                bad.add(group)
            for other in self.touching.get(group, ()):
                if set(used.get(other, ())) - set(nets):
                    bad.add(group)
            for other, bridges in self.near.get(group, ()):
                if other not in used:
                    continue
                if set(used[other]) != set(nets) or not any(b in used for b in bridges):
                    bad.add(group)
        return bad


def least_cost(model, number, weight):
    """Least cost of a path for one connection alone, with weight(link) on each edge: no wiring
    of its net costs less."""
    net, source, target = model.connections[number]
    ends = {source.index, target.index}
    best = {source.index: 0}
    heap = [(0, source.index)]
    while heap:
        cost, v = heapq.heappop(heap)
        if v == target.index:
            return cost
        if cost > best[v] or (model.primitives[v].layer is None and v != source.index):
            continue
        for index in model.incident.get(v, ()):
            a, b, link = model.edges[index]
            w = b if a.index == v else a
            if (w.layer is None and w.index not in ends) or (w.fixed and w.fixed != net):
                continue
            if w.layer is not None and not w.fixed and net not in model.primitives[model._owner(w)].nets:
                continue
            step = 0
            if link is not None:
                if net not in model.primitives[model._owner(link)].nets:
                    continue
                step = weight(link)
            if cost + step < best.get(w.index, cost + step + 1):
                best[w.index] = cost + step
                heapq.heappush(heap, (cost + step, w.index))
    return None
