# ----------------------------------------------------------------------
# test_routing.py  negotiated first wiring and its repair
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from oxadderdeck.generator import BuildError
from oxadderdeck.generator.cellplan import plan_cell
from oxadderdeck.generator.frame import Frame
from oxadderdeck.generator.placement import place
from oxadderdeck.generator import routing
from oxadderdeck.generator.routing import FirstWiring, Router
from oxadderdeck.generator.wiring import Model
from oxadderdeck.generator.build import settings_of
from oxadderdeck.kit import design_rules, template_rules
from oxadderdeck.netlist import read_cell

CASES  = Path(__file__).resolve().parent / "cases" / "generator"
WIDTHS = {"n": 0.74, "p": 1.12}


@pytest.fixture(scope="module")
def latch():
    cell = read_cell(CASES / "case_latch" / "case_latch.spice", "case_latch")
    placement = place(cell, settings_of(CASES / "case_latch", "case_latch")["placement"])
    frame = Frame(design_rules(), template_rules(), placement.columns, WIDTHS)
    return cell, frame, plan_cell(cell, placement, frame)


@pytest.fixture(scope="module")
def step_c():
    cell = read_cell(CASES / "case_step_c" / "case_step_c.spice", "case_step_c")
    placement = place(cell, settings_of(CASES / "case_step_c", "case_step_c").get("placement", {}))
    widths = {}
    for device in cell.devices:
        widths[device.kind] = max(widths.get(device.kind, 0), device.width)
    frame = Frame(design_rules(), template_rules(), placement.columns, widths)
    return cell, frame, plan_cell(cell, placement, frame)


def model(latch, **settings):
    return Model(*latch, settings)


def signal_groups(router, net):
    """Unfixed groups of shapes that can carry net, in index order."""
    return [p.index for p in router.model.primitives
            if p.owner is None and not p.fixed and p.layer and net in p.nets]


# ----------------------------------------------------------------------
# conflicts
# ----------------------------------------------------------------------

def touching_pair(router, net, other):
    for group, around in sorted(router.touching.items()):
        for neighbour in sorted(around):
            a, b = router.model.primitives[group], router.model.primitives[neighbour]
            if not a.fixed and not b.fixed and net in a.nets and other in b.nets:
                return group, neighbour
    raise AssertionError("no touching pair")


def test_two_nets_on_touching_shapes_conflict_in_either_order(latch):
    router = Router(model(latch))
    a, b = touching_pair(router, "Q", "QN")
    assert router.conflicts({a: {"Q": 1}, b: {"QN": 1}}) == {a, b}
    assert router.conflicts({b: {"QN": 1}, a: {"Q": 1}}) == {a, b}


def test_one_net_on_touching_shapes_is_no_conflict(latch):
    router = Router(model(latch))
    a, b = touching_pair(router, "Q", "Q")
    assert router.conflicts({a: {"Q": 1}, b: {"Q": 1}}) == set()


def test_one_shape_taken_by_two_nets_conflicts(latch):
    router = Router(model(latch))
    shared = [g for g in signal_groups(router, "Q") if "QN" in router.model.primitives[g].nets][0]
    assert shared in router.conflicts({shared: {"Q": 1, "QN": 1}})


def test_own_net_within_spacing_with_no_bridge_conflicts(latch):
    router = Router(model(latch))
    pairs = [(g, other) for g, others in sorted(router.never.items()) for other in sorted(others)
             if not router.model.primitives[g].fixed and not router.model.primitives[other].fixed]
    net = next(n for g, other in pairs for n in router.model.primitives[g].nets
               if n in router.model.primitives[other].nets)
    a, b = next((g, other) for g, other in pairs
                if net in router.model.primitives[g].nets and net in router.model.primitives[other].nets)
    assert router.conflicts({a: {net: 1}, b: {net: 1}}) == {a, b}


# ----------------------------------------------------------------------
# search
# ----------------------------------------------------------------------

