# ----------------------------------------------------------------------
# conftest.py  long tests first, so that both workers end together
# ----------------------------------------------------------------------

# The tests below run the router's pin access, a generator build, the kit's DRC decks or
# ngspice. They are handed out first, the longest first, and make test gives each worker one
# test at a time, so that neither worker is left with one of them while the other stands idle.
# A test that is not listed keeps its place, so a stale name costs time and nothing else.

# seconds of one core
LONG = {
    "test_pin_access.py::test_library_pins_all_have_access[oxa_fa28_1]":                     16,
    "test_pin_access.py::test_library_pins_all_have_access[oxa_fa18a_1]":                    12,
    "test_widths.py::test_step_cases_draw_each_width_in_both_orders_and_pass_the_kit_deck": 16,
    "test_stacks.py::test_cell_added_after_the_search_fails":                                9,
    "test_stacks.py::test_hook_passes_once_every_pin_has_an_access_point":                   7,
    "test_leakage_probe.py::test_leakage_agrees_with_extracted_probe":                       5,
    "test_generator.py::test_build_twice_gives_the_same_lef_and_shapes":                     4,
    "test_generator.py::test_build_of_an_unwireable_grid_draws_nothing":                     4,
    "test_generator.py::test_wiring_latch_one_track_fewer_has_no_wiring":                    4,
}


def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: -LONG.get(f"{item.path.name}::{item.name}", 0))
