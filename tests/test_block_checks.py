# ----------------------------------------------------------------------
# test_block_checks.py  placement, kept-instance and offset checks of the block
# ----------------------------------------------------------------------

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "block"
CHECKS  = ROOT / "oxadderdeck" / "block"
TIMEOUT = 300


def platform_lefs():
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set"
    folder = Path(flow) / "platforms" / "ihp-sg13g2" / "lef"
    return [folder / "sg13g2_tech.lef", folder / "sg13g2_stdcell.lef"]


def case_lefs():
    return platform_lefs() + [ROOT / "template" / "site.lef", ROOT / "lef" / "oxa_cells.lef",
                              CASES / "case_cells.lef"]


def openroad(script, *arguments):
    command = ["openroad", "-python", "-exit", "-no_splash", str(script), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)


def arguments(design, *extra, netlist=None, lefs=True):
    found = ["--netlist", netlist] if netlist else []
    if Path(design).suffix == ".odb":
        found += ["--odb", design]
    else:
        found += ["--def", design]
        if lefs:
            found += [item for lef in case_lefs() for item in ("--lef", lef)]
    return [str(item) for item in (*found, *extra)]


# Each OpenROAD start costs about a second, so the checks of the committed cases run in one
# process for each check (run_checks.py), and the tests read their results. A call outside that
# set, such as one on a database that a test writes, runs the check's own script in OpenROAD.
BATCH = {}


def jobs(name):
    designs = [CASES / "garbled.def", CASES / "absent.def"]
    if name == "placement":
        return [arguments(design) for design in sorted(CASES.glob("rails_*.def")) + designs]
    if name == "offsets":
        return [arguments(design) for design in sorted(CASES.glob("offsets_*.def")) + [CASES / "rails_correct.def"]
                + designs]
    # every readable pair, an unreadable netlist over rails_correct.def and an unreadable design under top.v
    readable = [CASES / "rails_correct.def", CASES / "rails_two.def"] + sorted(CASES.glob("kept_*.def"))
    pairs    = [(design, CASES / netlist) for netlist in ("top.v", "top_escaped.v", "top_two.v")
                for design in readable]
    pairs   += [(CASES / "rails_correct.def", CASES / netlist) for netlist in ("top_no_oxa.v", "top_garbled.v",
                                                                                "absent.v")]
    pairs   += [(design, CASES / "top.v") for design in designs]
    return [arguments(design, netlist=netlist) for design, netlist in pairs]


@pytest.fixture(scope="module", autouse=True)
def batch(shared, worker_id):
    # the second worker starts at the other end, so that two batches run at once
    names = ("placement", "kept", "offsets")
    for name in names if worker_id in ("master", "gw0") else reversed(names):
        def make(folder, name=name):
            listing = [{"check": name, "argv": argv} for argv in jobs(name)]
            (folder / "jobs.json").write_text(json.dumps(listing))
            result = openroad(CASES / "run_checks.py", folder / "jobs.json", folder / "results.json")
            (folder / "run.log").write_text(result.stdout + result.stderr)
            assert result.returncode == 0 and (folder / "results.json").is_file(), result.stdout + result.stderr

        folder = shared(f"block_checks_{name}", make)
        for run in json.loads((folder / "results.json").read_text()):
            BATCH[(run["check"], *run["argv"])] = (run["status"], run["stdout"], "")
    yield
    BATCH.clear()


def check(name, design, *extra, netlist=None, lefs=True):
    """Exit status and the check's own lines of output. A DEF is read over the case LEF files."""
    argv = arguments(design, *extra, netlist=netlist, lefs=lefs)
    found = BATCH.get((name, *argv))
    if found is None:
        result = openroad(CHECKS / f"{name}.py", *argv)
        found  = (result.returncode, result.stdout, result.stderr)
    status, text, errors = found
    lines = [line for line in text.splitlines() if line.startswith(f"{name}: ")]
    assert lines, text + errors
    return status, lines