def scripted(monkeypatch, outcomes):
    """Router.run replaced by a list of attempt outcomes, conflicts each."""
    calls = []

    def run(self, rounds, seed=1, patience=None):
        calls.append(seed)
        conflicts = outcomes[len(calls) - 1]
        return FirstWiring([], rounds, conflicts, set(), seed=seed)

    monkeypatch.setattr(Router, "run", run)
    return calls


@pytest.mark.parametrize("outcomes, kept", [([3, 1, 2], 2), ([1, 3, 2], 1), ([2, 2, 5], 1)])
def test_search_keeps_the_attempt_with_fewest_conflicts(latch, monkeypatch, outcomes, kept):
    calls = scripted(monkeypatch, outcomes)
    best = Router(model(latch)).search(10, 5, 3, seed=1)
    assert calls == [1, 2, 3]
    assert best.seed == kept and best.conflicts == outcomes[kept - 1] and best.attempts == 3


@pytest.mark.parametrize("outcomes, calls_made, kept", [([-1, 2, 4], [1], -1), ([2, -1, 4], [1, 2], 2)])
def test_search_ends_at_an_attempt_with_no_path(latch, monkeypatch, outcomes, calls_made, kept):
    calls = scripted(monkeypatch, outcomes)
    best = Router(model(latch)).search(10, 5, 3, seed=1)
    assert calls == calls_made and best.conflicts == kept


def test_search_stops_at_the_first_attempt_free_of_conflicts(latch, monkeypatch):
    calls = scripted(monkeypatch, [4, 0, 1])
    best = Router(model(latch)).search(10, 5, 3, seed=7)
    assert calls == [7, 8] and best.conflicts == 0 and best.attempts == 2


def test_attempt_stops_after_its_patience(latch, monkeypatch):
    router = Router(model(latch))
    stuck = signal_groups(router, "Q")[0]
    monkeypatch.setattr(Router, "conflicts", lambda self, users: {stuck})
    result = router.run(50, seed=1, patience=3)
    assert (result.kept, result.rounds, result.conflicts) == (1, 4, 1)
    assert router.run(2, seed=1, patience=3).rounds == 2


def test_router_is_repeatable_over_several_rounds(step_c):
    one = Router(Model(*step_c)).run(50, seed=3)
    two = Router(Model(*step_c)).run(50, seed=3)
    assert one.rounds > 1 and one.conflicts == 0
    assert [(r.vertices, r.edges) for r in one.routes] == [(r.vertices, r.edges) for r in two.routes]


def test_router_without_history_costs_does_not_settle(step_c, monkeypatch):
    monkeypatch.setattr(routing, "HISTORY", 0.0)
    monkeypatch.setattr(routing, "GROWTH", 1.0)
    assert Router(Model(*step_c)).run(6, seed=1).conflicts > 0


# ----------------------------------------------------------------------
# with the z3 model
# ----------------------------------------------------------------------

def test_first_wiring_keeps_every_shape_of_the_router(latch):
    import z3
    wiring_model = model(latch, passes=0)
    wiring_model.solve(20_000_000)
    first = wiring_model.first
    assert first.conflicts == 0 and wiring_model.repairs == 0 and wiring_model.held == "router"
    assert first.used() and all(wiring_model.final[key] for key in first.used())
    held = wiring_model._held(first)
    assert {str(literal) for literal in held} == {str(wiring_model.variables[key]) for key in first.used()}
    assert all(not z3.is_not(literal) for literal in held)


def test_conflicts_of_a_first_round_are_freed_and_rewired(step_c):
    wiring_model = Model(*step_c, {"rounds": 1, "attempts": 1, "passes": 0})
    wiring_model.solve(40_000_000)
    first = wiring_model.first
    assert first.conflicts > 0 and wiring_model.held == "router, in part"
    kept = [route for route in first.routes if not route.groups & first.conflicted]
    freed = [route for route in first.routes if route.groups & first.conflicted]
    assert kept and freed
    freed_shapes = {(group, route.net) for route in freed for group in route.groups}
    held = {(group, route.net) for route in kept for group in route.groups} - freed_shapes
    assert held and {str(literal) for literal in wiring_model._held(first)} == {
        str(wiring_model.variables[key]) for key in held}
    assert all(wiring_model.final[key] for key in held if str(wiring_model.variables[key]) not in wiring_model.released)


