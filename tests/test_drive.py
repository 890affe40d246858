# ----------------------------------------------------------------------
# test_drive.py  XOR2 driver bench against the Liberty sum
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from oxadderdeck.study import StudyError
from oxadderdeck.study.composition import kit_liberty, read_liberty
from oxadderdeck.study.drive import (ARCS, DECK, DRIVER, KIT_CELL, OWN_CELL, Estimate, bench_figures,
                                     comparison, dut_text, estimates, liberty_delay, read_bench,
                                     run_bench)

ROOT  = Path(__file__).resolve().parents[1]
CASE  = ROOT / "tests" / "cases" / "results" / "xor"
LOG   = CASE / "drive" / KIT_CELL / "typ_1p20V_25C" / "xor2_drive.log"
TYP   = "typ_1p20V_25C"


# ----------------------------------------------------------------------
# bench output
# ----------------------------------------------------------------------

def test_bench_log_gives_every_arc():
    figures = read_bench(LOG)
    assert set(figures) == set(ARCS)
    assert figures[("A", "B", 0, "rise")] == {"delay": 0.2234, "driver": 0.0794, "slew": 0.0617,
                                              "input": 0.174}
    assert figures[("B", "A", 1, "fall")]["delay"] == 0.1689


@pytest.mark.parametrize("old, new, words", [
    ("delay_b_a1_x_fall_ns = 0.1689\n", "", "0 lines for delay_b_a1_x_fall_ns"),
    ("delay_b_a1_x_fall_ns = 0.1689\n", "delay_b_a1_x_fall_ns = 0.1689\n" * 2,
     "2 lines for delay_b_a1_x_fall_ns"),
    ("delay_a_b0_x_rise_ns = 0.2234", "delay_a_b0_x_rise_ns = 0.22.34", "'0.22.34' is not a number"),
    ("delay_a_b0_x_rise_ns = 0.2234", "delay_a_b0_x_rise_ns = nan", "'nan' is not a positive number"),
    ("delay_a_b0_x_rise_ns = 0.2234", "delay_a_b0_x_rise_ns = -0.2234", "is not a positive number"),
    ("driver_a_b1_x_fall_ns = 0.0796", "driver_a_b1_x_fall_ns = ", "driver_a_b1_x_fall_ns '' is not a number"),
    ("driver_a_b1_x_fall_ns = 0.0796", "driver_a_b1_x_fall_ns = 0.0796 ns", "'0.0796 ns' is not a number"),
    ("bench complete\n", "", "the bench did not finish"),
    ("load_b_pf = 0.01", "load_b_pf = 0.0102", "B bench is loaded with 10.2 fF, not 10 fF"),
    ("input_b_a0_x_rise_ns = 0.174", "input_b_a0_x_rise_ns = 0.1758", "input slew of b_a0_x_rise is 0.1758"),
    ("corner = typ_1p20V_25C\n", "Error: no such vector x1\ncorner = typ_1p20V_25C\n",
     "ngspice: Error: no such vector x1"),
    ("slew_a_b0_x_rise_ns", " meas tran t_a trig v(ina) val=0.6 rise=1 targ v(x1) val=0.6 rise=last failed!\n"
     "slew_a_b0_x_rise_ns", "ngspice:  ?meas tran t_a .* failed!"),
])
def test_garbled_bench_log_fails(old, new, words):
    text = LOG.read_text()
    assert old in text
    with pytest.raises(StudyError, match=words):
        bench_figures(text.replace(old, new), "case")


def test_bench_setup_within_its_one_percent_passes():
    text = LOG.read_text().replace("load_a_pf = 0.01", "load_a_pf = 0.01009")
    assert bench_figures(text, "case")[ARCS[0]]["delay"] == 0.2234


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(StudyError, match="no bench log"):
        read_bench(tmp_path / "xor2_drive.log")


# ----------------------------------------------------------------------
# Liberty sum
# ----------------------------------------------------------------------

def cells():
    driver = read_liberty(kit_liberty(TYP)).cell(DRIVER)
    own = read_liberty(CASE / "lib" / f"oxa_{TYP}.lib").cell(OWN_CELL)
    return driver, own


# The case's oxa_xor2_1 holds 8 fF on A rising and 6 fF on A falling, and its tables are linear:
# delay = base + 0.5 slew + 4 load with base 0.10 (cell_rise) and 0.08 (cell_fall) for A with
# B = 0. The kit inverter's tables at 0.174 ns, between 1 and 23.4 fF, give by hand:
#   rise: 0.0494593 + 7/22.4 (0.16103 - 0.0494593) = 0.0843251 ns, slew
#         0.0403832 + 7/22.4 (0.128637 - 0.0403832) = 0.0679625 ns,
#         cell 0.10 + 0.5 * 0.0679625 + 0.04 = 0.1739813 ns
#   fall: 0.0504068 + 5/22.4 (0.151895 - 0.0504068) = 0.0730604 ns, slew
#         0.035907 + 5/22.4 (0.108866 - 0.035907) = 0.0521925 ns,
#         cell 0.08 + 0.5 * 0.0521925 + 0.04 = 0.1460962 ns
@pytest.mark.parametrize("edge, pin_load, driver_delay, pin_slew, cell_delay", [
    ("rise", 0.008, 0.0843251, 0.0679625, 0.1739813),
    ("fall", 0.006, 0.0730604, 0.0521925, 0.1460962),
])
def test_liberty_sum_against_a_hand_calculation(edge, pin_load, driver_delay, pin_slew, cell_delay):
    found = liberty_delay(*cells(), "A", {"B": 0}, "X", edge, 0.174, 0.010)
    assert found.pin_load == pin_load
    assert found.driver == pytest.approx(driver_delay, abs=2e-6)
    assert found.pin_slew == pytest.approx(pin_slew, abs=2e-6)
    assert found.cell == pytest.approx(cell_delay, abs=2e-6)
    assert found.total == pytest.approx(driver_delay + cell_delay, abs=4e-6)
    assert found.when == "!B"


