# ----------------------------------------------------------------------
# test_widths.py  device widths: reader, frame limits, drawn steps
# ----------------------------------------------------------------------

import copy
import subprocess
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from oxadderdeck.generator import BuildError, build
from oxadderdeck.generator.cellplan import plan_cell
from oxadderdeck.generator.frame import Frame
from oxadderdeck.generator.placement import place
from oxadderdeck.kit import KitError, LAYERS, design_rules, kit_root, minimum_widths, template_rules
from oxadderdeck.netlist import NetlistError, read_cell

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "generator"
STEPS   = ("case_step_a", "case_step_b", "case_step_c")
WIDEST  = {"n": 0.96, "p": 1.24}        # case_step_c holds both
MODELS  = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
SUPPLY  = {"n": "VSS", "p": "VDD"}


@pytest.fixture(scope="module")
def rules():
    return design_rules(), template_rules()


def schematic(tmp_path, kind, width, bulk=None):
    path = tmp_path / "c.spice"
    path.write_text(f".subckt c A Y VDD VSS\n"
                    f"X1 Y A {SUPPLY[kind]} {bulk or SUPPLY[kind]} {MODELS[kind]} w={width}u l=0.13u\n"
                    f".ends\n")
    return path


def shifted(template):
    """The template with NWell and pSD 0.10 um higher, so that the gate-contact row, not
    NW.d, limits the NMOS width."""
    moved = copy.deepcopy(template)
    moved["nwell"]["boundary"][0] = round(moved["nwell"]["boundary"][0] + 0.10, 3)
    moved["psd"]["boundary"][0] = round(moved["psd"]["boundary"][0] + 0.10, 3)
    return moved


def variant(tmp_path, case, old, new):
    """A copy of a case with one width changed, in a cells folder of its own."""
    folder = tmp_path / "cells" / case
    folder.mkdir(parents=True)
    text = (CASES / case / f"{case}.spice").read_text()
    assert text.count(old) == 1, f"{case}: {old} is not on exactly one line"
    (folder / f"{case}.spice").write_text(text.replace(old, new))
    (folder / f"{case}.toml").write_text((CASES / case / f"{case}.toml").read_text())
    return tmp_path / "cells"


# ----------------------------------------------------------------------
# schematic reader
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, bulk", [("n", "VDD"), ("p", "VSS")])
def test_reader_refuses_a_device_on_the_wrong_bulk(tmp_path, kind, bulk):
    with pytest.raises(NetlistError, match=f"X1: bulk {bulk}, an {MODELS[kind]} is drawn with its bulk on"):
        read_cell(schematic(tmp_path, kind, 0.74, bulk), "c")


@pytest.mark.parametrize("kind", "np")
def test_reader_refuses_a_width_just_below_the_kit_minimum(tmp_path, kind):
    least = minimum_widths()[kind]
    with pytest.raises(NetlistError, match=f"X1: w={least - 0.005:.3f}u is below the kit's least"):
        read_cell(schematic(tmp_path, kind, f"{least - 0.005:.3f}"), "c")


@pytest.mark.parametrize("kind", "np")
def test_reader_accepts_exactly_the_kit_minimum(tmp_path, kind):
    least = minimum_widths()[kind]
    cell = read_cell(schematic(tmp_path, kind, f"{least:.3f}"), "c")
    assert cell.devices[0].width == least


