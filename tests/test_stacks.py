# ----------------------------------------------------------------------
# test_stacks.py  supply via stacks and access points before detailed routing
# ----------------------------------------------------------------------

import os
import subprocess
from ctypes.util import find_library
from pathlib import Path

import pytest

from oxadderdeck.block.stacks import conflicts, distance, place

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stacks"
PAD   = ("Metal2", (0, 0, 2200, 290))

# The access point search spends close to half of its time in glibc's malloc and free, so
# jemalloc is preloaded for it where it is installed. The points it finds stay the same.
PRELOAD = {"LD_PRELOAD": find_library("jemalloc")} if find_library("jemalloc") else {}


def narrow_or_wide(width):
    return 210 if width < 390 else 240


# ----------------------------------------------------------------------
# geometry
# ----------------------------------------------------------------------

@pytest.mark.parametrize("orient, expected", [
    ("R0",   (110, 220, 210, 420)),
    ("MY",   (810, 220, 910, 420)),
    ("MX",   (110, 1620, 210, 1820)),
    ("R180", (810, 1620, 910, 1820)),
])
def test_place_in_each_orientation(orient, expected):
    assert place((100, 200, 200, 400), orient, (10, 20), (1000, 2000)) == expected


def test_place_refuses_a_turned_cell():
    with pytest.raises(ValueError, match="R90"):
        place((0, 0, 1, 1), "R90", (0, 0), (10, 10))


def test_distance():
    assert distance((0, 0, 10, 10), (15, 0, 20, 10)) == 5
    assert distance((0, 0, 10, 10), (13, 14, 20, 20)) == 5
    assert distance((0, 0, 10, 10), (5, 5, 20, 20)) <= 0


# ----------------------------------------------------------------------
# conflicts
# ----------------------------------------------------------------------

def test_pad_just_inside_spacing_is_a_conflict():
    shapes = [("Metal2", (2200 + 209, 0, 2600, 290), "n1", "u1")]
    found = conflicts({("VDD", 0, 0): [PAD]}, shapes, {"Metal2": narrow_or_wide})
    assert found == {("VDD", 0, 0): ("Metal2", "u1", (2409, 0, 2600, 290))}


def test_pad_at_spacing_is_clear():
    shapes = [("Metal2", (2200 + 210, 0, 2600, 290), "n1", "u1")]
    assert conflicts({("VDD", 0, 0): [PAD]}, shapes, {"Metal2": narrow_or_wide}) == {}


def test_wide_shape_needs_the_wide_spacing():
    wide = [("Metal2", (2200 + 230, 0, 2200 + 230 + 400, 400), "n1", "u1")]
    narrow = [("Metal2", (2200 + 230, 0, 2200 + 230 + 200, 400), "n1", "u1")]
    assert conflicts({("VDD", 0, 0): [PAD]}, wide, {"Metal2": narrow_or_wide})
    assert conflicts({("VDD", 0, 0): [PAD]}, narrow, {"Metal2": narrow_or_wide}) == {}


def test_same_net_metal_is_no_conflict_and_an_obstruction_is():
    same = [("Metal2", (100, 0, 300, 290), "VDD", "u1")]
    obstruction = [("Metal2", (100, 0, 300, 290), None, "u1")]
    assert conflicts({("VDD", 0, 0): [PAD]}, same, {"Metal2": narrow_or_wide}) == {}
    assert conflicts({("VDD", 0, 0): [PAD]}, obstruction, {"Metal2": narrow_or_wide})


@pytest.mark.parametrize("order", [1, -1])
def test_only_the_touching_stack_is_found_in_either_order(order):
    stacks = dict(list({("VDD", 0, 0): [PAD],
                        ("VDD", 50000, 0): [("Metal2", (50000, 0, 52200, 290))]}.items())[::order])
    shapes = [("Metal2", (51000, 100, 51200, 500), "n1", "u2")][::order]
    found = conflicts(stacks, shapes, {"Metal2": narrow_or_wide})
    assert list(found) == [("VDD", 50000, 0)]


@pytest.mark.parametrize("order", [1, -1])
def test_long_shape_from_far_left_is_still_compared(order):
    pad = ("Metal2", (50000, 0, 52200, 290))
    shapes = [("Metal2", (0, 100, 51000, 300), None, "u1"),
              ("Metal2", (90000, 0, 90200, 290), None, "u2")][::order]
    found = conflicts({("VDD", 51100, 145): [pad]}, shapes, {"Metal2": narrow_or_wide})
    assert found == {("VDD", 51100, 145): ("Metal2", "u1", (0, 100, 51000, 300))}


