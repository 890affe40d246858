# ----------------------------------------------------------------------
# test_single_height.py  single-height frame, edges and width limits
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from oxadderdeck.generator import BuildError, build
from oxadderdeck.generator.frame import Frame, width_limit
from oxadderdeck.generator.placement import place
from oxadderdeck.kit import LAYERS, design_rules, kit_root, template_rules
from oxadderdeck.netlist import read_cell

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "generator"
CASE    = "case_inv_single"
KIT     = "sg13g2_inv_1"
EDGE    = 5             # nm strip inside each side of the outline
LAYERS_AT_EDGE = ("NWell", "pSD", "Activ", "Metal1")
WIDEST  = {"n": 0.96, "p": 1.24}
NAMES   = {"n": "XN9", "p": "XP9"}

# orientation in the row: R0 and MY on a row with VSS below, MX and R180 on the next row up
ORIENTATIONS = {"R0": ("r0", False, False), "MY": ("m90", True, False),
                "MX": ("m0", False, True), "R180": ("r180", True, True)}


@pytest.fixture(scope="module")
def rules():
    return design_rules(), template_rules()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("single")
    build.generate_apart(CASE, cells=CASES, build=folder)
    return folder


def read(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def profiles(layout, cell, orientation):
    """y runs (nm) of each template layer in a strip inside the left and right sides."""
    rotation, shift_x, shift_y = ORIENTATIONS[orientation]
    outline = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
    width, height = outline.width(), outline.height()
    place_it = kdb.Trans.from_s(f"{rotation} {width if shift_x else 0},{height if shift_y else 0}")
    sides = {"left": kdb.Box(0, -10 * height, EDGE, 10 * height),
             "right": kdb.Box(width - EDGE, -10 * height, width, 10 * height)}
    found = {}
    for layer in LAYERS_AT_EDGE:
        region = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).transformed(place_it)
        for side, strip in sides.items():
            runs = [(p.bbox().bottom, p.bbox().top) for p in (region & kdb.Region(strip)).merged().each()]
            found[side, layer] = sorted(runs)
    return found, height


def table_profile(template, height, flipped):
    """The same runs from rules.toml, for a cell of the given height."""
    nm = lambda value: int(round(value * 1000))
    t = template
    half_rail = nm(t["rail"]["width"]) // 2
    runs = {"NWell": [tuple(map(nm, t["nwell"]["boundary"]))],
            "pSD": [tuple(map(nm, t["tie"]["substrate_psd"])), tuple(map(nm, t["psd"]["boundary"]))],
            "Activ": [tuple(map(nm, t["tie"]["substrate_activ"])), tuple(map(nm, t["tie"]["well_activ"]))],
            "Metal1": [(-half_rail, half_rail), (height - half_rail, height + half_rail)]}
    if flipped:
        runs = {layer: [(height - b, height - a) for a, b in spans] for layer, spans in runs.items()}
    return {layer: sorted(spans) for layer, spans in runs.items()}


# ----------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------

