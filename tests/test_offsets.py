# ----------------------------------------------------------------------
# test_offsets.py  site offsets of the cells under the straps
# ----------------------------------------------------------------------

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

from oxadderdeck.block.offsets import MIRRORED, OffsetError, missing_by_master, missing_offsets, strap_pitch

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "block"
SITE    = 480
STRAP   = 5 * SITE
TIMEOUT = 120


def full(sites=5, origin=1000, phase=100):
    return [(origin + phase + k * SITE + 10 * SITE * (k // sites), "MY" if mirrored else "R0")
            for mirrored in (False, True) for k in range(sites)]


def test_every_offset_in_both_mirror_images_passes():
    assert missing_offsets(full(), [1000, 1000 + STRAP, 1000 + 2 * STRAP], SITE) == (5, [])


def test_one_offset_short_fails_and_is_named():
    cells = [cell for cell in full() if cell != (1000 + 100 + 3 * SITE, "MY")]
    assert missing_offsets(cells, [1000, 1000 + STRAP], SITE) == (5, [(3, True)])


def test_mirrored_in_y_counts_as_unmirrored():
    cells = [(x, {"R0": "MX", "MY": "R180"}[orient]) for x, orient in full()]
    assert missing_offsets(cells, [1000, 1000 + STRAP], SITE) == (5, [])


@pytest.mark.parametrize("centres", [[1000, 1000 + STRAP, 1000 + 3 * STRAP],
                                     [1000 + 3 * STRAP, 1000 + STRAP, 1000]])
def test_unequal_strap_pitch_fails_in_either_order(centres):
    with pytest.raises(OffsetError, match="unequal pitches"):
        strap_pitch(centres, SITE)


def test_pitch_off_the_site_grid_fails():
    with pytest.raises(OffsetError, match="no whole number of sites"):
        strap_pitch([0, STRAP + 1], SITE)


def test_one_strap_or_no_cell_fails():
    with pytest.raises(OffsetError, match="at least two"):
        missing_offsets(full(), [1000], SITE)
    with pytest.raises(OffsetError, match="no double-height cell"):
        missing_offsets([], [1000, 1000 + STRAP], SITE)


def test_cell_off_the_site_grid_fails():
    with pytest.raises(OffsetError, match="phases"):
        missing_offsets(full() + [(1000 + 7, "R0")], [1000, 1000 + STRAP], SITE)


def test_block_netlist_is_its_generator_output():
    spec = importlib.util.spec_from_file_location("make_top", ROOT / "block" / "make_top.py")
    make_top = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_top)
    assert (ROOT / "block" / "top.v").read_text() == make_top.netlist()


# ----------------------------------------------------------------------
# by master
# ----------------------------------------------------------------------

def of(master, cells):
    return [(master, x, orient) for x, orient in cells]


def test_every_master_at_every_offset_passes():
    cells = of("oxa_fa18a_1", full()) + of("oxa_fa28_1", full(phase=100 + 40 * SITE))
    assert missing_by_master(cells, [1000, 1000 + STRAP], SITE) == (5, {"oxa_fa18a_1": [], "oxa_fa28_1": []})


@pytest.mark.parametrize("short, whole", [("oxa_fa18a_1", "oxa_fa28_1"), ("oxa_fa28_1", "oxa_fa18a_1")])
def test_one_master_short_fails_though_the_other_covers_it(short, whole):
    # Together the two masters take every offset, so a check over all cells would pass.
    lacking = [cell for cell in full() if cell != (1000 + 100 + 3 * SITE, "MY")]
    cells   = of(short, lacking) + of(whole, full(phase=100 + 40 * SITE))
    assert missing_offsets([(x, orient) for _, x, orient in cells], [1000, 1000 + STRAP], SITE) == (5, [])
    assert missing_by_master(cells, [1000, 1000 + STRAP], SITE) == (5, {short: [(3, True)], whole: []})


def test_master_with_the_ripple_only_fails():
    cells = of("oxa_fa18a_1", full()) + of("oxa_fa28_1", [(1000 + 100 + 60 * SITE, "R0")])
    sites, missing = missing_by_master(cells, [1000, 1000 + STRAP], SITE)
    assert missing["oxa_fa18a_1"] == [] and len(missing["oxa_fa28_1"]) == 2 * sites - 1


def test_masters_off_one_site_grid_fail():
    cells = of("oxa_fa18a_1", full()) + of("oxa_fa28_1", full(phase=107))
    with pytest.raises(OffsetError, match="phases"):
        missing_by_master(cells, [1000, 1000 + STRAP], SITE)


def test_no_cell_of_any_master_fails():
    with pytest.raises(OffsetError, match="no double-height cell"):
        missing_by_master([], [1000, 1000 + STRAP], SITE)


# ----------------------------------------------------------------------
# offset rows of the floorplan
# ----------------------------------------------------------------------

PORTS = {"oxa_fa18a_1": ".A(a), .B(b), .CI(c), .S_N(), .CO_N()",
         "oxa_fa28_1":  ".A(a), .B(b), .CI(c), .S(), .CO()",
         "sg13g2_inv_1": ".A(a), .Y()"}
PREFIX = {"oxa_fa18a_1": "u_", "oxa_fa28_1": "u_fa28_", "sg13g2_inv_1": "u_inv_"}


def floorplan(tmp_path, counts, strap_sites=7, row_sites=40, rows=26, double=True, extra=()):
    """Exit status, output, placed cells and double-height rows of block/offsets.tcl on a core
    of row_sites sites by rows single-height rows, with counts offset cells of each master."""
    lines = ["module offsets_case (a, b, c);", "  input a, b, c;"]
    for master, count in counts.items():
        lines += [f"  {master} {PREFIX[master]}offset{k:03d} ({PORTS[master]});" for k in range(count)]
    lines += [f"  {master} {name} ({PORTS[master]});" for master, name in extra]
    netlist = tmp_path / "case.v"
    netlist.write_text("\n".join(lines + ["endmodule", ""]))

    left, bottom = 0.96, 3.78
    right, top   = left + row_sites * 0.48, bottom + rows * 3.78
    environment  = dict(os.environ, PROJECT_DIR=str(ROOT), STRAP_SITES=str(strap_sites), CASE_NETLIST=str(netlist),
                        CASE_DOUBLE="yes" if double else "no",
                        CASE_DIE=f"0 0 {right + 1:.2f} {top + 4:.2f}",
                        CASE_CORE=f"{left:.2f} {bottom:.2f} {right:.2f} {top:.2f}")
    assert environment.get("FLOW_HOME"), "FLOW_HOME is not set"
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(CASES / "offsets_rows.tcl")],
                            env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    output = result.stdout + result.stderr
    cells  = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("cell ")]
    rows   = [[int(value) for value in line.split()[1:5]] + [line.split()[5]]
              for line in result.stdout.splitlines() if line.startswith("row ")]
    return result.returncode, output, cells, rows