def test_liberty_sum_follows_the_side_level():
    # with B = 1, X falls as A rises, so the inverter's output rises into A's 8 fF
    found = liberty_delay(*cells(), "A", {"B": 1}, "X", "fall", 0.174, 0.010)
    assert (found.pin_load, found.when) == (0.008, "B")
    assert found.cell == pytest.approx(0.09 + 0.5 * 0.0679625 + 0.04, abs=2e-6)


def test_liberty_sum_without_a_group_fails(tmp_path):
    path = tmp_path / "oxa.lib"
    path.write_text((CASE / "lib" / f"oxa_{TYP}.lib").read_text().replace('when : "!A";', 'when : "A";'))
    driver = read_liberty(kit_liberty(TYP)).cell(DRIVER)
    own = read_liberty(path).cell(OWN_CELL)
    with pytest.raises(StudyError, match="0 timing groups of B->X with A = 0"):
        liberty_delay(driver, own, "B", {"A": 0}, "X", "rise", 0.174, 0.010)
    with pytest.raises(StudyError, match="2 timing groups of B->X with A = 1"):
        liberty_delay(driver, own, "B", {"A": 1}, "X", "rise", 0.174, 0.010)


def test_liberty_sum_outside_the_tables_fails():
    with pytest.raises(StudyError, match="outside the table"):
        liberty_delay(*cells(), "A", {"B": 0}, "X", "rise", 3.0, 0.010)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StudyError, match="no Liberty"):
        estimates(OWN_CELL, tmp_path)


def test_estimates_of_the_case_cover_every_arc(tmp_path):
    shutil.copytree(CASE / "lib", tmp_path / "lib")
    found = estimates(OWN_CELL, tmp_path)
    assert set(found) == set(ARCS)
    assert found[("A", "B", 0, "rise")].total == pytest.approx(0.0843251 + 0.1739813, abs=4e-6)


# ----------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------

def one_arc(bench, liberty):
    arc = ARCS[0]
    return comparison({arc: {"delay": bench}}, {arc: Estimate(liberty / 2, 0.05, 0.006, liberty / 2, "!B")},
                      arcs=(arc,))[0]


@pytest.mark.parametrize("liberty, agrees", [(1.0999, True), (1.1001, False),
                                              (0.9001, True), (0.8999, False)])
def test_ten_percent_in_both_signs(liberty, agrees):
    row = one_arc(1.0, liberty)
    assert row["agrees"] is agrees
    assert row["deviation"] == pytest.approx(liberty - 1.0)


def test_missing_figure_fails():
    arc = ARCS[0]
    estimate = {arc: Estimate(0.1, 0.05, 0.006, 0.1, "!B")}
    with pytest.raises(StudyError, match="no bench figure for A with B = 0, X rise"):
        comparison({}, estimate, arcs=(arc,))
    with pytest.raises(StudyError, match="no Liberty figure for A with B = 0, X rise"):
        comparison({arc: {"delay": 0.2}}, {}, arcs=(arc,))


# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------

def test_dut_follows_the_cell_port_order(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt oxa_xor2_1 B A VSS X VDD\n.ends\n")
    text = dut_text(OWN_CELL, netlist, True)
    assert f".include {netlist.resolve()}" in text
    assert ".subckt xor2_dut A B X VDD VSS\nX1 B A VSS X VDD oxa_xor2_1\n.ends" in text
    netlist.write_text(".subckt oxa_xor2_1 A B Y VDD VSS\n.ends\n")
    with pytest.raises(StudyError, match="has the ports A B Y VDD VSS, not A B X VDD VSS"):
        dut_text(OWN_CELL, netlist, True)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="no netlist .*extracted/oxa_xor2_1.spice"):
        run_bench(OWN_CELL, tmp_path)


def test_kit_bench_agrees_with_liberty(tmp_path):
    figures = run_bench(KIT_CELL, tmp_path)
    rows = comparison(figures, estimates(KIT_CELL, tmp_path))
    assert [row["arc"] for row in rows if not row["agrees"]] == []
    # an inverter and an XOR2 into 10 fF take some 0.1 to 0.4 ns, not twice or half that
    assert all(0.1 < row["bench"] < 0.4 for row in rows)


def test_deck_with_a_swapped_edge_of_x_fails(tmp_path):
    # Each measurement waits for X to cross in the direction its name gives, so a name with the
    # wrong edge finds no crossing and its failure stops the log.
    text = DECK.read_text()
    old = "let after = 1 - ($held eq $start)"
    assert old in text
    deck = tmp_path / "xor2_drive.sp"
    deck.write_text(text.replace(old, "let after = ($held eq $start)"))
    with pytest.raises(StudyError, match="ngspice: .*(failed|out of interval)"):
        run_bench(KIT_CELL, tmp_path, deck=deck)


def test_own_bench_agrees_with_liberty(tmp_path):
    # the extracted netlist and Liberty of make library, copied so that the run stays in tmp_path
    for part in (Path("extracted") / f"{OWN_CELL}.spice", Path("lib") / f"oxa_{TYP}.lib"):
        source = ROOT / "build" / part
        if not source.is_file():
            raise AssertionError(f"no {source}; make library builds it")
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, tmp_path / part)
    rows = comparison(run_bench(OWN_CELL, tmp_path), estimates(OWN_CELL, tmp_path))
    assert [(row["arc"], round(row["deviation"], 4)) for row in rows if not row["agrees"]] == []