@pytest.mark.parametrize("orientation", list(ORIENTATIONS))
def test_edges_hold_the_template_table_and_the_kit_cell(built, rules, orientation):
    layout, cell = read(built / "gds" / f"{CASE}.gds", CASE)
    ours, height = profiles(layout, cell, orientation)
    kit_layout, kit_cell = read(kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", KIT)
    kit, kit_height = profiles(kit_layout, kit_cell, orientation)
    assert height == kit_height == 3780
    expected = table_profile(rules[1], height, ORIENTATIONS[orientation][2])
    for side in ("left", "right"):
        for layer in LAYERS_AT_EDGE:
            assert ours[side, layer] == expected[layer], (side, layer)
            assert kit[side, layer] == expected[layer], (side, layer)


def test_edge_profile_sees_a_rail_moved_by_one_grid_step(built, rules):
    layout, cell = read(built / "gds" / f"{CASE}.gds", CASE)
    metal = layout.layer(*LAYERS["Metal1"])
    moved = kdb.Region(cell.shapes(metal)).moved(0, 5)
    cell.shapes(metal).clear()
    cell.shapes(metal).insert(moved)
    ours, height = profiles(layout, cell, "R0")
    assert ours["left", "Metal1"] != table_profile(rules[1], height, False)["Metal1"]


def test_lef_names_the_kit_site_and_height(built):
    text = (built / "lef" / f"{CASE}.lef").read_text()
    assert "  SITE CoreSite ;\n" in text
    assert " BY 3.78 ;\n" in text
    assert "  SYMMETRY X Y ;\n" in text


# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

def copy_case(tmp_path, spice=None, toml=None):
    folder = tmp_path / "cells" / CASE
    folder.mkdir(parents=True)
    (folder / f"{CASE}.spice").write_text(spice or (CASES / CASE / f"{CASE}.spice").read_text())
    (folder / f"{CASE}.toml").write_text(toml or (CASES / CASE / f"{CASE}.toml").read_text())
    return tmp_path / "cells"


def test_build_refuses_an_unknown_height(tmp_path):
    toml = (CASES / CASE / f"{CASE}.toml").read_text().replace('height  = "single"', 'height  = "triple"')
    cells = copy_case(tmp_path, toml=toml)
    with pytest.raises(BuildError, match="case_inv_single: settings give height 'triple', which is neither "
                                         "double nor single"):
        build.generate(CASE, cells=cells, build=tmp_path / "build")


@pytest.mark.parametrize("line, words", [
    ('heigth  = "single"', "unknown key heigth at the top"),
    ("[wiring]\nstep_limits = 20000000", r"unknown key step_limits in \[wiring\]"),
    ("[placement]\nhalf = {XN1 = 0}\nseeds = 2", r"unknown key seeds in \[placement\]"),
])
def test_build_refuses_an_unknown_settings_key(tmp_path, line, words):
    text = (CASES / CASE / f"{CASE}.toml").read_text()
    toml = text.replace('height  = "single"', line) if "heigth" in line else \
        text.replace("[wiring]\nstep_limit = 20000000", line)
    assert toml != text
    cells = copy_case(tmp_path, toml=toml)
    with pytest.raises(BuildError, match=f"case_inv_single: settings: {words}"):
        build.generate(CASE, cells=cells, build=tmp_path / "build")


def test_single_height_placement_gives_each_unshared_gate_a_column():
    # four devices on four gate nets need four columns, one more than the break budget
    path = CASES / "case_gates_single" / "case_gates_single.spice"
    cell = read_cell(path, "case_gates_single")
    placement = place(cell, {}, halves=(0,))
    assert placement.columns == 4
    assert place(cell, {}, halves=(0, 1)).columns == 2
    with pytest.raises(BuildError, match="placement: infeasible with 3 columns$"):
        place(cell, {"columns": 3}, halves=(0,))


def test_single_height_report_counts_no_net_on_both_halves():
    cell = read_cell(CASES / CASE / f"{CASE}.spice", CASE)
    assert place(cell, {}, halves=(0,)).crossing == 0


def test_frame_refuses_an_unknown_height(rules):
    with pytest.raises(BuildError, match="frame: height 'half' is neither double nor single"):
        Frame(*rules, 1, {"n": 0.74, "p": 1.12}, None, "half")


def test_placement_refuses_the_upper_half_in_a_single_height_cell():
    cell = read_cell(CASES / CASE / f"{CASE}.spice", CASE)
    with pytest.raises(BuildError, match="settings put XN1 in half 1, and the cell has 0"):
        place(cell, {"half": {"XN1": 1}}, halves=(0,))


def test_single_height_frame_has_one_half_and_two_rails(rules):
    frame = Frame(*rules, 1, {"n": 0.74, "p": 1.12}, None, "single")
    double = Frame(*rules, 1, {"n": 0.74, "p": 1.12})
    assert frame.height == 3780 and list(frame.halves) == [0]
    assert [row for row in frame.rows if row[1] == "rail"] == [(0, "rail", 0), (3780, "rail", 0)]
    assert frame.halves[0] == double.halves[0]
    assert {frame.half_of(y) for y, _, _ in frame.rows} == {0}


# ----------------------------------------------------------------------
# width limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("height", ["single", "double"])
@pytest.mark.parametrize("kind", "np")
def test_width_limit_is_measured_on_the_grid(rules, height, kind):
    assert width_limit(*rules, kind, height) == WIDEST[kind]


@pytest.mark.parametrize("kind, words", [
    ("n", r"NMOS row is too wide for the well \(NW.d 0.31 um\): XN9 \(W 0.965 um\)"),
    ("p", r"PMOS row is too wide for the well \(NW.c 0.31 um\): XP9 \(W 1.245 um\)"),
])
def test_single_height_frame_takes_the_widest_and_refuses_one_step_more(rules, kind, words):
    Frame(*rules, 1, dict(WIDEST), NAMES, "single")
    widths = dict(WIDEST, **{kind: round(WIDEST[kind] + 0.005, 3)})
    with pytest.raises(BuildError, match=words):
        Frame(*rules, 1, widths, NAMES, "single")


@pytest.mark.parametrize("old, new, words", [
    ("w=0.74u", "w=0.965u", r"case_inv_single: frame: the NMOS row is too wide for the well \(NW.d 0.31 um\): "
                            r"XN1 \(W 0.965 um\)"),
    ("w=1.12u", "w=1.245u", r"case_inv_single: frame: the PMOS row is too wide for the well \(NW.c 0.31 um\): "
                            r"XP1 \(W 1.245 um\)"),
])
def test_build_one_step_past_the_widest_names_the_device_and_draws_nothing(tmp_path, old, new, words):
    spice = (CASES / CASE / f"{CASE}.spice").read_text()
    assert spice.count(old) == 1
    cells = copy_case(tmp_path, spice=spice.replace(old, new))
    with pytest.raises(BuildError, match=words):
        build.generate(CASE, cells=cells, build=tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_width_limit_refuses_a_template_where_the_least_width_does_not_fit(rules):
    design, template = rules
    import copy
    moved = copy.deepcopy(template)
    moved["nwell"]["boundary"][0] = 0.80
    with pytest.raises(BuildError, match="frame: no NMOS width from 0.15 um fits"):
        width_limit(design, moved, "n", "single")