def test_both_masters_take_every_offset_in_rows_of_their_own(tmp_path):
    status, output, cells, rows = floorplan(tmp_path, {"oxa_fa28_1": 14, "oxa_fa18a_1": 14},
                                            extra=[("oxa_fa28_1", "u_fa28_bit0")])
    assert status == 0, output
    assert "offsets: 14 cells of oxa_fa18a_1 fixed in 5 double-height rows, 3 a row" in output
    assert "offsets: 14 cells of oxa_fa28_1 fixed in 7 double-height rows, 2 a row" in output

    origin, site = rows[0][0], rows[0][3]
    row_of = {y: (x, count, orient) for x, y, count, width, orient in rows}
    offset = [cell for cell in cells if "offset" in cell[0]]
    assert all(status == "FIRM" for *_, status in offset)

    # every offset of its own master, the first seven plain and the rest mirrored in x
    placed = [(master, int(x), orient) for name, master, x, y, orient, status in offset]
    sites, missing = missing_by_master(placed, [origin + k * 7 * site for k in range(4)], site)
    assert (sites, missing) == (7, {"oxa_fa18a_1": [], "oxa_fa28_1": []})
    for name, master, x, y, orient, status in offset:
        row_orient = row_of[int(y)][2]
        assert orient == (row_orient if int(name[-3:]) < 7 else {"R0": "MY", "MX": "R180"}[row_orient])

    # rows highest first, the reference master above, no row shared, cells abutted inside their row
    heights = {master: {int(y) for name, other, x, y, *_ in offset if other == master}
               for master in ("oxa_fa18a_1", "oxa_fa28_1")}
    assert min(heights["oxa_fa18a_1"]) > max(heights["oxa_fa28_1"])
    assert max(heights["oxa_fa18a_1"]) == max(row_of)
    widths = {"oxa_fa18a_1": 10 * site, "oxa_fa28_1": 13 * site}
    spans  = sorted((int(y), int(x), int(x) + widths[master]) for name, master, x, y, *_ in offset)
    for (y, left, right), (next_y, next_left, next_right) in zip(spans, spans[1:]):
        assert y != next_y or right == next_left
    for y, left, right in spans:
        assert row_of[y][0] <= left and right <= row_of[y][0] + row_of[y][1] * site


