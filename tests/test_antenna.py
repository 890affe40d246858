# ----------------------------------------------------------------------
# test_antenna.py  antenna areas of the generated LEF
# ----------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from oxadderdeck.generator import BuildError
from oxadderdeck.generator.lef import Antenna, _area, antenna_areas, antenna_lines, read_layout
from oxadderdeck.kit import LAYERS

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "antenna"
CELL  = "oxa_fa18a_1"
LEF   = ROOT / "lef" / "oxa_cells.lef"
GDS   = ROOT / "build" / "gds" / f"{CELL}.gds"
PINS  = ("A", "B", "CI", "S_N", "CO_N")
UM2   = 1e6                                 # dbu^2 per um^2

# pin A of oxa_fa18a_1 by hand
# Gate: XP1 (W 1.12, L 0.13) and XN1 (W 0.74, L 0.13) have A on the gate in the schematic.
A_GATE = 1.12 * 0.13 + 0.74 * 0.13                                   # 0.1456 + 0.0962 = 0.2418

# Diffusion: A contacts two end slots of the drawn Activ in the lower half, each 0.425 long
# (half the 0.34 column pitch less half the 0.13 gate, plus the 0.15 Activ end past the
# contact centre, Cnt.a/2 + Cnt.c).
#   NMOS source of XN2: x 3.380 (edge of gate B) to 3.805 (end of the island), y 0.48 to 1.22
#   PMOS source of XP6: x 2.020 (edge of gate MID_N) to 2.445 (end of the island), y 2.18 to 3.30
A_DIFFUSION = (3.805 - 3.380) * (1.22 - 0.48) + (2.445 - 2.020) * (3.30 - 2.18)  # 0.3145 + 0.476

# case_pair by hand: each gate 0.74 x 0.13, the Y diffusion x 0 to 0.40 by 0.74
PAIR_GATE      = 0.74 * 0.13
PAIR_Y         = 0.40 * 0.74
PAIR_INTERNAL  = (0.87 - 0.53) * 0.74


# ----------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------

def lef_antenna(path, cell, pin):
    """Gate and diffusion area of one pin as the LEF gives them, None where absent."""
    text = Path(path).read_text()
    body = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", text, re.S | re.M)
    assert body, f"{path}: no MACRO {cell}"
    block = re.search(rf"^  PIN {pin}\n(.*?)^    PORT$", body.group(1), re.S | re.M)
    assert block, f"{path}: {cell} has no PIN {pin} with a PORT"
    values = {}
    for key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
        found = re.findall(rf"^\s+{key} (\S+) LAYER Metal1 ;$", block.group(1), re.M)
        assert len(found) <= 1, f"{path}: {cell} pin {pin} has {len(found)} {key}"
        values[key] = float(found[0]) if found else None
    return values["ANTENNAGATEAREA"], values["ANTENNADIFFAREA"]


def pair(drop=(), add=(), dbu=0.001):
    """case_pair as a layout, without the shapes and labels named in drop."""
    case = tomllib.loads((CASES / "case_pair.toml").read_text())
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell("case_pair")
    shapes = dict(case["shapes"], **{name: case["extra"][name] for name in add})
    for name, (layer, *box) in shapes.items():
        if name not in drop:
            top.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(*box))
    for name, (x, y) in case["labels"].items():
        if name not in drop:
            top.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(kdb.DText(name, kdb.DTrans(x, y)))
    return layout


def um2(antenna):
    return antenna.gate / UM2, antenna.diffusion / UM2


# ----------------------------------------------------------------------
# oxa_fa18a_1 against the hand calculation
# ----------------------------------------------------------------------

def test_fa18a_pin_a_in_the_lef_matches_the_hand_calculation():
    gate, diffusion = lef_antenna(LEF, CELL, "A")
    assert gate == pytest.approx(A_GATE, rel=0.01)
    assert diffusion == pytest.approx(A_DIFFUSION, rel=0.01)


def test_fa18a_pin_a_in_the_layout_matches_the_hand_calculation():
    assert GDS.is_file(), f"no layout at {GDS}; run make cells first"
    gate, diffusion = um2(antenna_areas(read_layout(GDS), ["A"])["A"])
    assert gate == pytest.approx(A_GATE, rel=0.01)
    assert diffusion == pytest.approx(A_DIFFUSION, rel=0.01)


def test_fa18a_lef_gives_every_pin_the_areas_of_the_layout():
    assert GDS.is_file(), f"no layout at {GDS}; run make cells first"
    areas = antenna_areas(read_layout(GDS), list(PINS))
    for pin in PINS:
        gate, diffusion = lef_antenna(LEF, CELL, pin)
        drawn = areas[pin]
        assert gate == (float(_area(drawn.gate)) if drawn.gate else None), pin
        assert diffusion == (float(_area(drawn.diffusion)) if drawn.diffusion else None), pin


# ----------------------------------------------------------------------
# drawn cases
# ----------------------------------------------------------------------

def test_pair_gates_joined_on_metal1_count_twice():
    areas = antenna_areas(pair(), ["A", "Y"])
    assert um2(areas["A"]) == pytest.approx((2 * PAIR_GATE, 0), rel=0.01)
    assert um2(areas["Y"]) == pytest.approx((0, PAIR_Y), rel=0.01)


