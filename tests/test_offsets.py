# ----------------------------------------------------------------------
# test_offsets.py  site offsets of the offset cells near the stacks
# ----------------------------------------------------------------------

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

from oxadderdeck.block.offset_rows import Row, pack
from oxadderdeck.block.offsets import (OffsetError, Pad, clear_offset, common_phase, judge, master_pads,
                                       master_reach, meets, named, near_offsets, offset_of, spans, strap_pitch,
                                       targets, widest_pads)

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "block"
SITE    = 480
STRAP   = 5 * SITE
TIMEOUT = 120

spec     = importlib.util.spec_from_file_location("make_top", ROOT / "block" / "make_top.py")
make_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_top)


# ----------------------------------------------------------------------
# offsets near a pad
# ----------------------------------------------------------------------

# the block's grid at 79 sites: VDD pads 1.84 um wide, VSS straps 18.96 um on, 0.21 um spacing,
# cells 0.08 um past a site boundary from the VDD strap centre
PADS_79 = [(-920, 920, 210), (18960 - 920, 18960 + 920, 210)]


def test_near_offsets_of_a_ten_site_cell_by_hand():
    # (4.80 + 1.84 + 2 x 0.21) / 0.48 = 14.7, so 15 offsets for each net's pads
    near = near_offsets(4800, PADS_79, SITE, 79, 80)
    assert near == [0, 1, 2] + list(range(27, 42)) + list(range(67, 79))


@pytest.mark.parametrize("phase, near", [(170, False), (169, True)])
def test_gap_of_the_spacing_to_the_right_of_a_pad_is_clear(phase, near):
    # offset 2 puts the left edge 1130 nm (pad half width and spacing) or 1129 nm from the centre
    found = near_offsets(960, [(-920, 920, 210)], SITE, 20, phase)
    assert (2 in found) is near
    assert 1 in found and 3 not in found


@pytest.mark.parametrize("phase, near", [(310, False), (311, True)])
def test_gap_of_the_spacing_to_the_left_of_a_pad_is_clear(phase, near):
    # offset 15 puts the right edge 1130 nm or 1129 nm left of the next period's pad centre
    found = near_offsets(960, [(-920, 920, 210)], SITE, 20, phase)
    assert (15 in found) is near
    assert 16 in found and 14 not in found


def test_pads_given_in_another_period_fall_on_the_same_offsets():
    shifted = [(left + 3 * 79 * SITE, right + 3 * 79 * SITE, spacing) for left, right, spacing in PADS_79]
    assert near_offsets(4800, shifted, SITE, 79, 80) == near_offsets(4800, PADS_79, SITE, 79, 80)


def test_cell_as_wide_as_the_pitch_fails():
    with pytest.raises(OffsetError, match="outside one strap pitch"):
        near_offsets(20 * SITE, [(-920, 920, 210)], SITE, 20, 0)


# ----------------------------------------------------------------------
# clear offset, targets and judgement
# ----------------------------------------------------------------------

@pytest.mark.parametrize("near, clear", [
    (list(range(0, 5)) + list(range(10, 13)), 16),   # gaps 5 to 9 and 13 to 19, the second wider
    (list(range(0, 5)) + list(range(14, 17)), 9),    # gaps 5 to 13 and 17 to 19, the first wider
])
def test_clear_offset_is_the_farthest_from_every_pad(near, clear):
    assert clear_offset(near, 20) == clear


def test_clear_offset_of_equal_gaps_is_the_lowest():
    assert clear_offset([0, 10], 20) == 5


def test_clear_offset_without_a_near_one_is_the_first():
    assert clear_offset([], 20) == 0


def test_every_offset_near_leaves_no_clear_one():
    with pytest.raises(OffsetError, match="every one of the 20 site offsets"):
        clear_offset(list(range(20)), 20)


def test_targets_are_near_plain_then_mirrored_then_clear():
    assert targets([3, 4], 10) == [(3, False, None), (4, False, None), (3, True, None), (4, True, None),
                                   (8, False, None)]