@pytest.mark.parametrize("name, design, netlist", [
    ("placement", "rails_unplaced.def",  None),
    ("kept",      "kept_two_swapped.def", "top_two.v"),
    ("offsets",   "offsets_wide_pad.def", None),
])
def test_batch_gives_what_the_script_gives(name, design, netlist):
    # cases late in their batch, so that state left by the cases before them would show
    netlist = netlist and CASES / netlist
    argv    = arguments(CASES / design, netlist=netlist)
    status, text, _ = BATCH[(name, *argv)]
    result  = openroad(CHECKS / f"{name}.py", *argv)
    assert status in (0, 1)
    assert (status, text.splitlines()) == (result.returncode, [line for line in result.stdout.splitlines()
                                                               if line.startswith(f"{name}: ")])


@pytest.fixture(scope="module")
def correct_odb(shared):
    def make(folder):
        path   = folder / "rails_correct.odb"
        result = openroad(CASES / "write_odb.py", CASES / "rails_correct.def", path, *case_lefs())
        assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr

    return shared("block_checks_odb", make) / "rails_correct.odb"


# ----------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------

PASS_FOUR = "placement: PASS 4 double-height and 1 single-height instances on their supply rails"
PASS_FIVE = "placement: PASS 5 double-height and 1 single-height instances on their supply rails"

def test_cases_fit_the_library_cell():
    # The cases place oxa_fa18a_1 at 4.8 um steps, and their expected lines hold its coordinates.
    text = (ROOT / "lef" / "oxa_cells.lef").read_text()
    size = re.search(r"^MACRO oxa_fa18a_1\n.*?^  SIZE (\S+) BY (\S+) ;", text, re.S | re.M)
    assert size and size.groups() == ("4.8", "7.56"), \
        "the block cases are laid out for a 4.8 by 7.56 um oxa_fa18a_1 (ADDER in make_cases.py)"


def test_correct_placement_passes():
    # R0, MX, MY and R180, a rail drawn in two pieces, a rail ending exactly at the right edge
    # of u_bit3, and a kit cell that is not counted
    assert check("placement", CASES / "rails_correct.def") == (
        0, [PASS_FOUR])


def test_correct_placement_passes_from_odb(correct_odb):
    assert check("placement", correct_odb) == (
        0, [PASS_FOUR])


@pytest.mark.parametrize("case, off", [("rails_two_shifted.def", "u_bit3 oxa_fa18a_1 at (14.400, 11.340) R180"),
                                       ("rails_two_wide_off.def", "u_wide oxa_case_dh at (0.000, 11.340) R0")])
def test_one_master_off_its_rails_fails_beside_another_on_them(case, off):
    assert check("placement", CASES / case) == (1, [
        f"placement: FAIL {off}: bottom y=11.340 VDD, middle y=15.120 VSS, top y=18.900 VDD",
        "placement: FAIL 1 of 6 instances off their rows or supply rails"])


def test_two_masters_on_their_rails_pass():
    assert check("placement", CASES / "rails_two.def") == (
        0, [PASS_FIVE])


def test_instance_one_row_off_fails():
    assert check("placement", CASES / "rails_shifted.def") == (1, [
        "placement: FAIL u_bit3 oxa_fa18a_1 at (14.400, 11.340) R180: "
        "bottom y=11.340 VDD, middle y=15.120 VSS, top y=18.900 VDD",
        "placement: FAIL 1 of 5 instances off their rows or supply rails"])


def test_swapped_rails_fail_every_instance():
    status, lines = check("placement", CASES / "rails_swapped.def")
    assert status == 1
    assert [line.split()[2] for line in lines[:-1]] == ["u_bit0", "u_bit1", "u_bit2", "u_bit3", "u_inv0"]
    assert lines[0] == ("placement: FAIL u_bit0 oxa_fa18a_1 at (0.000, 0.000) R0: "
                        "bottom y=0.000 VDD, middle y=3.780 VSS, top y=7.560 VDD")
    assert lines[4] == "placement: FAIL u_inv0 sg13g2_inv_1 at (14.400, 3.780) MX: bottom y=3.780 VSS, top y=7.560 VDD"
    assert lines[-1] == "placement: FAIL 5 of 5 instances off their rows or supply rails"