def test_reader_refuses_a_width_without_its_unit(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(".subckt c A Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=0.74 l=0.13u\n.ends\n")
    with pytest.raises(NetlistError, match="without a unit is read in metres"):
        read_cell(path, "c")
    path.write_text(".subckt c A Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=100u l=0.13u\n.ends\n")
    assert read_cell(path, "c").devices[0].width == 100


def test_reader_refuses_multi_finger_devices(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(".subckt c A Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2\n.ends\n")
    with pytest.raises(NetlistError, match="ng=2 \\(only single devices are drawn\\)"):
        read_cell(path, "c")


def test_kit_minimum_widths_come_from_the_device_table():
    assert minimum_widths() == {"n": 0.15, "p": 0.15}


@pytest.mark.parametrize("text, words", [
    (None, "device table not found"),
    ("{ not json", "device table unreadable"),
    ('{"techParams": {"nmos_minW": "0.15u"}}', "device table unreadable"),
    ('{"techParams": {"nmos_minW": "0.15u", "pmos_minW": "0.15x"}}', "'0.15x' not understood"),
])
def test_kit_device_table_refuses_missing_or_garbled_files(tmp_path, text, words):
    path = tmp_path / "tech.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KitError, match=words):
        minimum_widths(path)


# ----------------------------------------------------------------------
# frame limits
# ----------------------------------------------------------------------

def test_frame_widest_nmos_fits_and_one_step_more_fails_on_the_well(rules):
    names = {"n": "XN9", "p": "XP9"}
    Frame(*rules, 1, {"n": WIDEST["n"], "p": 1.12}, names)
    with pytest.raises(BuildError, match=r"NMOS row is too wide for the well \(NW.d 0.31 um\): XN9 \(W 0.965 um\)"):
        Frame(*rules, 1, {"n": WIDEST["n"] + 0.005, "p": 1.12}, names)


def test_frame_widest_pmos_fits_and_one_step_more_fails_on_the_well(rules):
    names = {"n": "XN9", "p": "XP9"}
    Frame(*rules, 1, {"n": 0.74, "p": WIDEST["p"]}, names)
    with pytest.raises(BuildError, match=r"PMOS row is too wide for the well \(NW.c 0.31 um\): XP9 \(W 1.245 um\)"):
        Frame(*rules, 1, {"n": 0.74, "p": WIDEST["p"] + 0.005}, names)


def test_frame_reports_both_kinds_when_both_are_too_wide(rules):
    with pytest.raises(BuildError, match=r"PMOS row .*XP9 \(W 1.5 um\).*; the NMOS row .*XN9 \(W 1.12 um\)"):
        Frame(*rules, 1, {"n": 1.12, "p": 1.5}, {"n": "XN9", "p": "XP9"})


@pytest.mark.parametrize("psd, widths, words", [
    (1.70, {"n": 0.925, "p": 1.12}, r"NMOS row is too wide for the implant \(pSD.j 0.3 um\): XN9 \(W 0.925 um\)"),
    (1.80, {"n": 0.74, "p": 1.205}, r"PMOS row is too wide for the implant \(pSD.i 0.3 um\): XP9 \(W 1.205 um\)"),
])
def test_frame_implant_edge_limits_a_row_the_well_would_take(rules, psd, widths, words):
    design, template = rules
    moved = copy.deepcopy(template)
    moved["psd"]["boundary"][0] = psd
    Frame(design, moved, 1, {kind: round(width - 0.005, 3) for kind, width in widths.items()})
    with pytest.raises(BuildError, match=words):
        Frame(design, moved, 1, widths, {"n": "XN9", "p": "XP9"})


def test_frame_both_widest_keep_one_gate_contact_row(rules):
    frame = Frame(*rules, 1, WIDEST)
    assert frame.halves[0].gates == [1750]


def test_frame_gate_contact_row_limits_the_nmos_on_a_shifted_well(rules):
    design, template = rules
    names = {"n": "XN9", "p": "XP9"}
    frame = Frame(design, shifted(template), 1, {"n": 1.05, "p": 1.12}, names)
    assert frame.halves[0].gates == [1750]
    with pytest.raises(BuildError, match=r"no routing row between the diffusion rows holds a gate contact .*"
                                         r"XN9 \(W 1.055 um\) with XP9 \(W 1.12 um\) leaves room for the row "
                                         r"from 1.755"):
        Frame(design, shifted(template), 1, {"n": 1.055, "p": 1.12}, names)


@pytest.mark.parametrize("well, widths, blamed", [
    (2.30, {"n": 1.45, "p": 0.60}, r"XN9 \(W 1.45 um\) leaves"),
    (1.20, {"n": 0.30, "p": 1.77}, r"XP9 \(W 1.77 um\) leaves"),
])
def test_frame_names_the_one_row_that_takes_every_gate_row(rules, well, widths, blamed):
    design, template = rules
    moved = copy.deepcopy(template)
    moved["nwell"]["boundary"][0] = well
    moved["psd"]["boundary"][0] = round(well + 0.01, 3)
    with pytest.raises(BuildError, match=r"gate contact \(Cnt.e 0.14 um, Gat.d 0.07 um\): " + blamed):
        Frame(design, moved, 1, widths, {"n": "XN9", "p": "XP9"})


def test_frame_narrow_row_holds_one_contact_on_the_rows_of_a_wide_one(rules):
    wide, narrow = Frame(*rules, 1, {"n": 0.74, "p": 1.12}), Frame(*rules, 1, {"n": 0.40, "p": 1.12})
    assert wide.halves[0].contacts["n"] == [630, 970]
    assert narrow.halves[0].contacts["n"] == [630]
    assert narrow.halves[0].rows == wide.halves[0].rows
    assert narrow.halves[0].stripes == wide.halves[0].stripes


# ----------------------------------------------------------------------
# builds at and one step past the limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("old, new, words", [
    ("XNA  Y   A  N1   VSS  sg13_lv_nmos w=0.96u", "XNA  Y   A  N1   VSS  sg13_lv_nmos w=0.965u",
     r"case_step_c: frame: the NMOS row is too wide for the well \(NW.d 0.31 um\): XNA \(W 0.965 um\)"),
    ("XPB  Y   B  VDD  VDD  sg13_lv_pmos w=1.24u", "XPB  Y   B  VDD  VDD  sg13_lv_pmos w=1.245u",
     r"case_step_c: frame: the PMOS row is too wide for the well \(NW.c 0.31 um\): XPB \(W 1.245 um\)"),
])
def test_build_one_step_past_the_widest_fails_and_draws_nothing(tmp_path, old, new, words):
    cells = variant(tmp_path, "case_step_c", old, new)
    with pytest.raises(BuildError, match=words):
        build.generate("case_step_c", cells=cells, build=tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_build_gate_contact_row_just_fits_on_a_shifted_well(tmp_path, rules):
    design, template = rules
    cells = variant(tmp_path, "case_inv", "w=0.74u", "w=1.05u")
    report = build.generate("case_inv", cells=cells, build=tmp_path / "build", rules=design,
                            template=shifted(template))
    assert report["sites"] >= 1
    assert (tmp_path / "build/gds/case_inv.gds").is_file()


def test_build_gate_contact_row_one_step_past_fails_and_draws_nothing(tmp_path, rules):
    design, template = rules
    cells = variant(tmp_path, "case_inv", "w=0.74u", "w=1.055u")
    with pytest.raises(BuildError, match=r"case_inv: frame: no routing row between the diffusion rows holds a "
                                         r"gate contact .*XN1 \(W 1.055 um\)"):
        build.generate("case_inv", cells=cells, build=tmp_path / "build", rules=design,
                       template=shifted(template))
    assert not (tmp_path / "build").exists()


def test_build_refuses_a_width_off_the_grid(tmp_path):
    cells = variant(tmp_path, "case_inv", "w=0.74u", "w=0.742u")
    with pytest.raises(BuildError, match="case_inv: XN1 has W 0.742 um, off the 5 nm grid"):
        build.generate("case_inv", cells=cells, build=tmp_path / "build")
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------
# drawn steps
# ----------------------------------------------------------------------

def devices(path):
    """Extracted MOS devices: (kind, gate net, W um, L um, x um), the gate net from Metal1 labels."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layer = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name)
             for name in ("Activ", "GatPoly", "Cont", "Metal1", "NWell")}
    labels = extractor.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "labels")
    channel = layer["Activ"] & layer["GatPoly"]
    diffusion = layer["Activ"] - layer["GatPoly"]
    sources = {"p": diffusion & layer["NWell"], "n": diffusion - layer["NWell"]}
    for kind, gates in (("p", channel & layer["NWell"]), ("n", channel - layer["NWell"])):
        extractor.register(sources[kind], f"sd_{kind}")
        extractor.extract_devices(kdb.DeviceExtractorMOS3Transistor(kind),
                                  {"SD": sources[kind], "G": gates, "P": layer["GatPoly"]})
    for shapes in list(sources.values()) + [layer["Cont"], layer["Metal1"], layer["GatPoly"]]:
        extractor.connect(shapes)
    for shapes in sources.values():
        extractor.connect(shapes, layer["Cont"])
    extractor.connect(layer["GatPoly"], layer["Cont"])
    extractor.connect(layer["Cont"], layer["Metal1"])
    extractor.connect(layer["Metal1"], labels)
    extractor.extract_netlist()
    found = []
    for device in extractor.netlist().circuit_by_name(top.name).each_device():
        gate = device.net_for_terminal("G")
        found.append((device.device_class().name, gate.name, round(device.parameter("W"), 3),
                      round(device.parameter("L"), 3), round(device.trans.disp.x, 3)))
    return found


def kit_drc(gds, top, folder):
    """Items of the kit's KLayout decks, main (flat) and maximal, by rule.

    The off-grid, angle, forbidden-layer and pin groups of the main deck are left out to keep
    the test short; signoff's drc runs them."""
    decks = kit_root() / "libs.tech/klayout/tech/drc"
    left_out = ["-rd", "no_offgrid=true", "-rd", "no_angle=true", "-rd", "no_forbidden=true", "-rd", "no_pin=true"]
    runs = {"main": (decks / "ihp-sg13g2.drc", ["-rd", "run_mode=flat"] + left_out),
            "maximal": (decks / "rule_decks/sg13g2_maximal.drc", [])}
    found = {}
    for name, (deck, more) in runs.items():
        report = folder / f"{name}.lyrdb"
        result = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                                 "-rd", f"topcell={top}", "-rd", "threads=1", "-rd", f"log={folder / name}.log",
                                 *more], capture_output=True, text=True, timeout=900)
        (folder / f"{name}.out").write_text(result.stdout + result.stderr)
        if result.returncode or not report.is_file():
            raise RuntimeError(f"kit DRC {name} did not finish (exit {result.returncode}); see {folder}")
        database = rdb.ReportDatabase("")
        database.load(str(report))
        for item in database.each_item():
            rule = database.category_by_id(item.category_id()).name()
            found[rule] = found.get(rule, 0) + 1
    return found


