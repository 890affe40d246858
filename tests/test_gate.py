# ----------------------------------------------------------------------
# test_gate.py  timing, antenna and supply figures of the block
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from oxadderdeck.block.gate import GateError, antenna_violations, main, slacks, supply_drops

CASES = Path(__file__).resolve().parent / "cases" / "gate"


def run(tmp_path, report=None, route=None, final=None):
    paths = []
    for name, text in (("report.txt", report), ("route.txt", route), ("final.txt", final)):
        path = tmp_path / name
        path.write_text(text if text is not None else (CASES / name).read_text())
        paths.append(str(path))
    return main(["--report", paths[0], "--route-log", paths[1], "--final-log", paths[2]])


def test_case_passes_and_reads_every_figure(tmp_path, capsys):
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    assert "slow_1p08V_125C worst setup slack 0.463 ns" in out
    assert "antenna net violations 0" in out
    assert "worst static drop on VDD 1.58 mV" in out


def test_slack_at_zero_passes_and_just_below_fails(tmp_path):
    text = (CASES / "report.txt").read_text()
    assert run(tmp_path, report=text.replace("worst slack min 0.405", "worst slack min 0.000")) == 0
    assert run(tmp_path, report=text.replace("worst slack min 0.405", "worst slack min -0.001")) == 1
    assert run(tmp_path, report=text.replace("worst slack max 2.588", "worst slack max -0.001")) == 1


def test_carry_chain_lines_are_not_read_as_slacks():
    # Each corner's worst slack already covers both chains, whose own lines only report.
    text  = (CASES / "report.txt").read_text()
    found = slacks(text.replace("slack_ns 3.320", "slack_ns -1.000"))
    assert found["slow_1p08V_125C"] == {"setup": 0.463, "hold": 0.405}
    assert found["typ_1p20V_25C"] == {"setup": 2.588, "hold": 0.212}


def test_last_antenna_check_counts():
    text = (CASES / "route.txt").read_text()
    assert antenna_violations(text) == 0
    assert antenna_violations("\n".join(reversed(text.splitlines()))) == 3


def test_one_antenna_violation_fails(tmp_path):
    assert run(tmp_path, route="[INFO ANT-0002] Found 1 net violations.\n") == 1


@pytest.mark.parametrize("text, message", [
    ("corner typ_1p20V_25C\nworst slack max 1.0\nworst slack min 1.0\n", "slow_1p08V_125C"),
    ("worst slack max 1.0\n", "before any corner"),
    ("corner typ_1p20V_25C\nworst slack max one\n", "unreadable"),
    ("corner typ_1p20V_25C\ncorner typ_1p20V_25C\n", "twice"),
])
def test_garbled_or_short_report_fails(text, message):
    with pytest.raises(GateError, match=message):
        slacks(text)


def test_missing_checks_fail(tmp_path):
    with pytest.raises(GateError, match="no antenna check"):
        antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(GateError, match="no supply analysis"):
        supply_drops("")
    assert run(tmp_path, final="") == 2
    assert main(["--report", str(tmp_path / "absent.txt"), "--route-log", str(CASES / "route.txt"),
                 "--final-log", str(CASES / "final.txt")]) == 2
