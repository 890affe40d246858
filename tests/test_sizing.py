# ----------------------------------------------------------------------
# test_sizing.py  measurements of the sizing probe on made-up waveforms
# ----------------------------------------------------------------------

import dataclasses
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
    bits = cell.bits
    stop = max(len(sizing.vectors(text, bits)) for text in cell.patterns) * sizing.CYCLES * sizing.PERIOD
    time = numpy.arange(0, stop + STEP / 2, STEP)
    columns = {"time": time}
    for k, text in enumerate(cell.patterns, 1):
        codes = sizing.vectors(text, bits) * sizing.CYCLES
        for pin in cell.inputs:
            levels = [VDD * sizing.bit(code, pin, cell.inputs) for code in codes]
            columns[f"v({pin.lower()}{k})"] = ramps(time, levels, sizing.PERIOD, 0.0)
        for out in cell.outputs:
            points = [(0.0, VDD * sizing.logic(out, codes[0], cell.function))]
            for j in range(1, len(codes)):
                before = sizing.logic(out, codes[j - 1], cell.function)
                after = sizing.logic(out, codes[j], cell.function)
                if before != after:
                    key = (out, sizing.name_of(codes[j - 1], bits), sizing.name_of(codes[j], bits))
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
    codes = sizing.vectors(cell.sequence, cell.bits)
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
    for pin in cell.inputs:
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


# ----------------------------------------------------------------------
# XOR2
# ----------------------------------------------------------------------

XOR2_CASE = "0.15/0.15,0.96/1.24,0.46/0.77"


def test_xor2_patterns_and_sequence_cover_every_transition():
    pairs = sizing.pattern_transitions(sizing.XOR2_PATTERNS, 2)
    assert len(pairs) == 12
    sizing.check_cover(pairs, "patterns", 2)
    sizing.check_cover(sizing.sequence_transitions(sizing.XOR2_SEQUENCE, 2), "sequence", 2)


def test_xor2_pattern_without_a_vector_is_refused():
    with pytest.raises(ProbeError, match="all four"):
        sizing.pattern_transitions(("00 01 10", sizing.XOR2_PATTERNS[1]), 2)


def test_xor2_repeated_transition_is_refused():
    patterns = (sizing.XOR2_PATTERNS[0], sizing.XOR2_PATTERNS[0])
    with pytest.raises(ProbeError, match="of 12 missing"):
        sizing.check_cover(sizing.pattern_transitions(patterns, 2), "patterns", 2)


@pytest.mark.parametrize("text", ["00 010", "00 0", "00 0a"])
def test_garbled_xor2_vector_is_refused(text):
    with pytest.raises(ProbeError, match="two bits"):
        sizing.vectors(text, 2)


def test_xor2_logic():
    assert [sizing.logic("X", code, "xor2") for code in range(4)] == [0, 1, 1, 0]
    assert [sizing.logic("XN", code, "xor2") for code in range(4)] == [1, 0, 0, 1]
    assert [sizing.logic("D", code, "xor2") for code in range(4)] == [1, 0, 1, 0]
    assert sizing.bit(0b10, "A", sizing.XOR2_INPUTS) == 1 and sizing.bit(0b10, "B", sizing.XOR2_INPUTS) == 0


@pytest.mark.parametrize("kind, width", [("n", 0.15), ("n", 0.96), ("p", 0.15), ("p", 1.24)])
def test_xor2_width_at_limit_is_taken(kind, width):
    assert sizing.check_width(kind, width, sizing.XOR2.limits) == width


@pytest.mark.parametrize("kind, width", [("n", 0.145), ("n", 0.965), ("p", 0.145), ("p", 1.245)])
def test_xor2_width_one_grid_step_past_limit_is_refused(kind, width):
    with pytest.raises(ProbeError, match="outside"):
        sizing.check_width(kind, width, sizing.XOR2.limits)


@pytest.mark.parametrize("limits, width", [
    (sizing.XOR2.limits, 0.152), (sizing.XOR2.limits, 0.4625), (sizing.XOR2.limits, 0.771),
    (sizing.WIDTH_LIMITS, 0.552), (sizing.WIDTH_LIMITS, 1.118),
])
def test_width_off_the_grid_is_refused(limits, width):
    with pytest.raises(ProbeError, match="grid"):
        sizing.check_width("n", width, limits)