def test_layer_without_rule_fails():
    with pytest.raises(KeyError, match="Metal2"):
        conflicts({("VDD", 0, 0): [PAD]}, [], {})


# ----------------------------------------------------------------------
# database and flow hook
# ----------------------------------------------------------------------

def openroad(args, folder, **extra):
    environment = dict(os.environ, PROJECT_DIR=str(ROOT), BLOCK_DIR=str(ROOT / "block"), CASE_DIR=str(CASES),
                       RESULTS_DIR=str(folder),
                       PYTHONPATH=str(ROOT), **extra)
    result = subprocess.run(["openroad", "-exit", "-no_splash", *args], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def check(odb, folder):
    return openroad(["-python", str(ROOT / "oxadderdeck/block/stacks.py"), "check", "--odb", str(odb)], folder)


@pytest.fixture(scope="module")
def built(shared):
    def make(folder):
        code, log = openroad(["-no_init", str(CASES / "case.tcl")], folder, CASE_REMOVE="1")
        (folder / "case.log").write_text(log)
        assert code == 0, log

    folder = shared("stacks_built", make)
    return folder, (folder / "case.log").read_text()


def test_strap_over_a_crossing_is_found(built):
    folder, _ = built
    code, log = check(folder / "before.odb", folder)
    assert code == 1, log
    assert "touches u_under on Metal2" in log
    assert "u_clear" not in log


def test_hook_removes_it_and_the_check_passes(built):
    folder, log = built
    assert "stacks: removed 6 shapes" in log
    code, log = check(folder / "after.odb", folder)
    assert code == 0, log
    assert "stacks: pass" in log


def test_missing_database_fails(tmp_path):
    code, log = check(tmp_path / "missing.odb", tmp_path)
    assert code != 0
    assert "stacks: pass" not in log


@pytest.mark.parametrize("line, message", [
    ("VDD via_nokit 1 2", "unreadable line"),
    ("VDD via_nokit 1 2 1 2", "listed shapes not found"),
])
def test_garbled_or_unmatched_listing_fails(built, tmp_path, line, message):
    folder, _ = built
    listing = tmp_path / "stacks.txt"
    listing.write_text(line + "\n")
    script = tmp_path / "remove.tcl"
    script.write_text(f"read_db {folder / 'before.odb'}\n"
                      f"source {ROOT / 'block' / 'vias.tcl'}\n"
                      f"remove_listed_shapes {listing}\n")
    code, log = openroad(["-no_init", str(script)], tmp_path)
    assert code != 0
    assert message in log


# ----------------------------------------------------------------------
# access points before detailed routing
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def searched(built, shared):
    """The case with its ports placed and the access point search run, as global routing
    leaves it for the detailed router."""
    def make(folder):
        script = folder / "search.tcl"
        script.write_text(f"read_db {built[0] / 'before.odb'}\n"
                          "place_pins -hor_layers Metal3 -ver_layers Metal2\n"
                          "pin_access\n"
                          f"write_db {folder / 'searched.odb'}\n")
        code, log = openroad(["-no_init", str(script)], folder, **PRELOAD)
        assert code == 0, log

    return shared("stacks_searched", make) / "searched.odb"


def route_hook(tmp_path, database, place_ports=False, added=False):
    """Exit status and log of block/route.tcl on a database, its ports placed here or in it,
    and with or without a cell added after the access point search."""
    lines = [f"read_db {database}"]
    if place_ports:
        lines.append("place_pins -hor_layers Metal3 -ver_layers Metal2")
    if added:
        lines += ["set block [ord::get_db_block]",
                  "set added [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_inv_1] u_added]",
                  "[$added findITerm A] connect [$block findNet a]"]
    lines.append(f"source {ROOT / 'block' / 'route.tcl'}")
    script = tmp_path / "route.tcl"
    script.write_text("\n".join(lines) + "\n")
    return openroad(["-no_init", str(script)], tmp_path)


def test_hook_passes_once_every_pin_has_an_access_point(searched, tmp_path):
    code, log = route_hook(tmp_path, searched)
    assert code == 0, log
    assert "stacks: removed 6 shapes" in log
    assert "route: every connected pin holds an access point" in log


def test_cell_added_after_the_search_fails(searched, tmp_path):
    code, log = route_hook(tmp_path, searched, added=True)
    assert code != 0
    assert "route: 1 connected pins without an access point, first u_added/A" in log


def test_hook_without_the_search_fails(built, tmp_path):
    code, log = route_hook(tmp_path, built[0] / "before.odb", place_ports=True)
    # ten pins of the two adders and seven ports
    assert code != 0
    assert "route: 17 connected pins without an access point" in log
    assert "every connected pin holds" not in log
