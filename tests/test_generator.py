# ----------------------------------------------------------------------
# test_generator.py  placement, wiring and build of small cases
# ----------------------------------------------------------------------

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from oxadderdeck.generator import BuildError, build
from oxadderdeck.generator.cellplan import plan_cell
from oxadderdeck.generator.frame import Frame
from oxadderdeck.generator.placement import place
from oxadderdeck.generator.wiring import Model
from oxadderdeck.kit import design_rules, template_rules
from oxadderdeck.netlist import NetlistError, read_cell

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "generator"
WIDTHS = {"n": 0.74, "p": 1.12}


def case(name):
    return read_cell(CASES / name / f"{name}.spice", name)


def settings(name):
    return build.settings_of(CASES / name, name)


@pytest.fixture(scope="module")
def rules():
    return design_rules(), template_rules()


# ----------------------------------------------------------------------
# schematic reader
# ----------------------------------------------------------------------

def test_reader_takes_the_cell():
    cell = case("case_nand2")
    assert cell.ports == ("A", "B", "Y", "VDD", "VSS")
    assert [(d.name, d.kind, d.width) for d in cell.devices][:2] == [("XPA", "p", 1.12), ("XPB", "p", 1.12)]


@pytest.mark.parametrize("text, words", [
    (None, "not found"),
    (".subckt c A VSS\nXN1 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "no .ends"),
    (".subckt c A VSS\nXN1 A A VSS VSS sg13_lv_nmos w=0.7x4u l=0.13u\n.ends\n", "not understood"),
    (".subckt c A VSS\nXN1 A A VSS VSS nokit_nmos w=0.74u l=0.13u\n.ends\n", "is not a 1.2 V MOS"),
    (".subckt c A VSS\nXN1 A A VSS VSS sg13_lv_nmos l=0.13u\n.ends\n", "no w="),
])
def test_reader_refuses_bad_schematics(tmp_path, text, words):
    path = tmp_path / "c.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(NetlistError, match=words):
        read_cell(path, "c")


# ----------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------

def test_placement_fits_one_half_in_two_columns():
    placing = dict(settings("case_nand2")["placement"], columns=2)
    placement = place(case("case_nand2"), placing)
    assert placement.columns == 2
    assert placement.breaks == 0
    assert all(slot is None for slot in placement.rows[1, "n"] + placement.rows[1, "p"])


def test_placement_one_column_fewer_is_infeasible():
    placing = dict(settings("case_nand2")["placement"], columns=1)
    with pytest.raises(BuildError, match="case_nand2: placement: infeasible with 1 columns"):
        place(case("case_nand2"), placing)


def test_placement_conflict_limit_fails_the_build():
    cell = read_cell(ROOT / "cells/oxa_fa18a_1/oxa_fa18a_1.spice")
    with pytest.raises(BuildError, match="oxa_fa18a_1: placement: .* not proved least within 10 conflicts"):
        place(cell, {}, conflict_limit=10)


def test_placement_refuses_an_unknown_device():
    with pytest.raises(BuildError, match="unknown device XQ9"):
        place(case("case_nand2"), {"half": {"XQ9": 0}})


# ----------------------------------------------------------------------
# frame
# ----------------------------------------------------------------------

def test_frame_widest_pmos_fits_and_one_grid_step_more_does_not(rules):
    Frame(*rules, 1, {"n": 0.74, "p": 1.24})
    with pytest.raises(BuildError, match="PMOS row is too wide"):
        Frame(*rules, 1, {"n": 0.74, "p": 1.245})


# ----------------------------------------------------------------------
# wiring
# ----------------------------------------------------------------------

def latch(rules):
    cell = case("case_latch")
    placement = place(cell, settings("case_latch")["placement"])
    frame = Frame(*rules, placement.columns, WIDTHS)
    return cell, frame, plan_cell(cell, placement, frame)


def test_wiring_latch_on_the_full_grid(rules):
    cell, frame, plan = latch(rules)
    wiring = Model(cell, frame, plan).solve(20_000_000)
    assert {net for _, _, net in wiring.shapes} >= {"Q", "QN"}
    assert set(wiring.pins) == {"Q", "QN"}


def test_wiring_latch_one_track_fewer_has_no_wiring(rules):
    cell, frame, plan = latch(rules)
    lower = frame.halves[0].rows
    narrow = copy.deepcopy(frame)
    top_gap_row = max(y for y in lower if y < min(frame.halves[0].contacts["p"]))
    narrow.rows = [row for row in frame.rows if row[0] != top_gap_row]
    assert len(narrow.rows) == len(frame.rows) - 1
    with pytest.raises(BuildError, match="case_latch: wiring: no wiring exists on this grid"):
        Model(cell, narrow, plan).solve(20_000_000)


def test_wiring_step_limit_fails_the_build(rules):
    cell, frame, plan = latch(rules)
    with pytest.raises(BuildError, match="case_latch: wiring: step limit 1000 reached"):
        Model(cell, frame, plan).solve(1000)


# ----------------------------------------------------------------------
# build
# ----------------------------------------------------------------------

def shapes(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {(info.layer, info.datatype): sorted(str(s) for s in top.shapes(index).each())
            for index, info in zip(layout.layer_indexes(), layout.layer_infos())}


def test_build_twice_gives_the_same_lef_and_shapes(tmp_path):
    for run in ("one", "two"):
        build.generate_apart("case_nand2", cells=CASES, build=tmp_path / run)
    assert (tmp_path / "one/lef/case_nand2.lef").read_bytes() == (tmp_path / "two/lef/case_nand2.lef").read_bytes()
    assert shapes(tmp_path / "one/gds/case_nand2.gds") == shapes(tmp_path / "two/gds/case_nand2.gds")


def test_build_of_an_unwireable_grid_draws_nothing(tmp_path, monkeypatch):
    class Narrow(Frame):
        def __post_init__(self):
            super().__post_init__()
            gap = [y for y in self.halves[0].rows if y < min(self.halves[0].contacts["p"])]
            self.rows = [row for row in self.rows if row[0] != max(gap)]

    monkeypatch.setattr(build, "Frame", Narrow)
    with pytest.raises(BuildError, match="no wiring exists"):
        build.generate("case_latch", cells=CASES, build=tmp_path)
    assert not (tmp_path / "gds").exists()


def test_build_refuses_missing_settings(tmp_path):
    folder = tmp_path / "case_inv"
    folder.mkdir()
    (folder / "case_inv.spice").write_text((CASES / "case_inv/case_inv.spice").read_text())
    with pytest.raises(BuildError, match="settings not found"):
        build.generate("case_inv", cells=tmp_path, build=tmp_path / "build")


# ----------------------------------------------------------------------
# kit inputs
# ----------------------------------------------------------------------

def test_rule_table_and_template_refuse_missing_or_garbled_files(tmp_path, monkeypatch):
    from oxadderdeck.kit import KitError
    garbled = tmp_path / "garbled"
    garbled.write_text("{ not json = [")
    with pytest.raises(KitError, match="rule table not found"):
        design_rules(tmp_path / "missing.json")
    with pytest.raises(KitError, match="rule table unreadable"):
        design_rules(garbled)
    with pytest.raises(KitError, match="template rules not found"):
        template_rules(tmp_path / "missing.toml")
    with pytest.raises(KitError, match="template rules unreadable"):
        template_rules(garbled)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        design_rules()


# ----------------------------------------------------------------------
# small pickers and the library abstract
# ----------------------------------------------------------------------

def test_spanning_tree_joins_the_nearest_whatever_the_order():
    from oxadderdeck.generator.wiring import Primitive, _spanning_tree

    def terminal(index, x):
        return Primitive(index, "M1", "fixed", (x, 0, x + 100, 100), ("terminal", "diffusion"), fixed="N", half=0)

    near, middle, far = terminal(0, 0), terminal(1, 1000), terminal(2, 5000)
    edges = {frozenset((a.box[0], b.box[0])) for a, b in _spanning_tree([near, middle, far])}
    reverse = {frozenset((a.box[0], b.box[0])) for a, b in _spanning_tree([far, middle, near])}
    assert edges == reverse == {frozenset((0, 1000)), frozenset((1000, 5000))}


def test_library_abstract_needs_every_cell(tmp_path):
    (tmp_path / "lef").mkdir()
    with pytest.raises(BuildError, match="case_inv: LEF not built"):
        build.write_library(["case_inv"], tmp_path)
    (tmp_path / "lef" / "case_inv.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(BuildError, match="case_inv: LEF has no macro case_inv"):
        build.write_library(["case_inv"], tmp_path)


# ----------------------------------------------------------------------
# hash seed of the command line
# ----------------------------------------------------------------------

@pytest.mark.parametrize("seed", [None, "", "1", "random"])
def test_command_starts_again_under_hash_seed_zero(seed):
    environ = {} if seed is None else {"PYTHONHASHSEED": seed}
    calls = []
    build.fixed_hash_seed(["--one", "oxa_case_1"], environ, lambda path, args: calls.append(args))
    assert environ["PYTHONHASHSEED"] == "0"
    assert len(calls) == 1 and calls[0][1:] == ["-m", "oxadderdeck.generator", "--one", "oxa_case_1"]


def test_command_under_hash_seed_zero_goes_on():
    calls = []
    build.fixed_hash_seed([], {"PYTHONHASHSEED": "0"}, lambda path, args: calls.append(args))
    assert calls == []


def build_under_hash_seed(seed, folder):
    """case_part built in a process of its own with the given hash seed, the command's restart
    bypassed, so that the build itself is what is compared."""
    script = ("import json, sys; from pathlib import Path; from oxadderdeck.generator import build; "
              "report = build.generate('case_part', cells=Path(sys.argv[1]), build=Path(sys.argv[2])); "
              "print(json.dumps(report['wiring'], sort_keys=True))")
    result = subprocess.run([sys.executable, "-c", script, str(CASES), str(folder)], cwd=ROOT,
                            env=dict(os.environ, PYTHONHASHSEED=seed), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_wiring_held_in_part_is_the_same_under_two_hash_seeds(tmp_path):
    one, two = (build_under_hash_seed(seed, tmp_path / seed) for seed in ("0", "1"))
    assert one["router"]["first_wiring"] == "router, in part"
    assert one == two
    assert (tmp_path / "0/lef/case_part.lef").read_bytes() == (tmp_path / "1/lef/case_part.lef").read_bytes()
    assert shapes(tmp_path / "0/gds/case_part.gds") == shapes(tmp_path / "1/gds/case_part.gds")