def test_xor2_case_names_three_pairs():
    case = sizing.parse_case(f"xor2:{XOR2_CASE}")
    assert case.cell is sizing.XOR2
    assert case.widths == ((0.15, 0.15), (0.96, 1.24), (0.46, 0.77))
    assert case.label == "xor2_150-150_960-1240_460-770"
    assert sizing.parse_case("xor2:0.3/0.42").widths == ((0.3, 0.42),) * 3


@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("pair", ["0.145/0.15", "0.965/0.74", "0.46/0.145", "0.46/1.245"])
def test_xor2_width_past_limit_is_refused(position, pair):
    pairs = XOR2_CASE.split(",")
    pairs[position] = pair
    with pytest.raises(ProbeError, match="outside"):
        sizing.parse_case(f"xor2:{','.join(pairs)}")


def test_xor2_and_adder_limits_are_their_own():
    sizing.parse_case("xor2:0.15/0.15")
    with pytest.raises(ProbeError, match="outside"):
        sizing.parse_case("fa13a:0.15/0.74")
    sizing.parse_case("fa13a:1.12/1.5")
    with pytest.raises(ProbeError, match="outside"):
        sizing.parse_case("xor2:1.12/1.5")


@pytest.mark.parametrize("text", [
    "xor2:0.15/0.15,0.96/1.24",
    "xor2:0.15/0.15,0.96/1.24,0.46/0.77,0.46/0.77",
    "xor2:0.15-0.15,0.96/1.24,0.46/0.77",
    "xor2:0.15/0.15/0.2,0.96/1.24,0.46/0.77",
    "xor2:",
    "xor2",
    "XOR2:0.46/0.77",
    "xor2:0.46/0.77,,0.46/0.77",
    "sg13g2_xor2_1:0.46/0.77",
    "sg13g2_xor2_2",
])
def test_garbled_xor2_case_is_refused(text):
    with pytest.raises(ProbeError):
        sizing.parse_case(text)


def test_sweepxor2_cases_are_within_the_limits_and_distinct():
    cases = [sizing.parse_case(text) for text in sizing.SWEEPS["sweepxor2"]]
    assert len({case.label for case in cases}) == len(cases)
    assert cases[-1].cell is sizing.KIT_XOR2
    for case in cases[:-1]:
        for wn, wp in case.widths:
            assert 0.15 <= wn <= 0.96 and 0.15 <= wp <= 1.24


def test_xor2_widths_are_written_into_the_schematic():
    text, ports = sizing.netlist(sizing.parse_case("xor2:0.15/0.2,0.96/1.24,0.46/0.77"))
    assert ports == ("A", "B", "X", "VDD", "VSS")
    widths = inverter_widths(text)
    assert (widths["XN1"], widths["XP1"]) == ("w=0.150u", "w=0.200u")
    assert (widths["XN2"], widths["XP2"]) == ("w=0.960u", "w=1.240u")
    assert (widths["XN3"], widths["XP3"]) == ("w=0.460u", "w=0.770u")


def test_xor2_schematic_is_the_inv_xnor_module():
    text, _ = sizing.netlist(sizing.parse_case(f"xor2:{XOR2_CASE}"))
    devices = {line.split()[0]: line.split()[1:6] for line in text.splitlines() if line.startswith("X")}
    assert devices["XN1"] == ["D", "B", "VSS", "VSS", "sg13_lv_nmos"]
    assert devices["XP1"] == ["D", "B", "VDD", "VDD", "sg13_lv_pmos"]
    assert devices["XN2"] == ["XN", "A", "B", "VSS", "sg13_lv_nmos"]
    assert devices["XP2"] == ["XN", "A", "D", "VDD", "sg13_lv_pmos"]
    assert devices["XN3"] == ["X", "XN", "VSS", "VSS", "sg13_lv_nmos"]
    assert devices["XP3"] == ["X", "XN", "VDD", "VDD", "sg13_lv_pmos"]
    assert all("l=0.13u" in line and "ng=1" in line for line in text.splitlines() if line.startswith("X"))


@pytest.mark.parametrize("device", ["XN2", "XP3"])
def test_xor2_schematic_without_a_device_is_refused(tmp_path, device, monkeypatch):
    source = sizing.CELLS / "oxa_xor2_1" / "oxa_xor2_1.spice"
    lines = source.read_text().splitlines()
    (tmp_path / "oxa_xor2_1.spice").write_text("\n".join(l for l in lines if not l.startswith(device)))
    monkeypatch.setattr(sizing, "ROOT", tmp_path)
    cell = dataclasses.replace(sizing.XOR2, schematic="oxa_xor2_1.spice")
    with pytest.raises(ProbeError, match="wanted"):
        sizing.netlist(sizing.Case(cell, ((0.15, 0.15), (0.96, 1.24), (0.46, 0.77))))