def test_vss_rail_one_site_short_fails():
    assert check("placement", CASES / "rails_short_vss.def") == (1, [
        "placement: FAIL u_bit3 oxa_fa18a_1 at (14.400, 15.120) R180: "
        "bottom y=15.120 VSS, middle y=18.900 VDD, top y=22.680 VSS (partial)",
        "placement: FAIL 1 of 5 instances off their rows or supply rails"])


def test_vdd_rail_one_site_short_fails():
    assert check("placement", CASES / "rails_short_vdd.def") == (1, [
        "placement: FAIL u_bit3 oxa_fa18a_1 at (14.400, 15.120) R180: "
        "bottom y=15.120 VSS, middle y=18.900 VDD (partial), top y=22.680 VSS",
        "placement: FAIL 1 of 5 instances off their rows or supply rails"])


def test_rail_edge_on_the_middle_line_fails():
    # the VDD rail raised by half its width, so its lower edge lies exactly on the middle line
    assert check("placement", CASES / "rails_edge_vdd.def") == (1, [
        "placement: FAIL u_bit3 oxa_fa18a_1 at (14.400, 15.120) R180: "
        "bottom y=15.120 VSS, middle y=18.900 none, top y=22.680 VSS",
        "placement: FAIL 1 of 5 instances off their rows or supply rails"])


def test_rail_edge_one_grid_past_the_middle_line_passes():
    assert check("placement", CASES / "rails_near_vdd.def") == (
        0, [PASS_FOUR])


def test_vdd_on_a_vss_line_fails():
    # a piece of VDD rail on the full VSS rail at y=0, under u_bit0 only
    assert check("placement", CASES / "rails_both.def") == (1, [
        "placement: FAIL u_bit0 oxa_fa18a_1 at (0.000, 0.000) R0: "
        "bottom y=0.000 VDD (partial) and VSS, middle y=3.780 VDD, top y=7.560 VSS",
        "placement: FAIL 1 of 5 instances off their rows or supply rails"])


def test_single_height_cells_in_each_orientation_on_their_rows_pass():
    # R0 and MY on rows with VSS below, MX and R180 on rows with VDD below, and the kit inverter
    assert check("placement", CASES / "rails_single.def") == (
        0, ["placement: PASS 4 double-height and 5 single-height instances on their supply rails"])


@pytest.mark.parametrize("case, off", [
    ("rails_single_r0.def",   "u_short1 oxa_case_sh at (9.600, 3.780) R0: bottom y=3.780 VDD, top y=7.560 VSS"),
    ("rails_single_r180.def", "u_short2 oxa_case_sh at (0.000, 7.560) R180: bottom y=7.560 VSS, top y=11.340 VDD"),
])
def test_single_height_cell_in_the_orientation_of_the_other_rows_fails(case, off):
    assert check("placement", CASES / case) == (1, [
        f"placement: FAIL {off}", "placement: FAIL 1 of 9 instances off their rows or supply rails"])


@pytest.mark.parametrize("case, off", [
    ("rails_single_tall.def", "u_tall oxa_case_tall is 7.560 um high on CoreSite, whose rows are 3.780 um"),
    ("rails_double_low.def",  "u_low oxa_case_low is 3.780 um high on DoubleHeightSite, whose rows are 7.560 um"),
    ("rails_no_site.def",     "u_nosite oxa_case_nosite on no site, rows are CoreSite and DoubleHeightSite"),
])
def test_master_off_the_height_of_its_site_or_without_a_site_fails(case, off):
    assert check("placement", CASES / case) == (1, [
        f"placement: FAIL {off}", "placement: FAIL 1 of 6 instances off their rows or supply rails"])


