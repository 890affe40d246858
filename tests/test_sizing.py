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
            level = change.get((net, k), VDD * sizing.logic(net, code, cell.function))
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


@pytest.mark.parametrize("keyword", ["sweep", "sweep9b", "sweep13a"])
def test_sweep_cases_are_within_the_limits(keyword):
    cases = [sizing.parse_case(text) for text in sizing.SWEEPS[keyword]]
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


# ----------------------------------------------------------------------
# Pass-transistor adders
# ----------------------------------------------------------------------

PASS_CASES = {"fa9b": "0.55/0.74,0.96/0.74,0.55/0.74", "fa13a": "0.55/0.74,0.96/0.74,0.55/0.74"}


def test_pass_adder_with_one_pair_sizes_three_inverters():
    case = sizing.parse_case("fa13a:0.74/0.96")
    assert case.cell is sizing.FA13A and case.widths == ((0.74, 0.96),) * 3
    case = sizing.parse_case("fa9b:0.74/0.96")
    assert case.widths == ((0.74, 0.96),) * 3 + ((0.74, 1.12),)
    assert case.label == "fa9b_740-960_740-960_740-960_740-1120"


def test_9b_takes_its_g_xnor_inverter_as_a_fourth_pair():
    case = sizing.parse_case("fa9b:0.55/0.74,0.96/0.74,0.55/0.74,0.42/0.74")
    assert case.widths[3] == (0.42, 0.74)


@pytest.mark.parametrize("cell", ["fa9b", "fa13a"])
@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("pair", ["0.41/0.74", "1.13/0.74", "0.74/0.73", "0.74/1.51"])
def test_pass_adder_width_past_limit_is_refused(cell, position, pair):
    pairs = PASS_CASES[cell].split(",")
    pairs[position] = pair
    with pytest.raises(ProbeError, match="outside"):
        sizing.parse_case(f"{cell}:{','.join(pairs)}")


@pytest.mark.parametrize("pair", ["0.41/0.74", "1.13/0.74", "0.74/0.73", "0.74/1.51"])
def test_g_xnor_width_past_limit_is_refused(pair):
    with pytest.raises(ProbeError, match="outside"):
        sizing.parse_case(f"fa9b:{PASS_CASES['fa9b']},{pair}")


@pytest.mark.parametrize("text", [
    "fa9b:0.55/0.74,0.96/0.74",
    "fa13a:0.55/0.74,0.96/0.74,0.55/0.74,0.74/1.12",
    "fa9b:0.55/0.74,0.96/0.74,0.55/0.74,0.74/1.12,0.74/1.12",
    "fa9b:0.55-0.74",
    "fa13a:0.55/0.74/0.9",
    "fa13a:",
    "fa9a:0.55/0.74",
    "fa13a-swapped:0.55/0.74",
    "FA9B:0.55/0.74",
])
def test_garbled_pass_adder_case_is_refused(text):
    with pytest.raises(ProbeError):
        sizing.parse_case(text)


def inverter_widths(text):
    return {line.split()[0]: line.split()[-3] for line in text.splitlines() if line.startswith("X")}


def test_9b_inverter_widths_are_written_into_the_schematic():
    case = sizing.parse_case("fa9b:0.42/0.74,0.9/0.96,0.74/1.24,0.55/1.5")
    text, ports = sizing.netlist(case)
    assert ports == ("A", "B", "CI", "S_N", "CO_N", "VDD", "VSS")
    widths = inverter_widths(text)
    assert (widths["XN3"], widths["XP3"]) == ("w=0.420u", "w=0.740u")
    assert (widths["XN7"], widths["XP7"]) == ("w=0.900u", "w=0.960u")
    assert (widths["XN8"], widths["XP8"]) == ("w=0.740u", "w=1.240u")
    assert (widths["XN4"], widths["XP4"]) == ("w=0.550u", "w=1.500u")
    assert (widths["XN5"], widths["XP5"], widths["XN6"], widths["XP6"]) == \
        ("w=0.74u", "w=1.12u", "w=0.74u", "w=1.12u")