def test_single_height_targets_take_both_row_orientations():
    assert targets([3, 4], 10, single=True) == [
        (3, False, False), (4, False, False), (3, True, False), (4, True, False),
        (3, False, True), (4, False, True), (3, True, True), (4, True, True), (8, False, None)]


def test_exact_set_is_judged_whole():
    assert judge(targets([3, 4], 10), [3, 4]) == ([], [], [(8, False, None)])


def test_exact_single_height_set_is_judged_whole():
    taken = [(k, False, False) if flipped is None else (k, mirrored, flipped)
             for k, mirrored, flipped in targets([3, 4], 10, single=True)]
    assert judge(taken, [3, 4], single=True) == ([], [], [(8, False, False)])


def test_missing_extra_and_clear_cells_are_named():
    taken = [(3, False, None), (3, False, None), (4, False, None), (3, True, None), (8, False, None),
             (9, True, None)]
    assert judge(taken, [3, 4]) == ([(4, True, None)], [(3, False, None)], [(8, False, None), (9, True, None)])


@pytest.mark.parametrize("dropped", [(4, False, True), (4, True, True), (4, False, False), (4, True, False)])
def test_single_height_cell_missing_in_one_orientation_fails(dropped):
    # every other orientation present, the missing one taken twice in another orientation
    wanted = [(k, mirrored, flipped) for k in (3, 4) for mirrored in (False, True) for flipped in (False, True)]
    taken  = [key for key in wanted if key != dropped] + [(4, not dropped[1], dropped[2]), (8, False, False)]
    assert judge(taken, [3, 4], single=True) == ([dropped], [(4, not dropped[1], dropped[2])], [(8, False, False)])
    assert judge(taken, [3, 4], single=False)[0] == [(3, False, None), (3, True, None), (4, False, None),
                                                     (4, True, None)]


def test_no_cell_misses_every_offset():
    assert judge([], [3]) == ([(3, False, None), (3, True, None)], [], [])
    assert judge([], [3], single=True) == ([(3, False, False), (3, False, True), (3, True, False),
                                            (3, True, True)], [], [])


def test_named_list_is_cut_after_twelve():
    assert named([(k, k % 2 == 1, None) for k in range(14)]).endswith("10, 11 mirrored and 2 more")


def test_single_height_cells_are_named_by_orientation():
    assert named([(3, False, False), (3, True, False), (3, False, True), (3, True, True)]) == \
        "3 R0, 3 MY, 3 MX, 3 R180"


@pytest.mark.parametrize("offsets, text", [([27, 28, 67, 68, 78, 0, 1, 2], "27 to 28, 67 to 68, 78 to 2"),
                                           ([5], "5"), ([], "none"), (list(range(79)), "0 to 78")])
def test_spans_read_round_the_pitch(offsets, text):
    assert spans(offsets, 79) == text


# ----------------------------------------------------------------------
# grid
# ----------------------------------------------------------------------

@pytest.mark.parametrize("centres", [[1000, 1000 + STRAP, 1000 + 3 * STRAP],
                                     [1000 + 3 * STRAP, 1000 + STRAP, 1000]])
def test_unequal_strap_pitch_fails_in_either_order(centres):
    with pytest.raises(OffsetError, match="unequal pitches"):
        strap_pitch(centres, SITE)


def test_pitch_off_the_site_grid_fails():
    with pytest.raises(OffsetError, match="no whole number of sites"):
        strap_pitch([0, STRAP + 1], SITE)


def test_one_strap_fails():
    with pytest.raises(OffsetError, match="at least two"):
        strap_pitch([1000], SITE)


def test_cells_off_one_site_grid_fail():
    assert common_phase([1100, 1100 + 7 * SITE], 1000, SITE) == 100
    with pytest.raises(OffsetError, match="phases"):
        common_phase([1100, 1107], 1000, SITE)