def test_rotated_instance_fails():
    status, lines = check("placement", CASES / "rails_rotated.def")
    assert status == 1
    assert lines[0] == "placement: FAIL u_bit0 oxa_fa18a_1 at (0.000, 0.000) R90: rows take only R0, MX, MY, R180"


def test_unplaced_instance_fails():
    status, lines = check("placement", CASES / "rails_unplaced.def")
    assert status == 1
    assert lines[0] == "placement: FAIL u_bit1 oxa_fa18a_1 not placed (UNPLACED)"


def test_site_not_name_selects_the_instances():
    status, lines = check("placement", CASES / "rails_by_site.def")
    assert status == 1
    assert lines == [
        "placement: FAIL u_other case_dh at (0.000, 11.340) R0: "
        "bottom y=11.340 VDD, middle y=15.120 VSS, top y=18.900 VDD",
        "placement: FAIL 1 of 6 instances off their rows or supply rails"]


@pytest.mark.parametrize("case, message", [
    ("rails_none.def",      "no Metal1 wiring of a POWER or GROUND net"),
    ("rails_no_double.def", "no instance of a DoubleHeightSite master"),
    ("rails_no_single.def", "no instance of a CoreSite master"),
    ("garbled.def",         "garbled.def unreadable: ODB-0421"),
    ("absent.def",          "design not found"),
])
def test_placement_cannot_check(case, message):
    status, lines = check("placement", CASES / case)
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("placement: ERROR") and message in lines[0]


def test_placement_missing_lef_fails():
    status, lines = check("placement", CASES / "rails_correct.def", "--lef", CASES / "absent.lef")
    assert status == 2 and "LEF not found" in lines[0]


def test_placement_def_without_lef_fails():
    status, lines = check("placement", CASES / "rails_correct.def", lefs=False)
    assert status == 2 and "a DEF needs its LEF files" in lines[0]


@pytest.mark.parametrize("name", ["placement", "kept", "offsets"])
def test_design_named_twice_or_not_at_all_fails(name):
    netlist = ["--netlist", CASES / "top.v"] if name == "kept" else []
    both    = openroad(CHECKS / f"{name}.py", *netlist, "--odb", CASES / "absent.odb",
                       "--def", CASES / "rails_correct.def")
    none    = openroad(CHECKS / f"{name}.py", *netlist)
    assert both.returncode == 2 and "not allowed with argument" in both.stderr, both.stdout + both.stderr
    assert none.returncode == 2 and "one of the arguments --odb --def is required" in none.stderr, \
        none.stdout + none.stderr


def test_placement_truncated_odb_fails(correct_odb, tmp_path):
    truncated = tmp_path / "truncated.odb"
    truncated.write_bytes(correct_odb.read_bytes()[:20000])
    status, lines = check("placement", truncated)
    assert status == 2 and "truncated.odb unreadable" in lines[0]


# ----------------------------------------------------------------------
# kept instances
# ----------------------------------------------------------------------

def test_matching_netlist_and_block_pass():
    assert check("kept", CASES / "rails_correct.def", netlist=CASES / "top.v") == (
        0, ["kept: PASS 4 oxa instances of the netlist in the block with their masters"])


def test_matching_netlist_and_odb_pass(correct_odb):
    assert check("kept", correct_odb, netlist=CASES / "top.v") == (
        0, ["kept: PASS 4 oxa instances of the netlist in the block with their masters"])


def test_missing_kit_instance_is_not_counted():
    assert check("kept", CASES / "kept_kit_missing.def", netlist=CASES / "top.v") == (
        0, ["kept: PASS 4 oxa instances of the netlist in the block with their masters"])


def test_escaped_name_is_found_in_its_block_form():
    # \u_bit[1] of the netlist is u_bit\[1\] in a block read from Verilog, and in this DEF
    assert check("kept", CASES / "kept_escaped.def", netlist=CASES / "top_escaped.v") == (
        0, ["kept: PASS 4 oxa instances of the netlist in the block with their masters"])