def test_step_cases_draw_each_width_in_both_orders_and_pass_the_kit_deck(tmp_path):
    # one test, so that the three builds run in one worker
    for case in STEPS:
        build.generate_apart(case, cells=CASES, build=tmp_path)

    # every channel at its own width, measured on the GDS
    drawn = {case: devices(tmp_path / "gds" / f"{case}.gds") for case in STEPS}
    for case in STEPS:
        cell = read_cell(CASES / case / f"{case}.spice", case)
        wanted = sorted((d.kind, d.gate, d.width, d.length) for d in cell.devices)
        assert sorted(item[:4] for item in drawn[case]) == wanted, case

    # unequal neighbours, wide first and narrow first in each kind
    orders = set()
    for case in ("case_step_a", "case_step_b"):
        for kind in "np":
            row = sorted((x, width) for k, _, width, _, x in drawn[case] if k == kind)
            assert len(row) == 2 and row[0][1] != row[1][1], f"{case}: {kind} row {row}"
            orders.add((kind, "wide first" if row[0][1] > row[1][1] else "narrow first"))
    assert orders == {(kind, order) for kind in "np" for order in ("wide first", "narrow first")}

    # the three cases 10 um apart in one layout
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("steps")
    for case in STEPS:
        layout.read(str(tmp_path / "gds" / f"{case}.gds"))
    x = 0
    for case in STEPS:
        cell = layout.cell(case)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
        x += cell.bbox().width() + 10_000
    path = tmp_path / "steps.gds"
    layout.write(str(path))
    assert kit_drc(path, "steps", tmp_path) == {}


def test_uniform_widths_draw_one_rectangle_an_island(rules):
    cell = read_cell(CASES / "case_nand2" / "case_nand2.spice", "case_nand2")
    placement = place(cell, build.settings_of(CASES / "case_nand2", "case_nand2")["placement"])
    frame = Frame(*rules, placement.columns, {"n": 0.74, "p": 1.12})
    plan = plan_cell(cell, placement, frame)
    region = kdb.Region([kdb.Box(*box) for box in plan.shapes["Activ"]]).merged()
    assert all(polygon.is_box() for polygon in region.each())