def test_13a_inverter_widths_are_written_into_the_schematic():
    case = sizing.parse_case("fa13a:0.42/0.74,0.9/0.96,0.74/1.24")
    text, _ = sizing.netlist(case)
    widths = inverter_widths(text)
    assert (widths["XN3"], widths["XP3"]) == ("w=0.420u", "w=0.740u")
    assert (widths["XN6"], widths["XP6"]) == ("w=0.900u", "w=0.960u")
    assert (widths["XN7"], widths["XP7"]) == ("w=0.740u", "w=1.240u")
    assert (widths["XN4"], widths["XP4"], widths["XN5"], widths["XP5"]) == \
        ("w=0.74u", "w=1.12u", "w=0.74u", "w=1.12u")


@pytest.mark.parametrize("cell, device", [
    ("oxa_fa9b_1", "XP4"), ("oxa_fa9b_1", "XN8"), ("oxa_fa13a_1", "XN6"), ("oxa_fa13a_1", "XP3"),
])
def test_pass_adder_without_an_inverter_device_is_refused(tmp_path, cell, device):
    source = sizing.CELLS / cell / f"{cell}.spice"
    folder = tmp_path / cell
    folder.mkdir()
    lines = source.read_text().splitlines()
    (folder / f"{cell}.spice").write_text("\n".join(line for line in lines if not line.startswith(device)))
    tag = "fa9b" if cell == "oxa_fa9b_1" else "fa13a"
    with pytest.raises(ProbeError, match="wanted"):
        sizing.netlist(sizing.parse_case(f"{tag}:0.74/0.74"), cells=tmp_path)


def test_inverter_maps_name_devices_of_their_schematics():
    for cell in (sizing.SERF, sizing.FA9B, sizing.FA13A):
        text = (sizing.CELLS / cell.name / f"{cell.name}.spice").read_text()
        names = {line.split()[0] for line in text.splitlines() if line.startswith("X")}
        for _, n, p in cell.inverters:
            assert n in names and p in names


def test_swapped_case_reads_the_fault_netlist():
    case = sizing.parse_case("fa13a-swapped")
    assert case.label == "fa13a-swapped" and not case.cell.gated
    assert case.cell.benches == ("levels",)
    text, _ = sizing.netlist(case)
    assert "deliberate test bug" in text
    assert [line.split()[:3] for line in text.splitlines() if line.startswith("XN3")] == \
        [["XN3", "MID_N", "CI"]]


def test_swapped_carry_is_a_and_ci():
    for code in range(8):
        a, c = sizing.bit(code, "A"), sizing.bit(code, "CI")
        assert sizing.logic("CO_N", code, "swapped") == 1 - (a & c)
        assert sizing.logic("S_N", code, "swapped") == sizing.logic("S_N", code)
    assert sizing.logic("CO_N", 0b110, "swapped") != sizing.logic("CO_N", 0b110)


def test_d_of_9b_follows_ci_and_mid():
    assert [sizing.logic("D", code) for code in range(8)] == [0, 1, 1, 1, 1, 1, 0, 1]


# ----------------------------------------------------------------------
# Swapped 13A levels
# ----------------------------------------------------------------------

def entries_into(vector):
    codes = sizing.vectors(sizing.SEQUENCE)
    return [k for k in range(1, len(codes)) if codes[k] == vector]


def test_swapped_levels_are_judged_by_its_own_function():
    result = sizing.measure_levels(level_columns(sizing.SWAPPED), sizing.SWAPPED, VDD)
    assert not result["failures"]
    assert result["worst_low"]["CO_N"]["level"] == pytest.approx(0.0)