def test_offset_and_mirroring_of_each_orientation():
    orients = ("R0", "MX", "MY", "R180")
    assert [offset_of(1000 + 12 * SITE, orient, 1000, SITE, 5) for orient in orients] == \
        [(2, False, None), (2, False, None), (2, True, None), (2, True, None)]
    assert [offset_of(1000 + 12 * SITE, orient, 1000, SITE, 5, single=True) for orient in orients] == \
        [(2, False, False), (2, False, True), (2, True, False), (2, True, True)]
    with pytest.raises(OffsetError, match="orientation R90"):
        offset_of(1000, "R90", 1000, SITE, 5)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_pad_of_a_net_is_taken_in_either_order(order):
    stacks = {("VDD", 1000, 0): [("Metal2", (80, -145, 1920, 145))],
              ("VDD", 1000, 7560): [("Metal2", (0, 7415, 2000, 7705)), ("Metal3", (35, 7460, 1965, 7660))],
              ("VSS", 3000, 0): [("Metal2", (2080, -145, 3920, 145))]}
    stacks = dict(list(stacks.items())[::order])
    assert widest_pads(stacks, {"VDD": [1000], "VSS": [3000]}) == [
        Pad("VDD", "Metal2", -1000, 1000, 290), Pad("VDD", "Metal3", -965, 965, 200),
        Pad("VSS", "Metal2", -920, 920, 290)]


def test_stack_off_every_strap_is_left_out():
    # a stack on the ring, which lies outside the core
    stacks = {("VDD", 1000, 0): [("Metal2", (80, -145, 1920, 145))],
              ("VDD", -9000, 0): [("Metal2", (-11400, -145, -6600, 145))]}
    assert widest_pads(stacks, {"VDD": [1000]}) == [Pad("VDD", "Metal2", -920, 920, 290)]


def test_straps_without_a_stack_fail():
    stacks = {("VDD", 1000, 0): [("Metal2", (80, -145, 1920, 145))]}
    with pytest.raises(OffsetError, match="no supply stack on the VSS straps"):
        widest_pads(stacks, {"VDD": [1000], "VSS": [3000]})


def rule(width):
    return 240 if width >= 390 else 210


@pytest.mark.parametrize("pad_width, shape_width, spacing", [(290, 200, 210), (290, 500, 240), (500, 200, 240)])
def test_spacing_is_that_of_the_wider_of_pad_and_shape(pad_width, shape_width, spacing):
    grid = type("Grid", (), {"pads": [Pad("VSS", "Metal2", -920, 920, pad_width)], "nets": {"VSS": 18960}})
    assert master_pads(grid, {"Metal2": shape_width}, {"Metal2": rule}) == [(18040, 19880, spacing)]


def test_reach_holds_a_pad_at_every_strap_of_its_net():
    grid = type("Grid", (), {"pads": [Pad("VDD", "Metal2", -920, 920, 290), Pad("VSS", "Metal2", -900, 900, 290)],
                             "centres": {"VDD": [1000, 20680], "VSS": [10840]}})
    assert master_reach(grid, {"Metal2": 200}, {"Metal2": rule}) == [
        (80, 1920, 210), (19760, 21600, 210), (9940, 11740, 210)]


@pytest.mark.parametrize("left, near", [(2130, False), (2129, True), (-1130, False), (-1129, True)])
def test_cell_meets_a_pad_only_within_the_spacing(left, near):
    # a pad from 80 to 1920 nm and 0.21 um spacing, a cell 1 um wide to its right and to its left
    assert meets(left, left + 1000, [(80, 1920, 210)]) is near


def test_no_pad_is_met_where_no_strap_is():
    assert not meets(0, 1000, [])


def test_pads_on_layers_without_cell_metal_are_left_out():
    grid = type("Grid", (), {"pads": [Pad("VDD", "Metal3", -965, 965, 200)], "nets": {"VDD": 0}})
    assert master_pads(grid, {"Metal2": 200}, {"Metal2": rule, "Metal3": rule}) == []
    with pytest.raises(OffsetError, match="no spacing rule for layer Metal3"):
        master_pads(grid, {"Metal3": 200}, {"Metal2": rule})