def test_escaped_name_missing_fails():
    assert check("kept", CASES / "rails_correct.def", netlist=CASES / "top_escaped.v") == (1, [
        "kept: FAIL u_bit[1] oxa_fa18a_1 (line 10) missing from the block",
        "kept: FAIL 1 of 4 oxa instances of the netlist lost or changed"])


def test_missing_oxa_instance_fails():
    assert check("kept", CASES / "kept_missing.def", netlist=CASES / "top.v") == (1, [
        "kept: FAIL u_bit1 oxa_fa18a_1 (line 10) missing from the block",
        "kept: FAIL 1 of 4 oxa instances of the netlist lost or changed"])


def test_other_master_fails():
    assert check("kept", CASES / "kept_master.def", netlist=CASES / "top.v") == (1, [
        "kept: FAIL u_bit2 is sg13g2_xor2_1 in the block, oxa_fa18a_1 in the netlist (line 11)",
        "kept: FAIL 1 of 4 oxa instances of the netlist lost or changed"])


def test_two_masters_kept_pass():
    assert check("kept", CASES / "rails_two.def", netlist=CASES / "top_two.v") == (
        0, ["kept: PASS 5 oxa instances of the netlist in the block with their masters"])


@pytest.mark.parametrize("design, failure", [
    ("rails_correct.def",    "u_wide oxa_case_dh (line 15) missing from the block"),
    ("kept_two_missing.def", "u_bit1 oxa_fa18a_1 (line 10) missing from the block"),
    ("kept_two_master.def",  "u_wide is oxa_fa18a_1 in the block, oxa_case_dh in the netlist (line 15)"),
    ("kept_two_swapped.def", "u_bit2 is oxa_case_dh in the block, oxa_fa18a_1 in the netlist (line 11)"),
])
def test_one_master_lost_or_changed_beside_another_fails(design, failure):
    assert check("kept", CASES / design, netlist=CASES / "top_two.v") == (1, [
        f"kept: FAIL {failure}",
        "kept: FAIL 1 of 5 oxa instances of the netlist lost or changed"])


@pytest.mark.parametrize("netlist, design, message", [
    ("top_no_oxa.v",  "rails_correct.def", "top_no_oxa.v: no instance of an oxa_ cell"),
    ("top_garbled.v", "rails_correct.def", "top_garbled.v:12: expected ';', found 'oxa_fa18a_1'"),
    ("absent.v",      "rails_correct.def", "netlist not found"),
    ("top.v",         "garbled.def",       "garbled.def unreadable: ODB-0421"),
    ("top.v",         "absent.def",        "design not found"),
])
def test_kept_cannot_check(netlist, design, message):
    status, lines = check("kept", CASES / design, netlist=CASES / netlist)
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("kept: ERROR") and message in lines[0]


# ----------------------------------------------------------------------
# site offsets
# ----------------------------------------------------------------------

GRID = ("offsets: straps of VDD and VSS every 61 sites, VSS 30.5 sites from VDD; "
        "pads VDD Metal2 1.840 um, VSS Metal2 1.840 um")

# Offsets by hand for the cases' grid, where a cell's left edge lies 0.44 um past a site
# boundary from the VDD strap centre: oxa_fa18a_1 (4.80 um) comes within 0.21 um of the VDD pad
# (1.84 um) from -13 to 1 sites and of the VSS pad 30.5 sites on from 18 to 31, oxa_case_dh
# (7.20 um) from -18 to 1 and from 13 to 31, and oxa_case_sh (1.92 um) from -7 to 1 and from
# 24 to 31.
PASSES = {
    "oxa_fa18a_1": "offsets: PASS oxa_fa18a_1 at its 29 offsets near a pad (18 to 31, 48 to 1) in both x "
                   "orientations and at 32 clear of every pad, 59 cells",
    "oxa_case_dh": "offsets: PASS oxa_case_dh at its 39 offsets near a pad (13 to 31, 43 to 1) in both x "
                   "orientations and at 32 clear of every pad, 79 cells",
    "oxa_case_sh": "offsets: PASS oxa_case_sh at its 17 offsets near a pad (24 to 31, 54 to 1) in both x and "
                   "both row orientations and at 32 R0 clear of every pad, 69 cells",
}