def test_conflicts_left_by_the_router_are_repaired(latch, monkeypatch):
    search = Router.search

    def with_a_conflict(self, *args):
        result = search(self, *args)
        route = next(r for r in result.routes if r.net == "Q")
        result.conflicted = {sorted(route.groups)[0]}
        result.conflicts = 1
        return result

    monkeypatch.setattr(Router, "search", with_a_conflict)
    wiring_model = model(latch)
    wiring = wiring_model.solve(20_000_000)
    assert wiring_model.first.conflicts == 1
    assert set(wiring.pins) == {"Q", "QN"}


def test_router_with_no_path_falls_back_to_the_whole_model(latch, monkeypatch):
    monkeypatch.setattr(Router, "_route", lambda self, *args: None)
    wiring_model = model(latch)
    wiring = wiring_model.solve(20_000_000)
    assert wiring_model.first.conflicts == -1
    assert set(wiring.pins) == {"Q", "QN"}


def test_router_off_gives_the_whole_model(latch):
    wiring_model = model(latch, rounds=0)
    wiring = wiring_model.solve(20_000_000)
    assert wiring_model.first is None and set(wiring.pins) == {"Q", "QN"}


def test_step_limit_holds_with_the_router(latch):
    with pytest.raises(BuildError, match="case_latch: wiring: step limit 1000 reached"):
        model(latch).solve(1000)


# ----------------------------------------------------------------------
# floor of the shortening
# ----------------------------------------------------------------------

def net_costs(wiring_model, wiring):
    from oxadderdeck.generator.wiring import COST
    layer_kind = {("Metal2", "bar2"), ("Via1", "cut"), ("Metal1", "bar1")}
    drawn = {(layer, box, net) for layer, box, net in wiring.shapes}
    costs = {}
    for p in wiring_model.primitives:
        for net in p.nets:
            if p.kind in COST and (p.layer and ({"M1": "Metal1", "M2": "Metal2", "V1": "Via1"}[p.layer], p.box, net)
                                   in drawn):
                costs[net] = costs.get(net, 0) + COST[p.kind]
    return costs


def test_floor_lies_at_or_below_every_wired_net(latch):
    wiring_model = model(latch)
    wiring = wiring_model.solve(20_000_000)
    costs = net_costs(wiring_model, wiring)
    floors = {net: wiring_model._floor(net) for net in wiring_model.nets}
    assert all(floors[net] <= costs.get(net, 0) for net in floors)
    assert any(floor > 0 for floor in floors.values())


def test_floor_of_a_net_with_no_connection_is_zero(latch):
    wiring_model = model(latch)
    assert wiring_model._floor("UNUSED") == 0


def test_least_cost_with_no_path_is_none(latch, monkeypatch):
    from oxadderdeck.generator.routing import least_cost
    wiring_model = model(latch)
    monkeypatch.setattr(wiring_model, "edges", [])
    monkeypatch.setattr(wiring_model, "incident", {})
    assert least_cost(wiring_model, 0, lambda link: 1) is None


# ----------------------------------------------------------------------
# shortening on models of one net
# ----------------------------------------------------------------------

def held_in_full(wiring_model, value):
    import z3
    solver = wiring_model.encode()
    literals = [variable if value.get(key, False) else z3.Not(variable)
                for key, variable in sorted(wiring_model.variables.items(), key=lambda item: str(item[1]))]
    return solver.check(*wiring_model.guards, *literals)


@pytest.mark.parametrize("passes", [1, 2])
def test_shortened_wiring_satisfies_the_whole_model(latch, passes):
    import z3
    wiring_model = model(latch, passes=passes)
    wiring = wiring_model.solve(20_000_000)
    assert wiring.cost <= wiring_model.first_cost
    assert held_in_full(wiring_model, wiring_model.final) == z3.sat


