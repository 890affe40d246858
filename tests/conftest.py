# ----------------------------------------------------------------------
# conftest.py  long tests first, and work shared by both workers
# ----------------------------------------------------------------------

import fcntl
import os
import shutil

import pytest

# ----------------------------------------------------------------------
# long tests first
# ----------------------------------------------------------------------

# The tests below run the router's pin access, a generator build or the kit's DRC decks. They
# are handed out first, the longest first, and make test gives each worker one test at a time,
# so that neither worker is left with one of them while the other stands idle.
# A test that is not listed keeps its place, so a stale name costs time and nothing else. The
# stacks case is searched once for the two tests that read it, so only the first is listed.

# seconds of one core, with four cells in the library
LONG = {
    "test_widths.py::test_step_cases_draw_each_width_in_both_orders_and_pass_the_kit_deck": 25,
    "test_pin_access.py::test_library_pins_all_have_access[oxa_fa28_1]":                     17,
    "test_pin_access.py::test_library_pins_all_have_access[oxa_fa18a_1]":                    15,
    "test_generator.py::test_wiring_held_in_part_is_the_same_under_two_hash_seeds":          11,
    "test_pin_access.py::test_library_pins_all_have_access[oxa_fa9b_1]":                     10,
    "test_stacks.py::test_hook_passes_once_every_pin_has_an_access_point":                   9,
    "test_generator.py::test_wiring_latch_one_track_fewer_has_no_wiring":                    6,
    "test_generator.py::test_build_of_an_unwireable_grid_draws_nothing":                     6,
    "test_generator.py::test_build_twice_gives_the_same_lef_and_shapes":                     6,
    "test_pin_access.py::test_library_pins_all_have_access[oxa_fa13a_1]":                    6,
}


def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: -LONG.get(f"{item.path.name}::{item.name}", 0))


# ----------------------------------------------------------------------
# work shared by both workers
# ----------------------------------------------------------------------

# A module fixture runs once in each worker. A fixture that makes its files with shared() makes
# them once in the whole run instead, in the run's base folder above those of the workers, and
# a lock holds the other worker until they are made. A make that fails leaves no mark, so the
# next test that asks runs it again and fails in turn.

@pytest.fixture(scope="session")
def shared(tmp_path_factory):
    root = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        root = root.parent

    def once(name, make):
        folder, made = root / name, root / f"{name}.made"
        with open(root / f"{name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not made.exists():
                shutil.rmtree(folder, ignore_errors=True)
                folder.mkdir()
                make(folder)
                made.touch()
        return folder

    return once