def test_every_master_at_exactly_its_offsets_passes():
    assert check("offsets", CASES / "offsets_exact.def") == (0, [
        GRID, PASSES["oxa_case_dh"], PASSES["oxa_fa18a_1"], "offsets: PASS 2 masters at exactly their site offsets"])


def test_every_master_at_exactly_its_offsets_passes_from_odb(tmp_path):
    path   = tmp_path / "offsets_exact.odb"
    result = openroad(CASES / "write_odb.py", CASES / "offsets_exact.def", path, *case_lefs())
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    assert check("offsets", path)[0] == 0


def test_single_height_master_in_rows_of_both_orientations_passes():
    assert check("offsets", CASES / "offsets_single.def") == (0, [
        GRID, PASSES["oxa_case_sh"], "offsets: PASS 1 masters at exactly their site offsets"])


@pytest.mark.parametrize("case, failures, whole", [
    ("offsets_lacking.def",   ["oxa_fa18a_1 lacks 1 offset near a pad: 19 mirrored"], "oxa_case_dh"),
    ("offsets_doubled.def",   ["oxa_case_dh holds 1 extra cell at offsets near a pad: 0"], "oxa_fa18a_1"),
    ("offsets_two_clear.def", ["oxa_fa18a_1 has 2 cells clear of every pad (2 mirrored, 32), one expected"],
                              "oxa_case_dh"),
    ("offsets_no_clear.def",  ["oxa_case_dh has 0 cells clear of every pad, one expected"], "oxa_fa18a_1"),
])
def test_one_master_off_its_offsets_fails(case, failures, whole):
    # the other master holds exactly its own set, and takes the offset in question itself
    status, lines = check("offsets", CASES / case)
    assert status == 1
    assert lines[0] == GRID
    assert sorted(lines[1:-1]) == sorted([f"offsets: FAIL {failure}" for failure in failures] + [PASSES[whole]])
    assert lines[-1] == "offsets: FAIL 1 of 2 masters off their site offsets"


@pytest.mark.parametrize("case, failures", [
    ("offsets_single_lacking.def",         ["lacks 1 offset near a pad: 60 R0"]),
    ("offsets_single_lacking_flipped.def", ["lacks 1 offset near a pad: 24 R180"]),
    ("offsets_single_doubled.def",         ["holds 1 extra cell at offsets near a pad: 0 MX"]),
    ("offsets_single_two_clear.def",       ["has 2 cells clear of every pad (2 MX, 32 R0), one expected"]),
])
def test_single_height_master_off_its_offsets_fails(case, failures):
    assert check("offsets", CASES / case) == (1, [
        GRID, *[f"offsets: FAIL oxa_case_sh {failure}" for failure in failures],
        "offsets: FAIL 1 of 1 masters off their site offsets"])


def test_single_height_master_in_rows_of_one_orientation_fails():
    # every cell in an N row, so each near offset is taken twice as R0 or MY and never as MX or R180
    status, lines = check("offsets", CASES / "offsets_single_one_row.def")
    assert status == 1
    assert lines[1] == ("offsets: FAIL oxa_case_sh lacks 34 offsets near a pad: 0 MX, 0 R180, 1 MX, 1 R180, "
                        "24 MX, 24 R180, 25 MX, 25 R180, 26 MX, 26 R180, 27 MX, 27 R180 and 22 more")
    assert lines[2] == ("offsets: FAIL oxa_case_sh holds 34 extra cells at offsets near a pad: 0 R0, 0 MY, "
                        "1 R0, 1 MY, 24 R0, 24 MY, 25 R0, 25 MY, 26 R0, 26 MY, 27 R0, 27 MY and 22 more")
    assert lines[3:] == ["offsets: FAIL 1 of 1 masters off their site offsets"]