def test_kit_xor2_is_read_from_the_kit_netlist():
    case = sizing.parse_case("sg13g2_xor2_1")
    text, ports = sizing.netlist(case)
    assert ports == ("X", "A", "B", "VDD", "VSS")
    assert not any(line.lower().startswith(".subckt") for line in text.splitlines())
    assert case.cell.gated and case.cell.benches == ("patterns", "levels")


def test_kit_cell_with_other_ports_is_refused():
    cell = dataclasses.replace(sizing.KIT_XOR2, ports=("A", "B", "X", "VDD", "VSS"))
    with pytest.raises(ProbeError, match="ports are"):
        sizing.netlist(sizing.Case(cell))


def test_kit_cell_missing_from_the_kit_is_refused():
    cell = dataclasses.replace(sizing.KIT_XOR2, name="sg13g2_xor2_9")
    with pytest.raises(ProbeError, match="no subcircuit"):
        sizing.netlist(sizing.Case(cell))


def test_benches_connect_the_ports_in_the_order_of_each_subcircuit():
    corner = sizing.CORNERS["tt"]
    ours = sizing.bench(sizing.XOR2, 1, [0, 1], corner, sizing.HOLD, sense=True)
    kit = sizing.bench(sizing.KIT_XOR2, 1, [0, 1], corner, sizing.HOLD, sense=True)
    assert "X1 a1 b1 x1 vdd1 0 oxa_xor2_1" in ours
    assert "X1 x1 a1 b1 vdd1 0 sg13g2_xor2_1" in kit
    assert not any(line.startswith("xd_ci") for line in ours)


def test_xor2_driver_inputs_are_the_complement_of_the_pins():
    codes = sizing.vectors("00 01 11 10", 2)
    a = sizing.driver_pwl(codes, "A", 1.2, 1e-9, sizing.XOR2_INPUTS)
    b = sizing.driver_pwl(codes, "B", 1.2, 1e-9, sizing.XOR2_INPUTS)
    assert a.split()[:2] == ["0", "1.2"] and a.split()[2:6] == ["2e-09", "1.2", "2.05e-09", "0"]
    assert b.split()[2:6] == ["1e-09", "1.2", "1.05e-09", "0"]


def test_xor2_delays_and_energy_of_made_up_patterns():
    result = sizing.measure_patterns(pattern_columns(sizing.XOR2), sizing.XOR2, VDD)
    assert result["edges"] == 8 and not result["misses"] and not result["glitches"]
    assert result["worst"]["delay"] == pytest.approx(100e-12, abs=1e-13)
    cycles = sum(len(sizing.vectors(text, 2)) for text in sizing.XOR2_PATTERNS) * sizing.PERIOD
    assert result["energy_cell"] == pytest.approx(VDD * 1e-15 * cycles)
    assert result["energy_drive"] == pytest.approx(2 * VDD * 1e-15 * cycles)


@pytest.mark.parametrize("first, second", [(450e-12, 440e-12), (440e-12, 450e-12)])
def test_xor2_worst_delay_is_the_larger_in_either_order(first, second):
    slow = {("X", "00", "01"): first, ("X", "10", "11"): second}
    result = sizing.measure_patterns(pattern_columns(sizing.XOR2, slow), sizing.XOR2, VDD)
    worst = result["worst"]
    expected = ("rise", "00", "01") if first > second else ("fall", "10", "11")
    assert (worst["edge"], worst["from"], worst["to"]) == expected
    assert worst["delay"] == pytest.approx(max(first, second), abs=1e-13)


def test_xor2_output_that_settles_after_the_vector_is_a_miss():
    slow = {("X", "00", "01"): 3.99e-9}
    result = sizing.measure_patterns(pattern_columns(sizing.XOR2, slow), sizing.XOR2, VDD)
    assert [(m["output"], m["from"], m["to"]) for m in result["misses"]] == [("X", "00", "01")]


def test_xor2_glitch_when_both_inputs_switch_is_counted():
    columns = pattern_columns(sizing.XOR2)
    time = columns["time"]
    codes = sizing.vectors(sizing.XOR2_PATTERNS[0], 2)
    j = next(j for j in range(len(codes)) if (codes[j - 1], codes[j]) == (0b00, 0b11))
    start = len(codes) * sizing.PERIOD + j * sizing.PERIOD
    pulse = (time > start + 0.2e-9) & (time < start + 0.4e-9)
    columns["v(x1)"] = numpy.where(pulse, VDD, columns["v(x1)"])
    result = sizing.measure_patterns(columns, sizing.XOR2, VDD)
    assert [(g["output"], g["from"], g["to"]) for g in result["glitches"]] == [("X", "00", "11")]
    assert not result["misses"]


