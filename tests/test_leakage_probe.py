# ----------------------------------------------------------------------
# test_leakage_probe.py  characterised leakage against the extracted probe
# ----------------------------------------------------------------------

import json
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
REPORT    = ROOT / "build" / "char" / "typ_1p20V_25C" / "report.json"
RUN       = ROOT / "benches" / "probes" / "run.sh"
DECK      = ROOT / "benches" / "probes" / "fa18a_leakage.sp"
CELL      = "oxa_fa18a_1"
STATE     = "110"
TOLERANCE = 0.10


def reported_leakage(path, state):
    """Predecessor and I(VDD) in uA that the characterisation report gives for one state."""
    path = Path(path)
    if not path.is_file():
        raise AssertionError(f"no characterisation report at {path}")
    report = json.loads(path.read_text())
    try:
        cell = report["cells"][CELL]
        inputs = cell["inputs"]
        entry = cell["leakage"][state]
        predecessor, current = entry["from"], entry["i_vdd_ua"]
    except (KeyError, TypeError) as error:
        raise AssertionError(f"{path}: no {CELL} leakage entry for state {state} ({error!r})") from None
    if inputs != ["A", "B", "CI"]:
        raise AssertionError(f"{path}: {CELL} inputs are {inputs}, not A B CI")
    if not re.fullmatch(r"[01]{3}", str(predecessor)) or predecessor == state:
        raise AssertionError(f"{path}: state {state} has no valid predecessor ({predecessor!r})")
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
        raise AssertionError(f"{path}: state {state} i_vdd_ua is not a number ({current!r})")
    return predecessor, float(current)


def probe_value(output, name):
    """The value of the one line 'name = value' in a probe's output."""
    lines = re.findall(rf"^{re.escape(name)} = (.*)$", output, re.M)
    if len(lines) != 1:
        raise ValueError(f"probe output has {len(lines)} lines for {name}")
    try:
        value = float(lines[0])
    except ValueError:
        raise ValueError(f"probe value of {name} is garbled: {lines[0]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"probe value of {name} is not finite: {lines[0]!r}")
    return value


def one_entry(deck, predecessor, folder):
    """A copy of the probe deck whose loop enters the state from the one predecessor only.
    Each pass of the loop resets the circuit, so that pass gives the same value as in the full
    loop."""
    text = Path(deck).read_text()
    loops = re.findall(r"^foreach from ([0-7 ]+)$", text, re.M)
    if len(loops) != 1:
        raise ValueError(f"{deck}: {len(loops)} loops over the predecessors")
    entry = str(int(predecessor, 2))
    if entry not in loops[0].split():
        raise ValueError(f"{deck}: no pass from {predecessor}")
    copy = Path(folder) / f"{Path(deck).stem}_from_{predecessor}.sp"
    copy.write_text(text.replace(f"foreach from {loops[0]}\n", f"foreach from {entry}\n"))
    return copy


# ----------------------------------------------------------------------
# Report against the probe
# ----------------------------------------------------------------------

def test_leakage_agrees_with_extracted_probe(tmp_path):
    predecessor, reported = reported_leakage(REPORT, STATE)

    deck = one_entry(DECK, predecessor, tmp_path)
    result = subprocess.run([str(RUN), str(deck), "tt"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"probe failed (exit {result.returncode}):\n{result.stderr}"
    probe = probe_value(result.stdout, f"i_vdd_ua_20n_from_{predecessor}")

    assert abs(reported - probe) <= TOLERANCE * abs(probe), \
        f"state {STATE} from {predecessor}: report {reported} uA, probe {probe} uA"


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def test_probe_value_reads_its_line():
    output = "op_i_vdd_ua = 0.00599285\ni_vdd_ua_20n_from_100 = 0.784795\n"
    assert probe_value(output, "i_vdd_ua_20n_from_100") == 0.784795


def test_probe_value_missing_line_fails():
    with pytest.raises(ValueError, match="0 lines"):
        probe_value("i_vdd_ua_20n_from_100 = 0.784795\n", "i_vdd_ua_20n_from_010")


@pytest.mark.parametrize("text", ["", "0.78.4", "nan", "0.784795 uA"])
def test_probe_value_garbled_number_fails(text):
    with pytest.raises(ValueError, match="garbled|not finite"):
        probe_value(f"i_vdd_ua_20n_from_100 = {text}\n", "i_vdd_ua_20n_from_100")


def test_one_entry_keeps_only_the_pass_from_the_predecessor(tmp_path):
    deck = one_entry(DECK, "100", tmp_path)
    lines = deck.read_text().splitlines()
    assert [line for line in lines if line.startswith("foreach")] == ["foreach from 4"]
    assert len(lines) == len(DECK.read_text().splitlines())


@pytest.mark.parametrize("text, words", [
    ("foreach from 0 1 2 3\nend\n", "no pass from 100"),
    ("* no loop\n", "0 loops"),
    ("foreach from 4\nend\nforeach from 4\nend\n", "2 loops"),
])
def test_one_entry_refuses_a_deck_without_its_one_pass(tmp_path, text, words):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(ValueError, match=words):
        one_entry(deck, "100", tmp_path)


def test_missing_report_names_its_path(tmp_path):
    with pytest.raises(AssertionError, match=re.escape(str(tmp_path / "report.json"))):
        reported_leakage(tmp_path / "report.json", STATE)