def test_swapped_output_off_its_rail_is_reported_not_gated():
    k = entries_into(0b111)[0]
    columns = level_columns(sizing.SWAPPED, {("S_N", k): 0.9})
    result = sizing.measure_levels(columns, sizing.SWAPPED, VDD)
    lines = sizing.level_lines(sizing.parse_case("fa13a-swapped"), result)
    assert "off_rail_levels = 1" in lines
    assert not any(line.startswith("level_failures") for line in lines)
    assert f"s_n_worst_low = 0.9000 ({sizing.name_of(sizing.vectors(sizing.SEQUENCE)[k - 1])}>111)" in lines


@pytest.mark.parametrize("first, second", [(0.58, 0.91), (0.91, 0.58)])
def test_swapped_highest_zero_of_s_n_in_either_order(first, second):
    ks = entries_into(0b111)[:2]
    columns = level_columns(sizing.SWAPPED, {("S_N", ks[0]): first, ("S_N", ks[1]): second})
    result = sizing.measure_levels(columns, sizing.SWAPPED, VDD)
    codes = sizing.vectors(sizing.SEQUENCE)
    expected = ks[0] if first > second else ks[1]
    assert result["worst_low"]["S_N"]["level"] == pytest.approx(max(first, second))
    assert result["worst_low"]["S_N"]["from"] == sizing.name_of(codes[expected - 1])


@pytest.mark.parametrize("first, second", [(0.58, 1.07), (1.07, 0.58)])
def test_sum_in_111_lowest_and_highest_in_either_order(first, second):
    ks = entries_into(0b111)[:2]
    change = {("SUM", k): 0.8 for k in entries_into(0b111)}
    change.update({("SUM", ks[0]): first, ("SUM", ks[1]): second})
    result = sizing.measure_levels(level_columns(sizing.SWAPPED, change), sizing.SWAPPED, VDD)
    codes = sizing.vectors(sizing.SEQUENCE)
    (watch,) = result["watch"]
    assert len(watch["entries"]) == 7
    low, high = (ks[0], ks[1]) if first < second else (ks[1], ks[0])
    assert watch["lowest"]["level"] == pytest.approx(0.58)
    assert watch["lowest"]["from"] == sizing.name_of(codes[low - 1])
    assert watch["highest"]["level"] == pytest.approx(1.07)
    assert watch["highest"]["from"] == sizing.name_of(codes[high - 1])


def test_sequence_without_111_is_refused_for_the_swapped_case():
    sequence = "000 001 010 011 100 101 110 000"
    with pytest.raises(ProbeError, match="never enters 111"):
        sizing.watch_levels(level_columns(sizing.SWAPPED), "SUM", 0b111, sizing.vectors(sequence))


def test_levels_table_without_sum_is_refused_for_the_swapped_case():
    columns = level_columns(sizing.SWAPPED)
    del columns["v(x1.sum)"]
    with pytest.raises(ProbeError, match="no vector"):
        sizing.watch_levels(columns, "SUM", 0b111, sizing.vectors(sizing.SEQUENCE))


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
    ("time v(a)\n0 0\n2.00000000e-09 1.2\n2.00000000e-09 1.2\n", "does not increase"),
])
def test_broken_table_fails(tmp_path, text, message):
    with pytest.raises(ProbeError, match=message):
        sizing.read_table(write(tmp_path / "t.txt", text), ["v(a)"], 2e-9)


def test_tables_keep_a_step_of_a_few_femtoseconds_apart():
    deck = sizing.control(["v(a)"], 1.14e-6, 50e-12, "t.txt")
    assert f"set numdgt={sizing.DIGITS}" in deck
    last, before = 1.14e-6, 1.14e-6 - 3.5e-15
    assert f"{before:.{sizing.DIGITS}e}" != f"{last:.{sizing.DIGITS}e}"
    assert f"{before:.8e}" == f"{last:.8e}"


def test_value_outside_the_run_is_refused():
    with pytest.raises(ProbeError, match="outside"):
        sizing.value_at(numpy.array([0.0, 1e-9]), numpy.array([0.0, 1.0]), 2e-9)