def test_xor2_input_that_never_switches_is_refused():
    columns = pattern_columns(sizing.XOR2)
    columns["v(b2)"] = numpy.zeros(len(columns["time"]))
    with pytest.raises(ProbeError, match="input B does not switch"):
        sizing.measure_patterns(columns, sizing.XOR2, VDD)


def test_xor2_patterns_table_without_a_supply_charge_is_refused(tmp_path):
    saved = sizing.patterns_vectors(sizing.XOR2)
    assert "v(qc_vdrive2)" in saved and "v(b2)" in saved and not any("ci" in name for name in saved)
    names = [name for name in saved if name != "v(qc_vdrive2)"]
    text = "time " + " ".join(names) + "\n" + "".join(
        f"{t:.3e} " + " ".join("0" for _ in names) + "\n" for t in (0.0, 1e-9, 2e-9))
    with pytest.raises(ProbeError, match=r"no vector v\(qc_vdrive2\)"):
        sizing.read_table(write(tmp_path / "t.txt", text), saved, 2e-9)


def test_xor2_levels_at_the_rails_pass():
    result = sizing.measure_levels(level_columns(sizing.XOR2), sizing.XOR2, VDD)
    assert result["transitions"] == 12 and not result["failures"]
    assert set(result["worst_high"]) == {"X", "XN", "D"}


@pytest.mark.parametrize("level, fails", [(0.951 * VDD, False), (0.949 * VDD, True)])
def test_xor2_high_output_level_at_the_limit(level, fails):
    codes = sizing.vectors(sizing.XOR2_SEQUENCE, 2)
    k = next(k for k in range(1, len(codes)) if sizing.logic("X", codes[k], "xor2"))
    result = sizing.measure_levels(level_columns(sizing.XOR2, {("X", k): level}), sizing.XOR2, VDD)
    assert bool(result["failures"]) == fails


@pytest.mark.parametrize("level, fails", [(0.049 * VDD, False), (0.051 * VDD, True)])
def test_xor2_low_output_level_at_the_limit(level, fails):
    codes = sizing.vectors(sizing.XOR2_SEQUENCE, 2)
    k = next(k for k in range(1, len(codes)) if not sizing.logic("X", codes[k], "xor2"))
    result = sizing.measure_levels(level_columns(sizing.XOR2, {("X", k): level}), sizing.XOR2, VDD)
    assert bool(result["failures"]) == fails


@pytest.mark.parametrize("first, second", [(0.34, 0.30), (0.30, 0.34)])
def test_xor2_weak_zero_of_xn_is_the_higher_in_either_order(first, second):
    codes = sizing.vectors(sizing.XOR2_SEQUENCE, 2)
    ks = [k for k in range(1, len(codes)) if not sizing.logic("XN", codes[k], "xor2")][:2]
    change = {("XN", ks[0]): first, ("XN", ks[1]): second}
    result = sizing.measure_levels(level_columns(sizing.XOR2, change), sizing.XOR2, VDD)
    expected = ks[0] if first > second else ks[1]
    assert not result["failures"]
    assert result["worst_low"]["XN"]["level"] == pytest.approx(max(first, second))
    assert result["worst_low"]["XN"]["from"] == sizing.name_of(codes[expected - 1], 2)
    assert result["worst_low"]["XN"]["to"] == sizing.name_of(codes[expected], 2)


def test_levels_table_of_the_kit_xor2_has_no_inner_nets():
    assert sizing.levels_vectors(sizing.KIT_XOR2) == [
        "v(a1)", "v(b1)", "v(x1)", "i(vcell1)", "i(vdrive1)", "i(vpin_a1)", "i(vpin_b1)"]


# ----------------------------------------------------------------------
# Figure of merit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("slow_delay, typical_delay", [(2e-9, 1e-9), (1e-9, 2e-9)])
def test_edp_takes_the_slow_delay_and_the_typical_energy(slow_delay, typical_delay):
    slow = {"worst": {"delay": slow_delay}, "energy": 300e-15}
    typical = {"worst": {"delay": typical_delay}, "energy": 100e-15}
    assert sizing.edp(slow, typical) == pytest.approx(slow_delay * 1e9 * 100)
