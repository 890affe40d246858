# ----------------------------------------------------------------------------
# test_measure.py
# Tests of the cell template measurement
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "template" / "measure.py"
RULES  = ROOT / "template" / "rules.toml"
CASES  = ROOT / "tests" / "cases" / "measure"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


@pytest.fixture(scope="session", autouse=True)
def gds_cases(tmp_path_factory):
    global GDS_CASES
    GDS_CASES = tmp_path_factory.mktemp("gds_cases")
    make_cases.write_gds_cases(GDS_CASES)
    return GDS_CASES


def case(name):
    return (GDS_CASES if name.endswith(".gds") else CASES) / name


def run(out, *arguments):
    if "--site-lef" not in arguments:
        arguments = (*arguments, "--site-lef", str(out.with_name("site.lef")))
    code = measure.main([*arguments, "--out", str(out)])
    return code, out.read_text(encoding="ascii") if out.exists() else None


def run_case(tmp_path, gds="case_lib.gds", lef="case_lib.lef", *extra):
    return run(tmp_path / "rules.toml", "--gds", str(case(gds)), "--lef", str(case(lef)),
               "--diffusion-cell", "case_inv", *extra)


# ----------------------------------------------------------------------------
# Kit library
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    code, text = run(tmp_path_factory.mktemp("kit") / "rules.toml")
    assert code == 0
    return text, tomllib.loads(text)


def test_kit_source_and_exclusions(kit):
    rules = kit[1]
    assert rules["source"] == {"library": "sg13g2_stdcell", "cells": 77, "excluded": 7}
    assert rules["exclusions"]["class_core_spacer"]["count"] == 6
    assert rules["exclusions"]["class_core_antennacell"]["cells"] == ["sg13g2_antennanp"]
    assert rules["site"] == {"name": "CoreSite", "width": 0.48, "height": 3.78}


def test_kit_rail(kit):
    rail = kit[1]["rail"]
    assert (rail["width"], rail["width_min"], rail["width_max"]) == (0.44, 0.44, 0.44)


def test_kit_ties(kit):
    assert kit[1]["tie"] == {"substrate_activ": [-0.15, 0.15],
                             "substrate_psd":   [-0.18, 0.18],
                             "well_activ":      [3.63, 3.93]}


def test_kit_nwell_and_psd_boundary(kit):
    nwell, psd = kit[1]["nwell"], kit[1]["psd"]
    assert nwell["boundary"] == [1.75, 4.17]
    assert (nwell["boundary_bottom_min"], nwell["boundary_bottom_max"]) == (1.75, 1.75)
    assert psd["boundary"] == [1.76, 3.6]
    assert (psd["boundary_bottom_min"], psd["boundary_bottom_max"]) == (1.76, 1.76)


def test_kit_inner_nwell_reaches_below_boundary(kit):
    nwell = kit[1]["nwell"]
    assert nwell["inner_bottom_min"] == 1.595
    assert nwell["inner_cell_at_min"] == "sg13g2_dlhq_1"
    assert nwell["inner_bottom_max"] == 1.75
    assert nwell["inner_differs"] == 12


def test_kit_diffusion_rows(kit):
    assert kit[1]["diffusion"] == {"nmos": [0.59, 1.33], "pmos": [2.075, 3.195], "cell": "sg13g2_inv_1"}


def test_kit_pin_tracks(kit):
    tracks = kit[1]["pin_tracks"]
    assert (tracks["x_pitch"], tracks["x_offset"]) == (0.48, 0.0)
    assert (tracks["pins_on_track"], tracks["pins"]) == (280, 282)


def test_kit_double_height(kit):
    assert kit[1]["double_height"] == {"height": 7.56, "site": "DoubleHeightSite",
                                       "rails": ["VSS", "VDD", "VSS"]}


def test_rules_file_matches_a_rerun(kit, tmp_path):
    code, again = run(tmp_path / "rules.toml")
    assert code == 0
    assert again == kit[0]
    assert RULES.read_text(encoding="ascii") == kit[0]
    assert (ROOT / "template" / "site.lef").read_text() == (tmp_path / "site.lef").read_text()


def test_site_lef():
    library = measure.read_lef(ROOT / "template" / "site.lef")
    assert library.sites == {"DoubleHeightSite": measure.Site("DoubleHeightSite", 480, 7560)}
    assert library.macros == {}


# ----------------------------------------------------------------------------
# Pickers
# ----------------------------------------------------------------------------

def test_spread_both_orders():
    samples = [("cell_b", 440), ("cell_a", 430), ("cell_c", 450)]
    expected = measure.Spread(430, 450, "cell_a", "cell_c")
    assert measure.pick_spread(samples) == expected
    assert measure.pick_spread(reversed(samples)) == expected


def test_spread_equal_values_take_first_name():
    samples = [("cell_z", 1750), ("cell_a", 1750)]
    assert measure.pick_spread(samples) == measure.Spread(1750, 1750, "cell_a", "cell_a")
    assert measure.pick_spread(reversed(samples)) == measure.Spread(1750, 1750, "cell_a", "cell_a")