@pytest.mark.parametrize("count", [13, 15])
def test_one_cell_more_or_fewer_fails(tmp_path, count):
    status, output, _, _ = floorplan(tmp_path, {"oxa_fa18a_1": 14, "oxa_fa28_1": count})
    assert status != 0
    assert f"offsets: {count} offset cells of oxa_fa28_1, expected 14" in output


def test_master_in_the_ripple_only_fails(tmp_path):
    status, output, _, _ = floorplan(tmp_path, {"oxa_fa18a_1": 14}, extra=[("oxa_fa28_1", "u_fa28_bit0")])
    assert status != 0
    assert "offsets: 0 offset cells of oxa_fa28_1, expected 14" in output


@pytest.mark.parametrize("row_sites, fits", [(19, True), (18, False)])
def test_row_just_long_enough_for_one_cell(tmp_path, row_sites, fits):
    # a row holds the margin of STRAP_SITES - 1 sites and then whole cells
    status, output, _, _ = floorplan(tmp_path, {"oxa_fa28_1": 14}, row_sites=row_sites, rows=30)
    if fits:
        assert status == 0, output
        assert "offsets: 14 cells of oxa_fa28_1 fixed in 14 double-height rows, 1 a row" in output
    else:
        assert status != 0
        assert "offsets: a row of 18 sites holds no oxa_fa28_1 after the margin" in output


@pytest.mark.parametrize("rows, fits", [(24, True), (22, False)])
def test_rows_just_enough_for_both_masters(tmp_path, rows, fits):
    # 5 rows of oxa_fa18a_1 and 7 of oxa_fa28_1 need 12 double-height rows
    status, output, _, _ = floorplan(tmp_path, {"oxa_fa18a_1": 14, "oxa_fa28_1": 14}, rows=rows)
    if fits:
        assert status == 0, output
    else:
        assert status != 0
        assert "double-height rows hold fewer than the offset cells of oxa_fa28_1" in output


@pytest.mark.parametrize("counts, extra, message", [
    ({"oxa_fa18a_1": 10}, (), "oxa_fa18a_1 is 10 sites wide, which shares a factor with 5"),
    ({"oxa_fa18a_1": 10}, [("sg13g2_inv_1", "u_inv_offset")],
     "u_inv_offset is sg13g2_inv_1, which is no DoubleHeightSite master"),
])
def test_floorplan_refuses_an_unusable_cell(tmp_path, counts, extra, message):
    status, output, _, _ = floorplan(tmp_path, counts, strap_sites=5, extra=extra)
    assert status != 0
    assert message in output


def test_floorplan_without_double_height_rows_fails(tmp_path):
    status, output, _, _ = floorplan(tmp_path, {"oxa_fa18a_1": 14}, double=False)
    assert status != 0
    assert "offsets: no DoubleHeightSite row" in output