def test_whole_model_refuses_a_shortened_wiring_with_a_net_taken_away(latch):
    import z3
    wiring_model = model(latch)
    wiring_model.solve(20_000_000)
    broken = {key: (held and key[1] != "Q") for key, held in wiring_model.final.items()}
    assert held_in_full(wiring_model, broken) == z3.unsat


@pytest.mark.parametrize("terms, kind, k, text", [
    (["true", "|a|", "|b|"], "at-most", 1, "((_ at-most 0) |a| |b|)"),
    (["true", "true", "|a|"], "at-most", 1, "false"),
    (["|a|", "false"], "at-most", 1, "true"),
    (["true", "|a|", "|b|"], "at-least", 2, "((_ at-least 1) |a| |b|)"),
    (["true", "true", "|a|"], "at-least", 2, "true"),
    (["false", "|a|"], "at-least", 2, "false"),
    (["|a|", "|b|"], "exactly", 1, "((_ pbeq 1 1 1) |a| |b|)"),
    (["true", "|a|"], "exactly", 1, "((_ pbeq 0 1) |a|)"),
    (["true", "true", "|a|"], "exactly", 1, "false"),
    (["false", "false"], "exactly", 1, "false"),
])
def test_counts_take_the_held_constants_out(terms, kind, k, text):
    from oxadderdeck.generator.wiring import _count
    assert _count(terms, kind, k) == text


def test_clauses_fold_their_constants():
    from oxadderdeck.generator.wiring import _and, _not, _or
    assert _or(["false", "|a|"]) == "|a|" and _or(["|a|", "true"]) == "true" and _or(["false"]) == "false"
    assert _and(["true", "|a|", "|b|"]) == "(and |a| |b|)" and _and(["|a|", "false"]) == "false"
    assert _not("true") == "false" and _not("|a|") == "(not |a|)"


# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [("attempts", 0), ("rounds", -1), ("rounds", "300"), ("attempts", 2.5),
                                        ("patience", 0)])
def test_router_settings_must_be_whole_counts(latch, key, value):
    with pytest.raises(BuildError, match=f"case_latch: wiring: {key} must be a whole number"):
        model(latch, **{key: value}).solve(20_000_000)


# ----------------------------------------------------------------------
# gate pads
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def latch_two_rows():
    """The latch with narrow PMOS, which leaves two gate-contact rows."""
    cell = read_cell(CASES / "case_latch" / "case_latch.spice", "case_latch")
    placement = place(cell, settings_of(CASES / "case_latch", "case_latch")["placement"])
    frame = Frame(design_rules(), template_rules(), placement.columns, {"n": 0.74, "p": 0.74})
    return cell, frame, plan_cell(cell, placement, frame)


def gate_pad_edges(router):
    """Edge indices of two pad links of one gate, and of one pad link of another gate."""
    by_gate = {}
    for index, (a, b, link) in enumerate(router.edges):
        if link is not None and link.kind == "gpad":
            by_gate.setdefault(a.index, []).append(index)
    gates = [gate for gate, edges in sorted(by_gate.items()) if len(edges) > 1]
    first, second = by_gate[gates[0]][:2]
    other = by_gate[gates[1]][0] if len(gates) > 1 else None
    return first, second, other


def test_one_gate_reached_through_two_pads_conflicts_in_either_order(latch_two_rows):
    router = Router(model(latch_two_rows))
    first, second, _ = gate_pad_edges(router)
    one, two = routing.Route("Q", edges=[first]), routing.Route("Q", edges=[second])
    pads = {router.owner[router.edges[i][2].index] for i in (first, second)}
    assert router.pad_conflicts([one, two]) == pads
    assert router.pad_conflicts([two, one]) == pads


def test_one_pad_of_each_gate_is_no_conflict(latch_two_rows):
    router = Router(model(latch_two_rows))
    first, _, other = gate_pad_edges(router)
    routes = [routing.Route("Q", edges=[first]), routing.Route("Q", edges=[first])]
    if other is not None:
        routes.append(routing.Route("QN", edges=[other]))
    assert router.pad_conflicts(routes) == set()
