# ----------------------------------------------------------------------
# test_routing.py  negotiated first wiring and its repair
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from oxadderdeck.generator import BuildError
from oxadderdeck.generator.cellplan import plan_cell
from oxadderdeck.generator.frame import Frame
from oxadderdeck.generator.placement import place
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


@pytest.mark.parametrize("outcomes, kept", [([3, 1, 2], 2), ([1, 3, 2], 1), ([-1, 2, 4], 2), ([2, -1, 4], 1)])
def test_search_keeps_the_attempt_with_fewest_conflicts(latch, monkeypatch, outcomes, kept):
    calls = scripted(monkeypatch, outcomes)
    best = Router(model(latch)).search(10, 5, 3, seed=1)
    assert calls == [1, 2, 3]
    assert best.seed == kept and best.conflicts == outcomes[kept - 1] and best.attempts == 3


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


def test_router_is_repeatable(latch):
    one = Router(model(latch)).run(20, seed=3)
    two = Router(model(latch)).run(20, seed=3)
    assert [(r.vertices, r.edges) for r in one.routes] == [(r.vertices, r.edges) for r in two.routes]


# ----------------------------------------------------------------------
# with the z3 model
# ----------------------------------------------------------------------

def test_first_wiring_free_of_conflicts_is_proved_whole(latch):
    wiring_model = model(latch)
    wiring = wiring_model.solve(20_000_000)
    assert wiring_model.first.conflicts == 0 and wiring_model.repairs == 0
    assert set(wiring.pins) == {"Q", "QN"}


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
    assert least_cost(wiring_model, 0, lambda link: 1) is None
