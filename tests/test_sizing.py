# ----------------------------------------------------------------------
# test_sizing.py  measurements of the sizing probe on made-up waveforms
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "probes"))

import sizing                                          # noqa: E402
from sizing import ProbeError                          # noqa: E402

VDD  = 1.2
STEP = 5e-12


# ----------------------------------------------------------------------
# Made-up waveforms
# ----------------------------------------------------------------------

def ramps(time, levels, period, lag, width=50e-12):
    """A waveform that takes one level a period, each change a ramp starting lag after the boundary."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(k * period + lag, levels[k - 1]), (k * period + lag + width, levels[k])]
    points.append((time[-1], levels[-1]))
    t, v = zip(*points)
    return numpy.interp(time, t, v)


def pattern_columns(cell, slow=None, energy_slope=1e-3):
    """A patterns table in which every output edge is 100 ps after its input, slow ones as given.

    slow maps (output, from, to) to a delay in seconds. The cell's supply draws
    energy_slope pC/s, so each cycle's energy is known.
    """
    slow = slow or {}
    stop = max(len(sizing.vectors(text)) for text in sizing.PATTERNS) * sizing.CYCLES * sizing.PERIOD
    time = numpy.arange(0, stop + STEP / 2, STEP)
    columns = {"time": time}
    for k, text in enumerate(sizing.PATTERNS, 1):
        codes = sizing.vectors(text) * sizing.CYCLES
        for pin in sizing.INPUTS:
            levels = [VDD * sizing.bit(code, pin) for code in codes]
            columns[f"v({pin.lower()}{k})"] = ramps(time, levels, sizing.PERIOD, 0.0)
        for out in cell.outputs:
            points = [(0.0, VDD * sizing.logic(out, codes[0]))]
            for j in range(1, len(codes)):
                before, after = sizing.logic(out, codes[j - 1]), sizing.logic(out, codes[j])
                if before != after:
                    key = (out, sizing.name_of(codes[j - 1]), sizing.name_of(codes[j]))
                    delay = slow.get(key, 100e-12)
                    start = j * sizing.PERIOD + delay
                    points += [(start, VDD * before), (start + 50e-12, VDD * after)]
            points.append((time[-1], points[-1][1]))
            t, v = zip(*points)
            columns[f"v({out.lower()}{k})"] = numpy.interp(time, t, v)
        columns[f"v(qc_vcell{k})"] = -energy_slope * time
        columns[f"v(qc_vdrive{k})"] = -2 * energy_slope * time
    return columns


def level_columns(cell, change=None):
    """A levels table at the logic levels, with change {(net, k): volts} applied to hold k."""
    change = change or {}
    codes = sizing.vectors(sizing.SEQUENCE)
    time = []
    for k in range(len(codes)):
        time += [k * sizing.HOLD + 1e-12, (k + 1) * sizing.HOLD]
    time = numpy.array(time)
    columns = {"time": time}
    for net in (*cell.outputs, *cell.inner):
        values = []
        for k, code in enumerate(codes):
            level = change.get((net, k), VDD * sizing.logic(net, code))
            values += [level, level]
        key = f"v({net.lower()}1)" if net in cell.outputs else f"v(x1.{net.lower()})"
        columns[key] = numpy.array(values)
    columns["i(vcell1)"] = -1e-7 * numpy.ones(len(time))
    for pin in sizing.INPUTS:
        columns[f"i(vpin_{pin.lower()}1)"] = numpy.zeros(len(time))
    return columns


# ----------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------

def test_patterns_and_sequence_cover_every_transition():
    sizing.check_cover(sizing.pattern_transitions(sizing.PATTERNS), "patterns")
    sizing.check_cover(sizing.sequence_transitions(sizing.SEQUENCE), "sequence")


def test_pattern_without_a_vector_is_refused():
    patterns = list(sizing.PATTERNS)
    patterns[0] = patterns[0].replace(" 101", "")
    with pytest.raises(ProbeError, match="all eight"):
        sizing.pattern_transitions(patterns)


def test_repeated_transition_is_refused():
    patterns = list(sizing.PATTERNS)
    patterns[1] = patterns[0]
    with pytest.raises(ProbeError, match="missing"):
        sizing.check_cover(sizing.pattern_transitions(patterns), "patterns")


def test_sequence_with_a_standing_vector_is_refused():
    with pytest.raises(ProbeError, match="missing"):
        sizing.check_cover(sizing.sequence_transitions(sizing.SEQUENCE + " 000"), "sequence")


def test_garbled_vector_is_refused():
    with pytest.raises(ProbeError, match="three bits"):
        sizing.vectors("000 012")


# ----------------------------------------------------------------------
# Cases and widths
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, width", [("n", 0.42), ("n", 1.12), ("p", 0.74), ("p", 1.50)])
def test_width_at_limit_is_taken(kind, width):
    assert sizing.check_width(kind, width) == width


@pytest.mark.parametrize("kind, width", [("n", 0.41), ("n", 1.13), ("p", 0.73), ("p", 1.51)])
def test_width_past_limit_is_refused(kind, width):
    with pytest.raises(ProbeError, match="outside"):
        sizing.check_width(kind, width)


def test_case_with_one_pair_sizes_every_inverter():
    case = sizing.parse_case("fa18a:1.12/0.74")
    assert case.widths == ((1.12, 0.74),) * 3
    assert case.label == "fa18a_1120-740_1120-740_1120-740"


def test_sweep_cases_are_within_the_limits():
    cases = [sizing.parse_case(text) for text in sizing.SWEEP]
    assert len({case.label for case in cases}) == len(cases)


@pytest.mark.parametrize("text", ["fa18a:1.12/0.74,0.9/0.9", "fa18a:x/0.74", "fa18a:", "fa29"])
def test_garbled_case_is_refused(text):
    with pytest.raises(ProbeError):
        sizing.parse_case(text)


def test_widths_are_written_into_the_schematic():
    text, ports = sizing.netlist(sizing.parse_case("fa18a:1.12/0.74,0.9/0.9,0.74/1.5"))
    assert ports == ("A", "B", "CI", "S_N", "CO_N", "VDD", "VSS")
    widths = {line.split()[0]: line.split()[6] for line in text.splitlines() if line.startswith("X")}
    assert widths["XN3"] == "w=1.120u" and widths["XP3"] == "w=0.740u"
    assert widths["XN7"] == "w=0.900u" and widths["XP7"] == "w=0.900u"
    assert widths["XN8"] == "w=0.740u" and widths["XP8"] == "w=1.500u"
    assert widths["XN1"] == "w=0.74u" and widths["XP1"] == "w=1.12u"


def test_schematic_without_an_inverter_device_is_refused(tmp_path):
    source = sizing.CELLS / "oxa_fa18a_1" / "oxa_fa18a_1.spice"
    folder = tmp_path / "oxa_fa18a_1"
    folder.mkdir()
    text = "\n".join(line for line in source.read_text().splitlines() if not line.startswith("XP8"))
    (folder / "oxa_fa18a_1.spice").write_text(text)
    with pytest.raises(ProbeError, match="wanted"):
        sizing.netlist(sizing.parse_case("fa18a:1.12/0.74"), cells=tmp_path)


def test_missing_schematic_is_refused(tmp_path):
    with pytest.raises(ProbeError, match="no schematic"):
        sizing.netlist(sizing.parse_case("fa28"), cells=tmp_path)


# ----------------------------------------------------------------------
# Delay and energy
# ----------------------------------------------------------------------

def test_delays_and_energy_of_made_up_patterns():
    result = sizing.measure_patterns(pattern_columns(sizing.SERF), sizing.SERF, VDD)
    assert not result["misses"] and not result["glitches"]
    assert result["worst"]["delay"] == pytest.approx(100e-12, abs=1e-13)
    cycles = sum(len(sizing.vectors(text)) for text in sizing.PATTERNS) * sizing.PERIOD
    assert result["energy_cell"] == pytest.approx(VDD * 1e-15 * cycles)
    assert result["energy_drive"] == pytest.approx(2 * VDD * 1e-15 * cycles)


@pytest.mark.parametrize("first, second", [(300e-12, 200e-12), (200e-12, 300e-12)])
def test_worst_delay_is_the_larger_in_either_order(first, second):
    slow = {("S_N", "011", "111"): first, ("CO_N", "101", "001"): second}
    result = sizing.measure_patterns(pattern_columns(sizing.SERF, slow), sizing.SERF, VDD)
    worst = result["worst"]
    expected = ("S_N", "011", "111") if first > second else ("CO_N", "101", "001")
    assert (worst["output"], worst["from"], worst["to"]) == expected
    assert worst["delay"] == pytest.approx(max(first, second), abs=1e-13)


def test_output_that_settles_after_the_vector_is_a_miss():
    slow = {("S", "011", "111"): 3.99e-9}
    result = sizing.measure_patterns(pattern_columns(sizing.MIRROR, slow), sizing.MIRROR, VDD)
    assert [(m["output"], m["from"], m["to"]) for m in result["misses"]] == [("S", "011", "111")]


def test_output_that_never_switches_is_a_miss():
    columns = pattern_columns(sizing.MIRROR)
    columns["v(co3)"] = numpy.zeros(len(columns["time"]))
    result = sizing.measure_patterns(columns, sizing.MIRROR, VDD)
    assert result["misses"] and all(m["output"] == "CO" and m["pattern"] == 3 for m in result["misses"])


def test_glitch_on_a_steady_output_is_counted():
    columns = pattern_columns(sizing.MIRROR)
    time = columns["time"]
    cycle = len(sizing.vectors(sizing.PATTERNS[0])) * sizing.PERIOD
    start = cycle + 3 * sizing.PERIOD
    pulse = (time > start + 0.2e-9) & (time < start + 0.4e-9)
    columns["v(co1)"] = numpy.where(pulse, VDD, columns["v(co1)"])
    result = sizing.measure_patterns(columns, sizing.MIRROR, VDD)
    assert [(g["output"], g["from"], g["to"]) for g in result["glitches"]] == [("CO", "100", "010")]
    assert not result["misses"]


def test_input_that_never_switches_is_refused():
    columns = pattern_columns(sizing.SERF)
    columns["v(ci2)"] = numpy.zeros(len(columns["time"]))
    with pytest.raises(ProbeError, match="input CI does not switch"):
        sizing.measure_patterns(columns, sizing.SERF, VDD)


# ----------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------

def test_levels_at_the_rails_pass():
    result = sizing.measure_levels(level_columns(sizing.SERF), sizing.SERF, VDD)
    assert result["transitions"] == 56 and not result["failures"]
    assert result["vdd_current_max"]["vdd"] == pytest.approx(1e-7)


@pytest.mark.parametrize("level, fails", [(0.951 * VDD, False), (0.949 * VDD, True)])
def test_high_output_level_at_the_limit(level, fails):
    codes = sizing.vectors(sizing.SEQUENCE)
    k = next(k for k in range(1, len(codes)) if sizing.logic("S_N", codes[k]))
    result = sizing.measure_levels(level_columns(sizing.SERF, {("S_N", k): level}), sizing.SERF, VDD)
    assert bool(result["failures"]) == fails
    assert result["worst_high"]["S_N"]["level"] == pytest.approx(level)


@pytest.mark.parametrize("level, fails", [(0.049 * VDD, False), (0.051 * VDD, True)])
def test_low_output_level_at_the_limit(level, fails):
    codes = sizing.vectors(sizing.SEQUENCE)
    k = next(k for k in range(1, len(codes)) if not sizing.logic("CO", codes[k]))
    result = sizing.measure_levels(level_columns(sizing.MIRROR, {("CO", k): level}), sizing.MIRROR, VDD)
    assert bool(result["failures"]) == fails


def test_weak_inner_net_is_reported_but_not_gated():
    codes = sizing.vectors(sizing.SEQUENCE)
    k = next(k for k in range(1, len(codes)) if sizing.logic("SUM", codes[k]))
    result = sizing.measure_levels(level_columns(sizing.SERF, {("SUM", k): 0.7}), sizing.SERF, VDD)
    assert not result["failures"]
    assert result["worst_high"]["SUM"]["level"] == pytest.approx(0.7)
    assert result["worst_high"]["SUM"]["from"] == sizing.name_of(codes[k - 1])


@pytest.mark.parametrize("first, second", [(0.80, 0.75), (0.75, 0.80)])
def test_worst_high_is_the_lower_in_either_order(first, second):
    codes = sizing.vectors(sizing.SEQUENCE)
    ks = [k for k in range(1, len(codes)) if sizing.logic("MID", codes[k])][:2]
    change = {("MID", ks[0]): first, ("MID", ks[1]): second}
    result = sizing.measure_levels(level_columns(sizing.SERF, change), sizing.SERF, VDD)
    expected = ks[0] if first < second else ks[1]
    assert result["worst_high"]["MID"]["to"] == sizing.name_of(codes[expected])
    assert result["worst_high"]["MID"]["level"] == pytest.approx(min(first, second))


def test_worst_picks_the_larger_in_either_order():
    assert sizing.worst([{"x": 1}, {"x": 2}], "x") == {"x": 2}
    assert sizing.worst([{"x": 2}, {"x": 1}], "x") == {"x": 2}


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_table_is_read(tmp_path):
    path = write(tmp_path / "t.txt", "time v(a)\n0 0\n1e-9 1.2\n2e-9 1.2\n")
    columns = sizing.read_table(path, ["v(a)"], 2e-9)
    assert columns["v(a)"][1] == 1.2


def test_missing_table_fails(tmp_path):
    with pytest.raises(ProbeError, match="no ngspice output"):
        sizing.read_table(tmp_path / "none.txt", [], 0)


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 0\n1e-9 x\n2e-9 1.2\n", "garbled"),
    ("time v(a)\n0 0\n1e-9 1.2 3\n2e-9 1.2\n", "ragged|garbled"),
    ("time v(a)\n0 0\n1e-9 1.2\n1.5e-9 1.2\n", "ends at"),
    ("time v(b)\n0 0\n1e-9 1.2\n2e-9 1.2\n", "no vector"),
    ("time v(a)\n0 0\n", "lines"),
    ("time v(a)\n0 0\n1e-9 nan\n2e-9 1.2\n", "not finite"),
])
def test_broken_table_fails(tmp_path, text, message):
    with pytest.raises(ProbeError, match=message):
        sizing.read_table(write(tmp_path / "t.txt", text), ["v(a)"], 2e-9)


def test_value_outside_the_run_is_refused():
    with pytest.raises(ProbeError, match="outside"):
        sizing.value_at(numpy.array([0.0, 1e-9]), numpy.array([0.0, 1.0]), 2e-9)