def test_block_netlist_is_its_generator_output():
    assert (ROOT / "block" / "top.v").read_text() == make_top.netlist()


# ----------------------------------------------------------------------
# packing along the rows
# ----------------------------------------------------------------------

def offset_at(row, i):
    return (row.x // SITE + i) % 10


def rows(count, sites=12, alternate=False):
    return [Row(f"ROW_{k}", 0, -k * 7560, -k * 7560 + 7560, sites, "MX" if alternate and k % 2 else "R0")
            for k in range(count)]


def test_each_cell_takes_the_nearest_wanted_offset():
    # from site 0: offset 3 after three sites, then 6 abutted, then 5 mirrored in the next row
    wanted = [(5, True, None), (3, False, None), (6, False, None)]
    placed, state = pack(wanted, 3, rows(2), (0, 0), 10, offset_at)
    assert placed == [(1, 5, True), (0, 3, False), (0, 6, False)]
    assert state == (1, 8)


def test_packing_continues_where_the_last_master_ended():
    placed, state = pack([(9, False, None)], 2, rows(2, sites=20), (0, 8), 10, offset_at)
    assert placed == [(0, 9, False)] and state == (0, 11)


@pytest.mark.parametrize("sites, fits", [(12, True), (11, False)])
def test_row_just_long_enough_for_the_farthest_offset(sites, fits):
    # offset 9 and a cell of three sites need twelve sites
    if fits:
        assert pack([(9, False, None)], 3, rows(1, sites), (0, 0), 10, offset_at)[0] == [(0, 9, False)]
    else:
        with pytest.raises(OffsetError, match="the rows hold 0 of 1 cells"):
            pack([(9, False, None)], 3, rows(1, sites), (0, 0), 10, offset_at)


def test_flipped_cells_wait_for_a_row_of_their_orientation():
    # rows R0, MX, R0: the free cell and the plain one take offsets 1 and 4 of the first row, and
    # the flipped cell, whose offset 2 comes first there, waits for the second row
    wanted = [(2, False, True), (4, True, False), (1, False, None)]
    placed, state = pack(wanted, 3, rows(3, sites=20, alternate=True), (0, 0), 10, offset_at)
    assert placed == [(1, 2, False), (0, 4, True), (0, 1, False)]
    assert state == (1, 5)


def test_site_out_of_reach_of_a_pad_passes_to_the_same_offset_one_pitch_on():
    # offset 3 reaches no pad below site 10, so its cell waits for site 13, and offset 6 is taken
    # before it at site 6
    def reaches(row, site, offset):
        return offset != 3 or site >= 10

    placed, state = pack([(3, False, None), (6, False, None)], 3, rows(1, sites=20), (0, 0), 10, offset_at, reaches)
    assert placed == [(0, 13, False), (0, 6, False)] and state == (0, 16)


def test_offset_out_of_reach_in_the_whole_row_goes_to_the_next():
    def reaches(row, site, offset):
        return row.name != "ROW_0"

    placed, state = pack([(3, False, None)], 3, rows(2, sites=20), (0, 0), 10, offset_at, reaches)
    assert placed == [(1, 3, False)] and state == (1, 6)


@pytest.mark.parametrize("flipped", [False, True])
def test_no_row_of_the_orientation_fails(flipped):
    with pytest.raises(OffsetError, match="the rows hold 1 of 2 cells"):
        pack([(1, False, None), (2, False, flipped)], 3, [rows(2, alternate=True)[int(not flipped)]], (0, 0), 10,
             offset_at)


# ----------------------------------------------------------------------
# offset cells of the floorplan
# ----------------------------------------------------------------------

PORTS  = {"oxa_fa18a_1": ".A(a), .B(b), .CI(c), .S_N(), .CO_N()",
          "oxa_fa28_1":  ".A(a), .B(b), .CI(c), .S(), .CO()",
          "oxa_case_sh": ".A(a), .Y()",
          "sg13g2_inv_1": ".A(a), .Y()"}
PREFIX = {"oxa_fa18a_1": "u_", "oxa_fa28_1": "u_fa28_", "oxa_case_sh": "u_short_", "sg13g2_inv_1": "u_inv_"}
WIDTH  = {"oxa_fa18a_1": 4800, "oxa_fa28_1": 6240, "oxa_case_sh": 1920}


def block_count(master):
    """Offset cells of a master that the netlist generator gives with the block's configuration."""
    return make_top.offset_count(WIDTH[master], single=master == "oxa_case_sh")


def floorplan(tmp_path, counts, row_sites=150, rows=40, double=True, extra=()):
    """Exit status, output, placed cells and rows of block/offsets.tcl after the block's grid on a
    core of row_sites sites by rows single-height rows, with counts offset cells of each master,
    and the database it leaves."""
    lines = ["module offsets_case (a, b, c);", "  input a, b, c;"]
    for master, count in counts.items():
        lines += [f"  {master} {PREFIX[master]}offset{k:03d} ({PORTS[master]});" for k in range(count)]
    lines += [f"  {master} {name} ({PORTS[master]});" for master, name in extra]
    netlist = tmp_path / "case.v"
    netlist.write_text("\n".join(lines + ["endmodule", ""]))

    # the grid's ring needs 16.5 um beside the core
    left, bottom = 20.16, 22.68
    right, top   = left + row_sites * 0.48, bottom + rows * 3.78
    database     = tmp_path / "case.odb"
    environment  = dict(os.environ, PROJECT_DIR=str(ROOT), CASE_NETLIST=str(netlist), CASE_ODB=str(database),
                        RESULTS_DIR=str(tmp_path), CASE_DOUBLE="yes" if double else "no",
                        STRAP_SITES=str(make_top.strap_sites()), STRAP_OFFSET=make_top.setting("STRAP_OFFSET"),
                        CASE_DIE=f"0 0 {right + 20:.2f} {top + 20:.2f}",
                        CASE_CORE=f"{left:.2f} {bottom:.2f} {right:.2f} {top:.2f}")
    assert environment.get("FLOW_HOME"), "FLOW_HOME is not set"
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(CASES / "offsets_rows.tcl")],
                            env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    output = result.stdout + result.stderr
    cells  = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("cell ")]
    found  = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("row ")]
    return result.returncode, output, cells, found, database