def test_pair_gates_joined_only_through_metal2_count_twice():
    areas = antenna_areas(pair(drop=["a_bridge"]), ["A"])
    assert um2(areas["A"]) == pytest.approx((2 * PAIR_GATE, 0), rel=0.01)


def test_pair_gate_without_its_via_is_not_on_the_pin():
    joined = antenna_areas(pair(drop=["a_bridge"]), ["A"])["A"]
    open_ = antenna_areas(pair(drop=["a_bridge", "via_right"]), ["A"])["A"]
    assert open_.gate / UM2 == pytest.approx(PAIR_GATE, rel=0.01)
    assert open_.gate < joined.gate


def test_pair_uncontacted_middle_diffusion_is_on_no_pin():
    areas = antenna_areas(pair(), ["A", "Y"])
    assert areas["Y"].diffusion / UM2 == pytest.approx(PAIR_Y, rel=0.01)
    assert all(abs(a.diffusion / UM2 - PAIR_INTERNAL) > 0.01 for a in areas.values())


def test_pair_pin_on_a_gate_and_a_diffusion_has_both():
    areas = antenna_areas(pair(drop=["Y"], add=["a_to_left"]), ["A"])
    assert um2(areas["A"]) == pytest.approx((2 * PAIR_GATE, PAIR_Y), rel=0.01)


def test_pair_two_labels_on_one_net_fail():
    with pytest.raises(BuildError, match="labels A, Y are on one net"):
        antenna_areas(pair(add=["a_to_left"]), ["A", "Y"])


@pytest.mark.parametrize("drop, words", [
    (["activ"], r"no Activ \(1/0\)"),
    (["gate_left", "gate_left_pad", "gate_right", "gate_right_pad"], r"no GatPoly \(5/0\)"),
    (["cont_y", "cont_vss", "cont_left", "cont_right"], r"no Cont \(6/0\)"),
    (["A", "Y", "VSS"], r"no Metal1.text \(8/25\)"),
    (["a_metal2"], "Via1 is drawn but no Metal2"),
    (["via_left", "via_right"], "Metal2 is drawn but no Via1"),
])
def test_pair_missing_layer_fails(drop, words):
    with pytest.raises(BuildError, match=words):
        antenna_areas(pair(drop=drop), ["A", "Y"])


@pytest.mark.parametrize("drop, pins, words", [
    (["Y"], ["A", "Y"], "pin Y has no label on Metal1"),
    (["y_stripe"], ["A", "Y"], "pin Y has no label on Metal1"),
    (["cont_y"], ["A", "Y"], "pin Y reaches no gate and no diffusion"),
])
def test_pair_pin_that_reaches_nothing_fails(drop, pins, words):
    with pytest.raises(BuildError, match=words):
        antenna_areas(pair(drop=drop), pins)


def test_pair_pin_in_two_pieces_fails():
    layout = pair(drop=["a_bridge", "via_right"])
    top = layout.top_cell()
    top.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(kdb.DText("A", kdb.DTrans(0.935, 1.02)))
    with pytest.raises(BuildError, match="pin A is drawn in 2 unconnected pieces"):
        antenna_areas(layout, ["A"])


def test_pair_metal_other_than_the_lef_pin_fails():
    right_pad = kdb.Region(kdb.Box(835, 920, 1035, 1120))
    with pytest.raises(BuildError, match="Metal1 of net A differs from the LEF pin"):
        antenna_areas(pair(), ["A"], {"A": right_pad})


def test_pair_in_another_database_unit_fails():
    with pytest.raises(BuildError, match="database unit 0.0005 um, not 0.001 um"):
        antenna_areas(pair(dbu=0.0005), ["A"])


# ----------------------------------------------------------------------
# layout input
# ----------------------------------------------------------------------

def test_missing_garbled_or_cut_layout_fails(tmp_path):
    with pytest.raises(BuildError, match="layout not found"):
        read_layout(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(BuildError, match="layout unreadable"):
        read_layout(garbled)
    whole = tmp_path / "whole.gds"
    pair().write(str(whole))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    with pytest.raises(BuildError, match="layout unreadable"):
        read_layout(cut)
    assert antenna_areas(read_layout(whole), ["A"])["A"].gate / UM2 == pytest.approx(2 * PAIR_GATE, rel=0.01)


def test_layout_with_two_top_cells_fails():
    layout = pair()
    layout.create_cell("stray")
    with pytest.raises(BuildError, match="2 top cells, not one"):
        antenna_areas(layout, ["A"])


# ----------------------------------------------------------------------
# LEF statements
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (241_800, "0.2418"),
    (296_000, "0.296"),
    (296_099, "0.296"),
    (296_100, "0.2961"),
    (1_000_000, "1"),
    (12_345_678_900, "12345.6789"),
])
def test_area_is_written_to_four_decimals_rounded_down(value, text):
    assert _area(value) == text


def test_statements_follow_the_kit_order():
    assert antenna_lines(Antenna(gate=241_800, diffusion=790_500)) == [
        "    ANTENNADIFFAREA 0.7905 LAYER Metal1 ;",
        "    ANTENNAMODEL OXIDE1 ;",
        "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;"]
    assert antenna_lines(Antenna(gate=0, diffusion=790_500)) == ["    ANTENNADIFFAREA 0.7905 LAYER Metal1 ;"]
    assert antenna_lines(Antenna(gate=241_800, diffusion=0)) == [
        "    ANTENNAMODEL OXIDE1 ;",
        "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;"]