@pytest.mark.parametrize("case, failures", [
    # the first VDD strap left out, so the cells at offset 0 of the rows' first pitch reach none
    ("offsets_first_vdd.def", {"oxa_case_dh": "0", "oxa_fa18a_1": "0"}),
    # the last straps left out, so the cells near VDD in the rows' last pitch reach none
    ("offsets_last_straps.def", {"oxa_case_dh": "43, 48 mirrored, 54, 59 mirrored", "oxa_fa18a_1": "53, 57 mirrored"}),
])
def test_cells_beyond_the_outermost_straps_are_near_no_pad(case, failures):
    status, lines = check("offsets", CASES / case)
    assert status == 1
    expected = []
    for master, offsets in failures.items():
        count = len(offsets.split(", "))
        expected += [f"offsets: FAIL {master} lacks {count} offset{'s' if count > 1 else ''} near a pad: {offsets}",
                     f"offsets: FAIL {master} holds {count} cell{'s' if count > 1 else ''} at offsets near a pad "
                     f"with no strap in reach: {offsets}"]
    assert lines == [GRID, *expected, "offsets: FAIL 2 of 2 masters off their site offsets"]


def test_single_height_cells_beyond_the_first_strap_are_near_no_pad():
    assert check("offsets", CASES / "offsets_single_first_vdd.def") == (1, [
        GRID, "offsets: FAIL oxa_case_sh lacks 2 offsets near a pad: 0 R0, 0 MX",
        "offsets: FAIL oxa_case_sh holds 2 cells at offsets near a pad with no strap in reach: 0 R0, 0 MX",
        "offsets: FAIL 1 of 1 masters off their site offsets"])


def test_wider_vss_pad_adds_an_offset_to_every_master():
    # a 2.00 um pad comes within 0.21 um of a cell at offset 32, which the cases take as clear
    status, lines = check("offsets", CASES / "offsets_wide_pad.def")
    assert status == 1
    assert lines == [
        GRID.replace("VSS Metal2 1.840", "VSS Metal2 2.000"),
        "offsets: FAIL oxa_case_dh lacks 1 offset near a pad: 32 mirrored",
        "offsets: FAIL oxa_case_dh has 0 cells clear of every pad, one expected",
        "offsets: FAIL oxa_fa18a_1 lacks 1 offset near a pad: 32 mirrored",
        "offsets: FAIL oxa_fa18a_1 has 0 cells clear of every pad, one expected",
        "offsets: FAIL 2 of 2 masters off their site offsets"]


def test_cells_near_missing_vss_stacks_are_extra():
    status, lines = check("offsets", CASES / "offsets_no_vss.def")
    assert status == 1
    assert lines[0] == "offsets: straps of VDD every 61 sites; pads VDD Metal2 1.840 um"
    assert lines[2].startswith("offsets: FAIL oxa_fa18a_1 has 29 cells clear of every pad (18, 18 mirrored, ")


@pytest.mark.parametrize("case, message", [
    ("offsets_one_strap.def", "1 straps, at least two are needed for a pitch"),
    ("offsets_no_cell.def",   "no offset cell"),
    ("offsets_kit.def",       "u_offset000 is sg13g2_inv_1, which is no oxa_ cell"),
    ("offsets_no_site.def",   "oxa_case_nosite has no site, offset cells are planned on CoreSite and "
                              "DoubleHeightSite only"),
    ("rails_correct.def",     "no TopMetal1 strap of VDD"),
    ("garbled.def",           "garbled.def unreadable: ODB-0421"),
    ("absent.def",            "design not found"),
])
def test_offsets_cannot_check(case, message):
    status, lines = check("offsets", CASES / case)
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("offsets: ERROR") and message in lines[0]


def test_offsets_truncated_odb_fails(correct_odb, tmp_path):
    truncated = tmp_path / "truncated.odb"
    truncated.write_bytes(correct_odb.read_bytes()[:20000])
    status, lines = check("offsets", truncated)
    assert status == 2 and "truncated.odb unreadable" in lines[0]