def check(database):
    result = subprocess.run(["openroad", "-python", "-exit", "-no_splash", str(ROOT / "oxadderdeck" / "block" /
                             "offsets.py"), "--odb", str(database)], cwd=ROOT, capture_output=True, text=True,
                            timeout=TIMEOUT)
    return result.returncode, [line for line in result.stdout.splitlines() if line.startswith("offsets: ")]


def test_every_master_takes_exactly_its_offsets_in_rows_of_its_own(tmp_path):
    counts = {master: block_count(master) for master in ("oxa_fa28_1", "oxa_fa18a_1", "oxa_case_sh")}
    status, output, cells, found, database = floorplan(tmp_path, counts, extra=[("oxa_fa28_1", "u_fa28_bit0")])
    assert status == 0, output

    # the generator's counts are the grid's
    assert counts == {"oxa_fa18a_1": 61, "oxa_fa28_1": 73, "oxa_case_sh": 73}
    assert "offsets: 61 cells of oxa_fa18a_1 at its 30 offsets near a pad" in output
    assert "offsets: 73 cells of oxa_case_sh at its 18 offsets near a pad" in output
    assert check(database)[0] == 0, check(database)
    assert "unconnected 0" in output.splitlines()

    # cells in order: near offsets plain, then mirrored in x, for a single-height master again in
    # flipped rows, then the clear one
    row_of = {(site, int(y)): (int(x), int(count), orient) for site, x, y, count, width, orient in found}
    offset = [cell for cell in cells if "offset" in cell[0]]
    assert all(status == "FIRM" for *_, status in offset)
    for name, master, x, y, orient, status in offset:
        single = master == "oxa_case_sh"
        row    = row_of[("CoreSite" if single else "DoubleHeightSite", int(y))][2]
        k      = int(name[-3:])
        near   = (counts[master] - 1) // (4 if single else 2)
        if k < counts[master] - 1:
            assert orient == ({"R0": "MY", "MX": "R180"}[row] if (k // near) % 2 else row), name
            if single:
                assert row == ("MX" if k >= 2 * near else "R0"), name
        else:
            assert orient == row, name

    # double-height masters from the highest row down, the single-height one below them, in rows
    # of both orientations, and no two cells overlapping
    heights = {master: {int(y) for name, other, x, y, *_ in offset if other == master} for master in counts}
    assert max(heights["oxa_fa18a_1"]) == max(y for site, y in row_of if site == "DoubleHeightSite")
    assert min(heights["oxa_fa18a_1"]) >= max(heights["oxa_fa28_1"])
    assert max(heights["oxa_case_sh"]) + 3780 <= min(heights["oxa_fa28_1"])
    assert {orient for name, master, x, y, orient, status in offset if master == "oxa_case_sh"} == \
        {"R0", "MX", "MY", "R180"}
    boxes = sorted((int(x), int(y), int(x) + WIDTH[master], int(y) + (3780 if master == "oxa_case_sh" else 7560))
                   for name, master, x, y, *_ in offset)
    for k, first in enumerate(boxes):
        for second in boxes[k + 1:]:
            assert second[0] >= first[2] or second[1] >= first[3] or second[3] <= first[1], (first, second)


@pytest.mark.parametrize("change", [-1, 1])
def test_one_cell_more_or_fewer_fails(tmp_path, change):
    count  = block_count("oxa_fa28_1") + change
    status, output, *_ = floorplan(tmp_path, {"oxa_fa18a_1": block_count("oxa_fa18a_1"), "oxa_fa28_1": count})
    assert status != 0
    assert f"offsets: ERROR {count} offset cells of oxa_fa28_1, the grid needs 73 (36 offsets near a pad" in output


def test_master_in_the_ripple_only_fails(tmp_path):
    status, output, *_ = floorplan(tmp_path, {"oxa_fa18a_1": block_count("oxa_fa18a_1")},
                                   extra=[("oxa_fa28_1", "u_fa28_bit0")])
    assert status != 0
    assert "offsets: ERROR 0 offset cells of oxa_fa28_1, the grid needs 73" in output


@pytest.mark.parametrize("rows, fits", [(32, True), (30, False)])
def test_rows_just_enough_for_both_masters(tmp_path, rows, fits):
    # the offset cells of both masters take 16 double-height rows of 150 sites, one shared
    counts = {master: block_count(master) for master in ("oxa_fa18a_1", "oxa_fa28_1")}
    status, output, *_ = floorplan(tmp_path, counts, rows=rows)
    if fits:
        assert status == 0, output
    else:
        assert status != 0
        assert "offsets: ERROR oxa_fa28_1: the rows hold" in output


def test_offset_cell_of_a_kit_master_fails(tmp_path):
    status, output, *_ = floorplan(tmp_path, {"oxa_fa18a_1": block_count("oxa_fa18a_1")},
                                   extra=[("sg13g2_inv_1", "u_inv_offset")])
    assert status != 0
    assert "offsets: ERROR u_inv_offset is sg13g2_inv_1, which is no oxa_ cell" in output


def test_floorplan_without_double_height_rows_fails(tmp_path):
    status, output, *_ = floorplan(tmp_path, {"oxa_fa18a_1": block_count("oxa_fa18a_1")}, double=False)
    assert status != 0
    assert "offsets: ERROR no DoubleHeightSite row left for oxa_fa18a_1" in output