def test_most_common_both_orders():
    values = [(1750, 4170), (1595, 4170), (1750, 4170)]
    assert measure.most_common(values) == (1750, 4170)
    assert measure.most_common(reversed(values)) == (1750, 4170)
    assert measure.most_common([1760, 1750]) == measure.most_common([1750, 1760]) == 1750


def test_empty_pickers_fail():
    with pytest.raises(measure.MeasureError):
        measure.pick_spread([])
    with pytest.raises(measure.MeasureError):
        measure.most_common([])


def test_pin_on_track_edges():
    assert measure.pin_on_track([(480, 640)], 480, 0)
    assert not measure.pin_on_track([(485, 640)], 480, 0)
    assert measure.pin_on_track([(320, 480)], 480, 0)
    assert not measure.pin_on_track([(320, 475)], 480, 0)
    assert measure.pin_on_track([(10, 20), (900, 1000)], 480, 0)


def test_track_offset_both_orders():
    pins = [[(320, 480)], [(480, 640)], [(965, 1120)], [(965, 1120)], [(965, 1120)]]
    offsets = measure.track_offsets(480, 5, [])
    assert measure.find_track_offset(pins, 480, offsets) == (5, 4)
    assert measure.find_track_offset(list(reversed(pins)), 480, list(reversed(offsets))) == (5, 4)


def test_track_offsets_follow_mirroring():
    assert measure.track_offsets(480, 5, [1440, 1920]) == [0, 240]
    assert len(measure.track_offsets(480, 5, [])) == 96


# ----------------------------------------------------------------------------
# Case library
# ----------------------------------------------------------------------------

def test_case_rail_is_not_rounded_to_kit_value(tmp_path):
    code, text = run_case(tmp_path)
    assert code == 0
    rail = tomllib.loads(text)["rail"]
    assert (rail["width"], rail["width_min"], rail["cell_at_min"]) == (0.43, 0.43, "case_inv")


def test_case_pin_just_off_track(tmp_path):
    code, text = run_case(tmp_path)
    assert code == 0
    rules = tomllib.loads(text)
    assert rules["pin_tracks"] == {"x_pitch": 0.48, "x_offset": 0.0, "pins_on_track": 3, "pins": 4}
    assert rules["source"] == {"library": "case_lib", "cells": 1, "excluded": 1}
    assert rules["exclusions"] == {"class_core_spacer": {"count": 1, "cells": ["case_fill"]}}


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

FAILURES = [
    ("missing.gds",   "case_lib.lef",     ["missing.gds", "not found"]),
    ("garbled.gds",   "case_lib.lef",     ["garbled.gds", "not a GDS"]),
    ("truncated.gds", "case_lib.lef",     ["truncated.gds", "cannot read GDS"]),
    ("case_lib.gds",  "missing.lef",      ["missing.lef", "not found"]),
    ("case_lib.gds",  "no_size.lef",      ["no_size.lef", "MACRO case_inv has no SIZE"]),
    ("case_lib.gds",  "bad_rect.lef",     ["bad_rect.lef", "'1.l2' is not a number"]),
    ("case_lib.gds",  "unterminated.lef", ["unterminated.lef", "MACRO case_inv is not terminated"]),
    ("case_lib.gds",  "truncated.lef",    ["truncated.lef", "file ends inside"]),
    ("case_lib.gds",  "wide.lef",         ["case_lib.gds", "case_inv", "differs from LEF SIZE"]),
    ("no_nwell.gds",  "case_lib.lef",     ["no_nwell.gds", "case_inv", "NWell"]),
]


@pytest.mark.parametrize("gds, lef, words", FAILURES, ids=[f"{g}-{l}" for g, l, w in FAILURES])
def test_bad_input_fails(tmp_path, capsys, gds, lef, words):
    code, text = run_case(tmp_path, gds, lef)
    error = capsys.readouterr().err
    assert code != 0 and text is None
    for word in words:
        assert word in error


def test_double_height_site_is_twice_the_case_site(tmp_path):
    site = tmp_path / "site.lef"
    code, text = run_case(tmp_path, "case_lib.gds", "case_lib.lef", "--site-lef", str(site))
    assert code == 0
    assert "generated by template/measure.py" in site.read_text()
    assert measure.read_lef(site).sites == {"DoubleHeightSite": measure.Site("DoubleHeightSite", 480, 7560)}


def test_missing_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, text = run(tmp_path / "rules.toml")
    assert code != 0 and text is None
    assert "PDK_ROOT" in capsys.readouterr().err


def test_command_exit_status(tmp_path):
    missing = tmp_path / "missing.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), "--gds", str(missing),
                             "--lef", str(CASES / "case_lib.lef"), "--out", str(tmp_path / "rules.toml")],
                            capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode != 0
    assert str(missing) in result.stderr
    assert not (tmp_path / "rules.toml").exists()
