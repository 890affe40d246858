#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sizing.py  adder and XOR2 sizing probes, patterns and levels benches
# ----------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT   = Path(__file__).resolve().parents[2]
CELLS  = ROOT / "cells"
BUILD  = ROOT / "build" / "probes" / "sizing"

# ----------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------

PERIOD       = 4e-9          # 250 MHz vector rate
CYCLES       = 4
EDGE         = 50e-12        # ramp at each driver's input
LOAD         = 10e-15        # on every output
STEP         = 10e-12        # maximum step, patterns bench
HOLD         = 20e-9         # levels bench, each vector
LEVEL_STEP   = 50e-12        # maximum step, levels bench
LEVEL_MARGIN = 0.05          # of the supply, outputs after each hold
WIDTH_LIMITS = {"n": (0.42, 1.12), "p": (0.74, 1.50)}   # um, one finger, adders
XOR2_LIMITS  = {"n": (0.15, 0.96), "p": (0.15, 1.24)}   # um, single height
GRID         = 0.005         # um, device widths
TIME_LIMIT   = 3600          # s of one ngspice run
DIGITS       = 15            # of each value in the waveform tables

DRIVER = "sg13g2_inv_1"
ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation interrupted|timestep too small|"
                    r"simulation\(s\) aborted|no such vector|could not find|singular matrix|"
                    r"unknown (subckt|model|parameter)|cannot (open|find)", re.I)


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("typ_1p20V_25C",   "mos_tt", 1.20, 25),
    "ss": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
}

# ----------------------------------------------------------------------
# Input sequences
# ----------------------------------------------------------------------

# Vectors are A B CI. Each pattern is a closed sequence that is played four
# times, so its last vector is followed by its first. Every pattern holds all
# eight vectors, and the six together make each of the 56 transitions
# between two different vectors exactly once.
PATTERNS = (
    "000 110 100 010 011 001 111 000 101",
    "000 100 011 101 111 110 010 101 001",
    "000 111 001 110 111 100 101 011 010",
    "000 010 100 111 101 100 001 011 110",
    "000 001 101 010 110 001 010 111 011 100",
    "000 011 111 010 001 100 110 101 110 011",
)

# Every vector entered from each of the other seven, as in the levels probe
# fa18a_levels.sp.
SEQUENCE = ("000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 010 "
            "001 011 001 100 001 101 001 110 001 111 010 011 010 100 010 101 "
            "010 110 010 111 011 100 011 101 011 110 011 111 100 101 100 110 "
            "100 111 101 110 101 111 110 111 000")


# Vectors are A B. The two patterns make each of the 12 transitions of a
# two-input cell exactly once, and the sequence enters every vector from each
# of the other three.
XOR2_PATTERNS = (
    "00 01 11 10 00 11",
    "00 10 01 10 11 01",
)
XOR2_SEQUENCE = "00 01 00 10 00 11 01 10 01 11 10 11 00"

WORDS = {2: "two", 3: "three", 4: "four", 8: "eight"}


class ProbeError(Exception):
    pass


def vectors(text, bits=3):
    found = text.split()
    for vector in found:
        if not re.fullmatch(rf"[01]{{{bits}}}", vector):
            raise ProbeError(f"input vector {vector!r} is not {WORDS[bits]} bits")
    return [int(vector, 2) for vector in found]


def pattern_transitions(patterns, bits=3):
    """The (from, to) pairs of the closed patterns, refused if any pair is missing or repeated."""
    pairs = []
    for text in patterns:
        codes = vectors(text, bits)
        if sorted(set(codes)) != list(range(2 ** bits)):
            raise ProbeError(f"pattern {text!r} does not hold all {WORDS[2 ** bits]} vectors")
        pairs += [(codes[i - 1], codes[i]) for i in range(len(codes))]
    return pairs


def sequence_transitions(text, bits=3):
    codes = vectors(text, bits)
    return [(codes[i - 1], codes[i]) for i in range(1, len(codes))]


def check_cover(pairs, what, bits=3):
    count = 2 ** bits
    every = {(u, v) for u in range(count) for v in range(count) if u != v}
    if len(pairs) != len(every) or set(pairs) != every:
        missing = sorted(every - set(pairs))
        raise ProbeError(f"{what}: {len(pairs)} transitions, {len(missing)} of {len(every)} "
                         f"missing or some repeated or standing")


# ----------------------------------------------------------------------
# Cells and logic
# ----------------------------------------------------------------------

INPUTS      = ("A", "B", "CI")
XOR2_INPUTS = ("A", "B")


def bit(code, pin, inputs=INPUTS):
    return (code >> (len(inputs) - 1 - inputs.index(pin))) & 1


def logic(net, code, function="adder"):
    """Expected level of an output or inner net of a cell with the given function."""
    if function == "xor2":
        a, b = bit(code, "A", XOR2_INPUTS), bit(code, "B", XOR2_INPUTS)
        return {"X": a ^ b, "XN": 1 - (a ^ b), "D": 1 - b}[net]
    a, b, c = bit(code, "A"), bit(code, "B"), bit(code, "CI")
    s = a ^ b ^ c
    co = int(a + b + c >= 2) if function == "adder" else a & c
    # D of 9B is the complement of MID only while CI = 0, and a one otherwise.
    table = {"S": s, "CO": co, "S_N": 1 - s, "CO_N": 1 - co, "SUM": s, "CARRY": co,
             "MID": 1 - (a ^ b), "D": 1 if c else a ^ b}
    return table[net]


@dataclass(frozen=True)
class Cell:
    name: str
    tag: str                    # label prefix of a sized case, or the whole label
    outputs: tuple
    inner: tuple
    inverters: tuple = ()       # (role, NMOS, PMOS) of each sized inverter
    held: tuple = ()            # (wn, wp) of the inverters past the third, unless given
    schematic: str = ""         # repo-relative netlist, else cells/NAME/NAME.spice
    function: str = "adder"     # adder, swapped (CO = A & CI) or xor2
    watch: tuple = ()           # (net, vector) whose level is reported at each entry
    inputs: tuple = INPUTS
    patterns: tuple = PATTERNS
    sequence: str = SEQUENCE
    limits: tuple = tuple(WIDTH_LIMITS.items())
    kit: bool = False           # subcircuit of the kit's cell netlist
    ports: tuple = ()           # subcircuit ports, else inputs, outputs, VDD and VSS

    @property
    def gated(self):
        return self.function in ("adder", "xor2")

    @property
    def benches(self):
        return ("patterns", "levels") if self.gated else ("levels",)

    @property
    def bits(self):
        return len(self.inputs)

    @property
    def port_order(self):
        return self.ports or (*self.inputs, *self.outputs, "VDD", "VSS")


# MID, Sum and Cout inverters of the SERF adder, NMOS then PMOS
INVERTERS = (("mid", "XN3", "XP3"), ("sum", "XN7", "XP7"), ("cout", "XN8", "XP8"))

# The G-XNOR's inner inverter of 9B drives SUM through XP5 whenever CI = 0, and
# its NMOS source on CI carries static current while MID is weak, so it is sized
# as a fourth inverter.
INVERTERS_9B  = (("mid", "XN3", "XP3"), ("sum", "XN7", "XP7"), ("cout", "XN8", "XP8"),
                 ("gxnor", "XN4", "XP4"))
INVERTERS_13A = (("mid", "XN3", "XP3"), ("sum", "XN6", "XP6"), ("cout", "XN7", "XP7"))

# Inner inverter on B, pass devices gated by A and restoring inverter of the
# XOR2. The pass pair is not an inverter, but it is sized as one NMOS and one PMOS.
PAIRS_XOR2 = (("inner", "XN1", "XP1"), ("pass", "XN2", "XP2"), ("restore", "XN3", "XP3"))

SERF    = Cell("oxa_fa18a_1", "fa18a",      ("S_N", "CO_N"), ("MID", "SUM", "CARRY"), INVERTERS)
MIRROR  = Cell("oxa_fa28_1",  "oxa_fa28_1", ("S", "CO"),     ("S_N", "CO_N"))
FA9B    = Cell("oxa_fa9b_1",  "fa9b",       ("S_N", "CO_N"), ("MID", "SUM", "CARRY", "D"),
               INVERTERS_9B, held=((0.74, 1.12),))
FA13A   = Cell("oxa_fa13a_1", "fa13a",      ("S_N", "CO_N"), ("MID", "SUM", "CARRY"),
               INVERTERS_13A)
SWAPPED = Cell("oxa_fa13a_1", "fa13a-swapped", ("S_N", "CO_N"), ("MID", "SUM", "CARRY"),
               schematic="tests/faults/oxa_fa13a_1_swapped.spice", function="swapped",
               watch=(("SUM", 0b111),))
XOR2    = Cell("oxa_xor2_1",  "xor2",       ("X",),          ("XN", "D"), PAIRS_XOR2,
               function="xor2",
               inputs=XOR2_INPUTS, patterns=XOR2_PATTERNS, sequence=XOR2_SEQUENCE,
               limits=tuple(XOR2_LIMITS.items()))
KIT_XOR2 = Cell("sg13g2_xor2_1", "sg13g2_xor2_1", ("X",),    (), function="xor2",
                inputs=XOR2_INPUTS, patterns=XOR2_PATTERNS, sequence=XOR2_SEQUENCE, kit=True,
                ports=("X", "A", "B", "VDD", "VSS"))

SIZED = {cell.tag: cell for cell in (SERF, FA9B, FA13A, XOR2)}
FIXED = {"fa28": MIRROR, "fa13a-swapped": SWAPPED, "sg13g2_xor2_1": KIT_XOR2}


def check_width(kind, width, limits=WIDTH_LIMITS):
    """A width within the limits of its device kind and on the 5 nm grid."""
    low, high = dict(limits)[kind]
    if not low - 1e-9 <= width <= high + 1e-9:
        raise ProbeError(f"{kind.upper()}MOS width {width} um outside {low} to {high} um")
    if abs(width / GRID - round(width / GRID)) > 1e-6:
        raise ProbeError(f"{kind.upper()}MOS width {width} um off the {GRID * 1000:.0f} nm grid")
    return width


@dataclass(frozen=True)
class Case:
    cell: Cell
    widths: tuple = ()      # (wn, wp) of each inverter of the cell, in the order of its map

    @property
    def label(self):
        if not self.widths:
            return self.cell.tag
        return self.cell.tag + "_" + "_".join(f"{round(wn * 1000)}-{round(wp * 1000)}"
                                              for wn, wp in self.widths)


def parse_case(text):
    """fa28, fa13a-swapped, sg13g2_xor2_1, or CELL:WN/WP for three pairs alike, or
    CELL:WN/WP,WN/WP,WN/WP for each (fa9b takes a fourth pair, its G-XNOR inverter).
    The pairs are the MID, Sum and Cout inverters of an adder, and the inner
    inverter, pass devices and restoring inverter of xor2."""
    if text in FIXED:
        return Case(FIXED[text])
    match = re.fullmatch(r"([a-z0-9]+):(.+)", text)
    if not match or match.group(1) not in SIZED:
        raise ProbeError(f"case {text!r} is none of {', '.join(FIXED)} and "
                         f"{', '.join(SIZED)}:WN/WP[,WN/WP,WN/WP]")
    cell = SIZED[match.group(1)]
    pairs = match.group(2).split(",")
    if len(pairs) == 1:
        pairs *= 3
    if len(pairs) not in {3, len(cell.inverters)}:
        counts = " or ".join(str(n) for n in sorted({1, 3, len(cell.inverters)}))
        raise ProbeError(f"case {text!r} needs {counts} WN/WP pairs")
    widths = []
    for pair in pairs:
        try:
            wn, wp = (float(value) for value in pair.split("/"))
        except ValueError:
            raise ProbeError(f"case {text!r}: {pair!r} is not WN/WP in um") from None
        widths.append((check_width("n", wn, cell.limits), check_width("p", wp, cell.limits)))
    widths += cell.held[len(widths) - 3:]
    return Case(cell, tuple(widths))


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ProbeError(f"no subcircuit {name} in its netlist")
    return tuple(port.upper() for port in match.group(1).split())


def kit_netlist():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ProbeError("PDK_ROOT must point at the PDK installation")
    cells = Path(kit) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not cells.is_file():
        raise ProbeError(f"no kit cell netlist {cells}")
    return cells


def netlist(case, cells=None):
    """The cell's schematic, with the inverter widths of the case written in.

    A kit cell is read from the kit's netlist, which every bench includes, so
    only a comment is returned for it.
    """
    if case.cell.kit:
        path = kit_netlist()
    elif case.cell.schematic:
        path = ROOT / case.cell.schematic
    else:
        path = Path(cells or CELLS) / case.cell.name / f"{case.cell.name}.spice"
    if not path.is_file():
        raise ProbeError(f"no schematic {path}")
    text = path.read_text()
    ports = subckt_ports(text, case.cell.name)
    if ports != case.cell.port_order:
        raise ProbeError(f"{case.cell.name} ports are {' '.join(ports)}")
    if case.cell.kit:
        return f"* {case.cell.name} is read from the kit's cell netlist\n", ports
    if not case.widths:
        return text, ports
    if len(case.widths) != len(case.cell.inverters):
        raise ProbeError(f"{case.label}: {len(case.widths)} width pairs for "
                         f"{len(case.cell.inverters)} inverters")
    wanted = {}
    for (_, n, p), (wn, wp) in zip(case.cell.inverters, case.widths):
        wanted[n], wanted[p] = wn, wp
    lines, seen = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() in wanted:
            device = words[0].upper()
            line, count = re.subn(r"\bw=\S+", f"w={wanted[device]:.3f}u", line, flags=re.I)
            if count != 1:
                raise ProbeError(f"{device} of {case.cell.name} has {count} widths")
            seen.append(device)
        lines.append(line)
    if sorted(seen) != sorted(wanted):
        raise ProbeError(f"{case.cell.name}: devices {sorted(seen)} found, {sorted(wanted)} wanted")
    return "\n".join(lines) + "\n", ports


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def number(value):
    return f"{value:.9g}"


def driver_pwl(codes, pin, vdd, period, inputs=INPUTS):
    """Waveform at a driver's input, the complement of the pin, from one vector a period."""
    level = [vdd * (1 - bit(code, pin, inputs)) for code in codes]
    points = [(0.0, level[0])]
    for k in range(1, len(codes)):
        if level[k] != level[k - 1]:
            points += [(k * period, level[k - 1]), (k * period + EDGE, level[k])]
    points.append((len(codes) * period, level[-1]))
    return " ".join(f"{number(t)} {number(v)}" for t, v in points)


def header(title, corner, dut):
    cells = kit_netlist()
    return [
        title,
        "",
        "* models and corner",
        f".lib cornerMOSlv.lib {corner.section}",
        f".temp {number(corner.temp)}",
        "",
        "* integration",
        "* Gear integration is used because the trapezoidal rule leaves the supply",
        "* currents alternating from one time point to the next.",
        ".option method=gear",
        "",
        "* kit cells and device under test",
        f".include {cells}",
        f".include {dut}",
        "",
        "* charge integrator, pC into the + terminal of a source",
        ".model charge int(in_offset=0 gain=1e12 out_lower_limit=-1e6 "
        "out_upper_limit=1e6 limit_range=1e-9 out_ic=0)",
    ]


def bench(cell, k, codes, corner, period, sense):
    """One device under test with its loads, supplies and input drivers."""
    def name(net):
        return f"{net.lower()}{k}"

    nets = {pin: name(pin) for pin in (*cell.inputs, *cell.outputs)}
    nets.update(VDD=f"vdd{k}", VSS="0")
    lines = ["", f"X{k} {' '.join(nets[port] for port in cell.port_order)} {cell.name}"]
    lines += [f"cl_{name(out)} {name(out)} 0 {number(LOAD)}" for out in cell.outputs]
    lines += [f"vcell{k} vdd{k} 0 {number(corner.vdd)}",
              f"vdrive{k} vdrv{k} 0 {number(corner.vdd)}"]
    for pin in cell.inputs:
        net = name(pin)
        pad = f"{net}_d" if sense else net
        wave = driver_pwl(codes, pin, corner.vdd, period, cell.inputs)
        lines.append(f"xd_{net} {pad} in_{net} vdrv{k} 0 {DRIVER}")
        if sense:
            lines.append(f"vpin_{net} {pad} {net} 0")
        lines.append(f"vin_{net} in_{net} 0 pwl({wave})")
    for source in (f"vcell{k}", f"vdrive{k}"):
        lines += [f"hq_{source} q_{source} 0 {source} 1", f"aq_{source} q_{source} qc_{source} charge"]
    return lines


def control(saved, stop, step, data):
    # Tables are written with 15 digits, because the last step before the stop
    # time can be a few fs long and would repeat the time at the default 8.
    return ["", ".control", "set wr_singlescale", "set wr_vecnames", f"set numdgt={DIGITS}",
            "save " + " ".join(saved),
            f"tran {number(step)} {number(stop)} 0 {number(step)}",
            f"wrdata {data} " + " ".join(saved),
            "echo \"run complete\"", ".endc", "", ".end", ""]


def patterns_vectors(cell):
    saved = []
    for k in range(1, len(cell.patterns) + 1):
        saved += [f"v({pin.lower()}{k})" for pin in (*cell.inputs, *cell.outputs)]
        saved += [f"v(qc_vcell{k})", f"v(qc_vdrive{k})"]
    return saved


def patterns_deck(case, corner):
    cell = case.cell
    lines = header(f"sizing patterns: {case.label} at {corner.name}", corner, dut_path(case))
    stop = 0.0
    for k, text in enumerate(cell.patterns, 1):
        codes = vectors(text, cell.bits) * CYCLES
        lines += ["", f"* pattern {k}: {text}"]
        lines += bench(cell, k, codes, corner, PERIOD, sense=False)
        stop = max(stop, len(codes) * PERIOD)
    return "\n".join(lines + control(patterns_vectors(cell), stop, STEP, "patterns.txt")), stop


def levels_vectors(cell):
    saved = [f"v({pin.lower()}1)" for pin in (*cell.inputs, *cell.outputs)]
    saved += [f"v(x1.{net.lower()})" for net in cell.inner]
    return saved + ["i(vcell1)", "i(vdrive1)"] + [f"i(vpin_{pin.lower()}1)" for pin in cell.inputs]


def levels_deck(case, corner):
    cell = case.cell
    codes = vectors(cell.sequence, cell.bits)
    lines = header(f"sizing levels: {case.label} at {corner.name}", corner, dut_path(case))
    lines += ["", f"* sequence: {cell.sequence}"]
    lines += bench(cell, 1, codes, corner, HOLD, sense=True)
    saved = levels_vectors(cell)
    stop = len(codes) * HOLD
    return "\n".join(lines + control(saved, stop, LEVEL_STEP, "levels.txt")), stop


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def read_table(path, expect, stop):
    """A wrdata table, refused when missing, garbled, short or without a vector."""
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"no ngspice output {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ProbeError(f"{path}: {len(lines)} lines")
    names = lines[0].split()
    if names[0] != "time":
        raise ProbeError(f"{path}: header does not start with time")
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ProbeError(f"{path}: garbled line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ProbeError(f"{path}: ragged table")
    if not numpy.all(numpy.isfinite(data)):
        raise ProbeError(f"{path}: a value is not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise ProbeError(f"{path}: time does not increase")
    if time[-1] < stop * (1 - 1e-9):
        raise ProbeError(f"{path}: ends at {time[-1]:.4e} s of {stop:.4e} s")
    columns = {name.lower(): data[:, i] for i, name in enumerate(names)}
    for name in expect:
        if name.lower() not in columns:
            raise ProbeError(f"{path}: no vector {name}")
    return columns


def value_at(time, values, t):
    if not time[0] <= t <= time[-1] * (1 + 1e-12):
        raise ProbeError(f"value asked at {t:.4e} s, outside the run")
    return float(numpy.interp(t, time, values))


def crossings(time, values, level, rising, start, stop):
    """Times at which a waveform passes a level in one direction within [start, stop]."""
    first = max(int(numpy.searchsorted(time, start)) - 1, 0)
    last = min(int(numpy.searchsorted(time, stop)) + 1, len(time))
    t, v = time[first:last], values[first:last]
    v0, v1 = v[:-1], v[1:]
    passed = (v0 < level) & (v1 >= level) if rising else (v0 > level) & (v1 <= level)
    found = []
    for i in numpy.nonzero(passed)[0]:
        at = t[i] + (level - v0[i]) * (t[i + 1] - t[i]) / (v1[i] - v0[i])
        if start <= at <= stop:
            found.append(float(at))
    return found


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def name_of(code, bits=3):
    return format(code, f"0{bits}b")


def transition_delays(time, pins, outputs, codes, start, period, vdd, cell):
    """Delay of every output edge of one cycle, and the outputs that missed their level.

    pins and outputs map a pin or output name to its waveform. codes is the
    cycle's vector list, entered from the last vector of the cycle before.
    """
    half = vdd / 2
    delays, misses, glitches = [], [], []
    for j, code in enumerate(codes):
        previous = codes[j - 1]
        t0 = start + j * period
        t1 = t0 + period
        entries = []
        before, after = name_of(previous, cell.bits), name_of(code, cell.bits)
        for pin in cell.inputs:
            if bit(code, pin, cell.inputs) == bit(previous, pin, cell.inputs):
                continue
            found = crossings(time, pins[pin], half, bit(code, pin, cell.inputs) == 1, t0, t1)
            if not found:
                raise ProbeError(f"input {pin} does not switch on {before} to {after} "
                                 f"at {t0:.4e} s")
            entries.append(found[-1])
        if not entries:
            raise ProbeError(f"no input switches on {before} to {after}")
        last_input = max(entries)
        for out in cell.outputs:
            high = logic(out, code, cell.function)
            arc = {"output": out, "edge": "rise" if high else "fall", "from": before, "to": after}
            final = value_at(time, outputs[out], t1)
            if logic(out, previous, cell.function) == high:
                against = crossings(time, outputs[out], half, not high, t0, t1)
                if against:
                    glitches.append(arc)
                if (final > half) != bool(high):
                    misses.append({**arc, "final": final})
                continue
            found = crossings(time, outputs[out], half, bool(high), t0, t1)
            if not found or (final > half) != bool(high):
                misses.append({**arc, "final": final})
                continue
            delays.append({**arc, "delay": found[-1] - last_input})
    return delays, misses, glitches


def worst(items, key):
    """The item with the largest key; the first of equal ones."""
    best = None
    for item in items:
        if best is None or item[key] > best[key]:
            best = item
    return best


def measure_patterns(columns, cell, vdd):
    time = columns["time"]
    delays, misses, glitches = [], [], []
    energy_cell = energy_drive = 0.0
    for k, text in enumerate(cell.patterns, 1):
        codes = vectors(text, cell.bits)
        cycle = len(codes) * PERIOD
        pins = {pin: columns[f"v({pin.lower()}{k})"] for pin in cell.inputs}
        outs = {out: columns[f"v({out.lower()}{k})"] for out in cell.outputs}
        found, missed, glitched = transition_delays(time, pins, outs, codes, cycle, PERIOD, vdd,
                                                    cell)
        for item in found + missed + glitched:
            item["pattern"] = k
        delays += found
        misses += missed
        glitches += glitched

        # cycles 2 to 4
        start, stop = cycle, CYCLES * cycle
        for source, share in (("vcell", "cell"), ("vdrive", "drive")):
            charge = columns[f"v(qc_{source}{k})"]
            delivered = -(value_at(time, charge, stop) - value_at(time, charge, start)) * 1e-12
            energy = vdd * delivered / (CYCLES - 1)
            if share == "cell":
                energy_cell += energy
            else:
                energy_drive += energy
    if not delays:
        raise ProbeError("no output edge measured")
    return {
        "edges": len(delays),
        "delays": sorted(delays, key=lambda item: -item["delay"]),
        "worst": worst(delays, "delay"),
        "worst_by_output": {out: worst([d for d in delays if d["output"] == out], "delay")
                            for out in cell.outputs},
        "misses": misses,
        "glitches": glitches,
        "energy_cell": energy_cell,
        "energy_drive": energy_drive,
        "energy": energy_cell + energy_drive,
    }


def measure_levels(columns, cell, vdd, sequence=None):
    """Levels and currents at the end of each hold of the sequence, the cell's own unless given."""
    time = columns["time"]
    bits = cell.bits
    codes = vectors(sequence or cell.sequence, bits)
    nets = {out: columns[f"v({out.lower()}1)"] for out in cell.outputs}
    nets.update({net: columns[f"v(x1.{net.lower()})"] for net in cell.inner})
    low_limit, high_limit = LEVEL_MARGIN * vdd, (1 - LEVEL_MARGIN) * vdd
    worst_high = {net: None for net in nets}
    worst_low = {net: None for net in nets}
    failures, start_failures, currents = [], [], []
    for k, code in enumerate(codes):
        t = (k + 1) * HOLD
        for net, values in nets.items():
            level = value_at(time, values, t)
            high = logic(net, code, cell.function)
            entry = {"level": level, "to": name_of(code, bits),
                     "from": name_of(codes[k - 1], bits) if k else "op"}
            if net in cell.outputs:
                bad = level < high_limit if high else level > low_limit
                if bad:
                    (failures if k else start_failures).append({"net": net, **entry})
            if not k:
                continue
            if high and (worst_high[net] is None or level < worst_high[net]["level"]):
                worst_high[net] = entry
            if not high and (worst_low[net] is None or level > worst_low[net]["level"]):
                worst_low[net] = entry
        if k:
            pins = sum(value_at(time, columns[f"i(vpin_{pin.lower()}1)"], t) for pin in cell.inputs)
            currents.append({"vdd": -value_at(time, columns["i(vcell1)"], t), "pins": pins,
                             "to": name_of(code, bits), "from": name_of(codes[k - 1], bits)})
    high_vdd = worst(currents, "vdd")
    low_vdd = worst([{**c, "minus": -c["vdd"]} for c in currents], "minus")
    high_pins = worst([{**c, "size": abs(c["pins"])} for c in currents], "size")
    return {
        "transitions": len(currents),
        "failures": failures,
        "start_failures": start_failures,
        "worst_high": worst_high,
        "worst_low": worst_low,
        "vdd_current_max": high_vdd,
        "vdd_current_min": low_vdd,
        "pin_current_max": high_pins,
        "watch": [watch_levels(columns, net, vector, codes, bits) for net, vector in cell.watch],
    }


def watch_levels(columns, net, vector, codes, bits=3):
    """Lowest and highest level of an inner net at every entry into one vector."""
    time = columns["time"]
    key = f"v(x1.{net.lower()})"
    if key not in columns:
        raise ProbeError(f"no vector {key} in the levels table")
    entries = [{"level": value_at(time, columns[key], (k + 1) * HOLD),
                "from": name_of(codes[k - 1], bits), "to": name_of(code, bits)}
               for k, code in enumerate(codes) if k and code == vector]
    if not entries:
        raise ProbeError(f"the sequence never enters {name_of(vector, bits)}")
    return {"net": net, "vector": name_of(vector, bits), "entries": entries,
            "lowest": worst([{**e, "minus": -e["level"]} for e in entries], "minus"),
            "highest": worst(entries, "level")}


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise ProbeError("no ngspice init file under $PDK_ROOT")
    (folder / ".spiceinit").write_text(kit.read_text().rstrip("\n") + "\nset num_threads=1\n")


def simulate(folder, deck, data, stop, expect):
    if shutil.which("ngspice") is None:
        raise ProbeError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(deck)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                     stdout=log, stderr=subprocess.STDOUT, timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise ProbeError(f"{folder}: ngspice ran past {TIME_LIMIT} s") from None
    text = (folder / "run.log").read_text(errors="replace")
    for line in text.splitlines():
        if ERRORS.search(line):
            raise ProbeError(f"{folder}: ngspice: {line.strip()}")
    if process.returncode:
        raise ProbeError(f"{folder}: ngspice exit {process.returncode}")
    if "run complete" not in text:
        raise ProbeError(f"{folder}: ngspice did not finish the run")
    return read_table(folder / data, expect, stop)


def run_job(case, corner_key, kind):
    corner = CORNERS[corner_key]
    folder = BUILD / case.label / corner_key / kind
    if kind == "patterns":
        deck, stop = patterns_deck(case, corner)
        columns = simulate(folder, deck, "patterns.txt", stop, patterns_vectors(case.cell))
        result = measure_patterns(columns, case.cell, corner.vdd)
    else:
        deck, stop = levels_deck(case, corner)
        columns = simulate(folder, deck, "levels.txt", stop, levels_vectors(case.cell))
        result = measure_levels(columns, case.cell, corner.vdd)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def dut_path(case):
    return BUILD / case.label / "dut.spice"


def prepare(case):
    dut_path(case).parent.mkdir(parents=True, exist_ok=True)
    text, _ = netlist(case)
    dut_path(case).write_text(text)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def arc_text(arc):
    return f"{arc['output']} {arc['edge']} {arc['from']}>{arc['to']}"


def report(case, corner_key, patterns, levels):
    """name = value lines of one case at one corner; patterns is None for a levels-only case."""
    corner = CORNERS[corner_key]
    lines = [f"case = {case.label}", f"corner = {corner.name}"]
    for (name, _, _), (wn, wp) in zip(case.cell.inverters, case.widths):
        lines.append(f"{name}_widths_um = {wn:.3f} {wp:.3f}")
    if patterns is not None:
        lines += pattern_lines(patterns)
    return lines + level_lines(case, levels)


def pattern_lines(patterns):
    worst_edge = patterns["worst"]
    lines = [f"worst_delay_ps = {worst_edge['delay'] * 1e12:.1f}",
             f"worst_delay_arc = {arc_text(worst_edge)} pattern {worst_edge['pattern']}"]
    for out, edge in patterns["worst_by_output"].items():
        lines.append(f"{out.lower()}_worst_delay_ps = {edge['delay'] * 1e12:.1f} ({arc_text(edge)})")
    lines += [f"edges_measured = {patterns['edges']}",
              f"edges_missed = {len(patterns['misses'])}",
              f"glitches = {len(patterns['glitches'])}",
              f"cycle_energy_fj = {patterns['energy'] * 1e15:.2f}",
              f"cycle_energy_cell_fj = {patterns['energy_cell'] * 1e15:.2f}",
              f"cycle_energy_drive_fj = {patterns['energy_drive'] * 1e15:.2f}"]
    for miss in patterns["misses"]:
        lines.append(f"edge_miss = {arc_text(miss)} pattern {miss['pattern']} ends {miss['final']:.3f} V")
    return lines


def level_lines(case, levels):
    lines = [f"transitions = {levels['transitions']}"]
    if case.cell.gated:
        lines += [f"level_failures = {len(levels['failures'])}",
                  f"start_failures = {len(levels['start_failures'])}"]
        for fail in levels["failures"]:
            lines.append(f"level_fail = {fail['net']} {fail['from']}>{fail['to']} {fail['level']:.4f} V")
    else:
        # levels are judged against the cell's own function, and not gated
        lines += [f"function = {case.cell.function}",
                  f"off_rail_levels = {len(levels['failures'])}"]
        for fail in levels["failures"]:
            lines.append(f"off_rail = {fail['net']} {fail['from']}>{fail['to']} {fail['level']:.4f} V")
    for net in (*case.cell.outputs, *case.cell.inner):
        for side in ("high", "low"):
            entry = levels[f"worst_{side}"][net]
            lines.append(f"{net.lower()}_worst_{side} = {entry['level']:.4f} "
                         f"({entry['from']}>{entry['to']})")
    for watch in levels.get("watch", ()):
        for entry in watch["entries"]:
            lines.append(f"{watch['net'].lower()}_{watch['vector']}_from_{entry['from']} = "
                         f"{entry['level']:.4f}")
        for side in ("lowest", "highest"):
            entry = watch[side]
            lines.append(f"{watch['net'].lower()}_{watch['vector']}_{side} = {entry['level']:.4f} "
                         f"({entry['from']}>{entry['to']})")
    for key in ("vdd_current_max", "vdd_current_min"):
        entry = levels[key]
        lines.append(f"{key}_ua = {entry['vdd'] * 1e6:.4f} ({entry['from']}>{entry['to']})")
    entry = levels["pin_current_max"]
    lines.append(f"pin_current_max_ua = {entry['pins'] * 1e6:.4f} ({entry['from']}>{entry['to']})")
    return lines


def passed(patterns, levels):
    return not patterns["misses"] and not levels["failures"]


def edp(slow, typical):
    """Figure of merit in fJ ns: slow worst delay times typical cycle energy."""
    return slow["worst"]["delay"] * 1e9 * typical["energy"] * 1e15


def table(cases, corners, results):
    """One line a case, typical corner first, EDP where both corners ran."""
    lines = ["", f"{'case':40s} {'delay ps':>15s} {'energy fJ':>17s} {'EDP fJ ns':>10s} "
                 f"{'I(VDD) uA':>17s}  levels"]
    for case in (case for case in cases if case.cell.gated):
        delay, energy, current, verdict = [], [], [], []
        for key in corners:
            patterns, levels = results[(case, key, "patterns")], results[(case, key, "levels")]
            delay.append(f"{patterns['worst']['delay'] * 1e12:.0f}")
            energy.append(f"{patterns['energy'] * 1e15:.0f}")
            current.append(f"{levels['vdd_current_min']['vdd'] * 1e6:.3f}.."
                           f"{levels['vdd_current_max']['vdd'] * 1e6:.3f}")
            verdict.append("pass" if passed(patterns, levels) else "FAIL")
        merit = "-"
        if "tt" in corners and "ss" in corners:
            merit = f"{edp(results[(case, 'ss', 'patterns')], results[(case, 'tt', 'patterns')]):.0f}"
        lines.append(f"{case.label:40s} {'/'.join(delay):>15s} {'/'.join(energy):>17s} {merit:>10s} "
                     f"{'/'.join(current):>17s}  {'/'.join(verdict)}")
    return lines


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

# MID, Sum and Cout inverters, WN/WP in um
# The first nine size the three inverters alike. The next eight are steps of a
# search that changed one inverter at a time, and the last two keep the NMOS
# within the 0.96 um that the template draws today.
SWEEP = (
    "fa18a:0.74/0.74", "fa18a:0.74/0.9", "fa18a:0.74/1.12",
    "fa18a:0.9/0.74",  "fa18a:0.9/0.9",  "fa18a:0.9/1.12",
    "fa18a:1.12/0.74", "fa18a:1.12/0.9", "fa18a:1.12/1.12",
    "fa18a:0.9/0.74,1.12/0.74,0.9/0.74",
    "fa18a:0.9/0.74,1.12/0.74,0.55/0.74",
    "fa18a:0.55/0.74,1.12/0.74,0.55/0.74",
    "fa18a:0.55/0.74,1.12/0.9,0.55/0.74",
    "fa18a:0.55/0.74,1.12/0.74,0.74/0.74",
    "fa18a:0.55/0.74,1.12/0.74,0.74/0.9",
    "fa18a:0.42/0.74,1.12/0.74,0.74/0.74",
    "fa18a:0.74/0.74,1.12/0.74,0.74/0.74",
    "fa18a:0.55/0.74,0.96/0.74,0.74/0.74",
    "fa18a:0.55/0.74,0.96/0.74,0.55/0.74",
)

# MID, Sum and Cout inverters of 9B and 13A, and 9B's G-XNOR inverter, WN/WP in um
# Round 1 sizes the three inverters alike, with 9B's G-XNOR inverter at 0.74/1.12,
# and then as in oxa_fa18a_1. Each later round moves one device of one inverter
# by one step of 0.42, 0.55, 0.74, 0.96 um (NMOS) or 0.74, 0.96, 1.24 um (PMOS)
# from the case of least EDP so far. The search ends when a round lowers no EDP.
SWEEP_9B = (
    # round 1, inverters alike and the widths of oxa_fa18a_1
    "fa9b:0.55/0.74", "fa9b:0.55/0.96", "fa9b:0.55/1.24",
    "fa9b:0.74/0.74", "fa9b:0.74/0.96", "fa9b:0.74/1.24",
    "fa9b:0.96/0.74", "fa9b:0.96/0.96", "fa9b:0.96/1.24",
    "fa9b:0.55/0.74,0.96/0.74,0.55/0.74",
    # round 2, one step from 0.55/0.74,0.55/0.74,0.55/0.74,0.74/1.12
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.74,0.74/1.12",
    "fa9b:0.74/0.74,0.55/0.74,0.55/0.74,0.74/1.12",
    "fa9b:0.55/0.96,0.55/0.74,0.55/0.74,0.74/1.12",
    "fa9b:0.55/0.74,0.42/0.74,0.55/0.74,0.74/1.12",
    "fa9b:0.55/0.74,0.74/0.74,0.55/0.74,0.74/1.12",
    "fa9b:0.55/0.74,0.55/0.96,0.55/0.74,0.74/1.12",
    "fa9b:0.55/0.74,0.55/0.74,0.42/0.74,0.74/1.12",
    "fa9b:0.55/0.74,0.55/0.74,0.74/0.74,0.74/1.12",
    "fa9b:0.55/0.74,0.55/0.74,0.55/0.96,0.74/1.12",
    "fa9b:0.55/0.74,0.55/0.74,0.55/0.74,0.55/1.12",
    "fa9b:0.55/0.74,0.55/0.74,0.55/0.74,0.96/1.12",
    "fa9b:0.55/0.74,0.55/0.74,0.55/0.74,0.74/0.96",
    "fa9b:0.55/0.74,0.55/0.74,0.55/0.74,0.74/1.24",
    # round 3, one step from 0.42/0.74,0.55/0.74,0.55/0.74,0.74/1.12
    "fa9b:0.42/0.96,0.55/0.74,0.55/0.74,0.74/1.12",
    "fa9b:0.42/0.74,0.42/0.74,0.55/0.74,0.74/1.12",
    "fa9b:0.42/0.74,0.74/0.74,0.55/0.74,0.74/1.12",
    "fa9b:0.42/0.74,0.55/0.96,0.55/0.74,0.74/1.12",
    "fa9b:0.42/0.74,0.55/0.74,0.42/0.74,0.74/1.12",
    "fa9b:0.42/0.74,0.55/0.74,0.74/0.74,0.74/1.12",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.96,0.74/1.12",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.74,0.55/1.12",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.74,0.96/1.12",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.74,0.74/0.96",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.74,0.74/1.24",
    # round 4, one step from 0.42/0.74,0.55/0.74,0.55/0.74,0.74/0.96
    "fa9b:0.42/0.96,0.55/0.74,0.55/0.74,0.74/0.96",
    "fa9b:0.42/0.74,0.42/0.74,0.55/0.74,0.74/0.96",
    "fa9b:0.42/0.74,0.74/0.74,0.55/0.74,0.74/0.96",
    "fa9b:0.42/0.74,0.55/0.96,0.55/0.74,0.74/0.96",
    "fa9b:0.42/0.74,0.55/0.74,0.42/0.74,0.74/0.96",
    "fa9b:0.42/0.74,0.55/0.74,0.74/0.74,0.74/0.96",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.96,0.74/0.96",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.74,0.55/0.96",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.74,0.96/0.96",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.74,0.74/0.74",
    # round 5, one step from 0.42/0.74,0.55/0.74,0.55/0.74,0.74/0.74
    "fa9b:0.55/0.74,0.55/0.74,0.55/0.74,0.74/0.74",
    "fa9b:0.42/0.96,0.55/0.74,0.55/0.74,0.74/0.74",
    "fa9b:0.42/0.74,0.42/0.74,0.55/0.74,0.74/0.74",
    "fa9b:0.42/0.74,0.74/0.74,0.55/0.74,0.74/0.74",
    "fa9b:0.42/0.74,0.55/0.96,0.55/0.74,0.74/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.42/0.74,0.74/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.74/0.74,0.74/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.96,0.74/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.74,0.55/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.55/0.74,0.96/0.74",
    # round 6, one step from 0.42/0.74,0.55/0.74,0.42/0.74,0.74/0.74
    "fa9b:0.55/0.74,0.55/0.74,0.42/0.74,0.74/0.74",
    "fa9b:0.42/0.96,0.55/0.74,0.42/0.74,0.74/0.74",
    "fa9b:0.42/0.74,0.42/0.74,0.42/0.74,0.74/0.74",
    "fa9b:0.42/0.74,0.74/0.74,0.42/0.74,0.74/0.74",
    "fa9b:0.42/0.74,0.55/0.96,0.42/0.74,0.74/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.42/0.96,0.74/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.42/0.74,0.55/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.42/0.74,0.96/0.74",
    # round 7, one step from 0.42/0.74,0.55/0.74,0.42/0.74,0.55/0.74
    "fa9b:0.55/0.74,0.55/0.74,0.42/0.74,0.55/0.74",
    "fa9b:0.42/0.96,0.55/0.74,0.42/0.74,0.55/0.74",
    "fa9b:0.42/0.74,0.42/0.74,0.42/0.74,0.55/0.74",
    "fa9b:0.42/0.74,0.74/0.74,0.42/0.74,0.55/0.74",
    "fa9b:0.42/0.74,0.55/0.96,0.42/0.74,0.55/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.42/0.96,0.55/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.42/0.74,0.42/0.74",
    "fa9b:0.42/0.74,0.55/0.74,0.42/0.74,0.55/0.96",
)

SWEEP_13A = (
    # round 1, inverters alike and the widths of oxa_fa18a_1
    "fa13a:0.55/0.74", "fa13a:0.55/0.96", "fa13a:0.55/1.24",
    "fa13a:0.74/0.74", "fa13a:0.74/0.96", "fa13a:0.74/1.24",
    "fa13a:0.96/0.74", "fa13a:0.96/0.96", "fa13a:0.96/1.24",
    "fa13a:0.55/0.74,0.96/0.74,0.55/0.74",
    # round 2, one step from 0.55/0.74,0.55/0.74,0.55/0.74
    "fa13a:0.42/0.74,0.55/0.74,0.55/0.74",
    "fa13a:0.74/0.74,0.55/0.74,0.55/0.74",
    "fa13a:0.55/0.96,0.55/0.74,0.55/0.74",
    "fa13a:0.55/0.74,0.42/0.74,0.55/0.74",
    "fa13a:0.55/0.74,0.74/0.74,0.55/0.74",
    "fa13a:0.55/0.74,0.55/0.96,0.55/0.74",
    "fa13a:0.55/0.74,0.55/0.74,0.42/0.74",
    "fa13a:0.55/0.74,0.55/0.74,0.74/0.74",
    "fa13a:0.55/0.74,0.55/0.74,0.55/0.96",
    # round 3, one step from 0.55/0.74,0.55/0.74,0.42/0.74
    "fa13a:0.42/0.74,0.55/0.74,0.42/0.74",
    "fa13a:0.74/0.74,0.55/0.74,0.42/0.74",
    "fa13a:0.55/0.96,0.55/0.74,0.42/0.74",
    "fa13a:0.55/0.74,0.42/0.74,0.42/0.74",
    "fa13a:0.55/0.74,0.74/0.74,0.42/0.74",
    "fa13a:0.55/0.74,0.55/0.96,0.42/0.74",
    "fa13a:0.55/0.74,0.55/0.74,0.42/0.96",
)

# Inner inverter, pass devices and restoring inverter of the XOR2, WN/WP in um
# Round 1 takes each pair at 0.30/0.42, 0.55/0.74 or 0.96/1.24. Rounds 2 to 8
# move one device by one step of 0.15, 0.22, 0.30, 0.42, 0.55, 0.74, 0.96 um
# (and 1.24 um for PMOS) from the case of least EDP so far, and end when a round
# lowers no EDP. Round 9 takes half steps (0.18, 0.48, 0.64, 0.85 and 1.10 um
# between them), of one device or of both devices of a pair. Because the worst
# delay changes arc where the restoring inverter balances its two edges, round
# 10 runs that inverter on a finer grid, and round 11 moves the other devices
# from the least case of round 10. The kit's XOR2 is run beside them.
SHAPES_XOR2 = ("0.3/0.42", "0.55/0.74", "0.96/1.24")
SWEEP_XOR2 = (
    # round 1, each pair at three sizes
    *(f"xor2:{inner},{passing},{restore}"
      for inner in SHAPES_XOR2 for passing in SHAPES_XOR2 for restore in SHAPES_XOR2),
    # round 2, one step from 0.3/0.42,0.96/1.24,0.55/0.74
    "xor2:0.22/0.42,0.96/1.24,0.55/0.74", "xor2:0.42/0.42,0.96/1.24,0.55/0.74",
    "xor2:0.3/0.3,0.96/1.24,0.55/0.74",   "xor2:0.3/0.55,0.96/1.24,0.55/0.74",
    "xor2:0.3/0.42,0.74/1.24,0.55/0.74",  "xor2:0.3/0.42,0.96/0.96,0.55/0.74",
    "xor2:0.3/0.42,0.96/1.24,0.42/0.74",  "xor2:0.3/0.42,0.96/1.24,0.74/0.74",
    "xor2:0.3/0.42,0.96/1.24,0.55/0.55",  "xor2:0.3/0.42,0.96/1.24,0.55/0.96",
    # round 3, one step from 0.3/0.42,0.96/1.24,0.55/0.96
    "xor2:0.22/0.42,0.96/1.24,0.55/0.96", "xor2:0.42/0.42,0.96/1.24,0.55/0.96",
    "xor2:0.3/0.3,0.96/1.24,0.55/0.96",   "xor2:0.3/0.55,0.96/1.24,0.55/0.96",
    "xor2:0.3/0.42,0.74/1.24,0.55/0.96",  "xor2:0.3/0.42,0.96/0.96,0.55/0.96",
    "xor2:0.3/0.42,0.96/1.24,0.42/0.96",  "xor2:0.3/0.42,0.96/1.24,0.74/0.96",
    "xor2:0.3/0.42,0.96/1.24,0.55/1.24",
    # round 4, one step from 0.3/0.3,0.96/1.24,0.55/0.96
    "xor2:0.22/0.3,0.96/1.24,0.55/0.96",  "xor2:0.42/0.3,0.96/1.24,0.55/0.96",
    "xor2:0.3/0.22,0.96/1.24,0.55/0.96",  "xor2:0.3/0.3,0.74/1.24,0.55/0.96",
    "xor2:0.3/0.3,0.96/0.96,0.55/0.96",   "xor2:0.3/0.3,0.96/1.24,0.42/0.96",
    "xor2:0.3/0.3,0.96/1.24,0.74/0.96",   "xor2:0.3/0.3,0.96/1.24,0.55/1.24",
    # round 5, one step from 0.22/0.3,0.96/1.24,0.55/0.96
    "xor2:0.15/0.3,0.96/1.24,0.55/0.96",  "xor2:0.22/0.22,0.96/1.24,0.55/0.96",
    "xor2:0.22/0.3,0.74/1.24,0.55/0.96",  "xor2:0.22/0.3,0.96/0.96,0.55/0.96",
    "xor2:0.22/0.3,0.96/1.24,0.42/0.96",  "xor2:0.22/0.3,0.96/1.24,0.74/0.96",
    "xor2:0.22/0.3,0.96/1.24,0.55/0.74",  "xor2:0.22/0.3,0.96/1.24,0.55/1.24",
    # round 6, one step from 0.15/0.3,0.96/1.24,0.55/0.96
    "xor2:0.15/0.22,0.96/1.24,0.55/0.96", "xor2:0.15/0.42,0.96/1.24,0.55/0.96",
    "xor2:0.15/0.3,0.74/1.24,0.55/0.96",  "xor2:0.15/0.3,0.96/0.96,0.55/0.96",
    "xor2:0.15/0.3,0.96/1.24,0.42/0.96",  "xor2:0.15/0.3,0.96/1.24,0.74/0.96",
    "xor2:0.15/0.3,0.96/1.24,0.55/0.74",  "xor2:0.15/0.3,0.96/1.24,0.55/1.24",
    # round 7, one step from 0.15/0.22,0.96/1.24,0.55/0.96
    "xor2:0.15/0.15,0.96/1.24,0.55/0.96", "xor2:0.15/0.22,0.74/1.24,0.55/0.96",
    "xor2:0.15/0.22,0.96/0.96,0.55/0.96", "xor2:0.15/0.22,0.96/1.24,0.42/0.96",
    "xor2:0.15/0.22,0.96/1.24,0.74/0.96", "xor2:0.15/0.22,0.96/1.24,0.55/0.74",
    "xor2:0.15/0.22,0.96/1.24,0.55/1.24",
    # round 8, one step from 0.15/0.15,0.96/1.24,0.55/0.96
    "xor2:0.22/0.15,0.96/1.24,0.55/0.96", "xor2:0.15/0.15,0.74/1.24,0.55/0.96",
    "xor2:0.15/0.15,0.96/0.96,0.55/0.96", "xor2:0.15/0.15,0.96/1.24,0.42/0.96",
    "xor2:0.15/0.15,0.96/1.24,0.74/0.96", "xor2:0.15/0.15,0.96/1.24,0.55/0.74",
    "xor2:0.15/0.15,0.96/1.24,0.55/1.24",
    # round 9, half steps from 0.15/0.15,0.96/1.24,0.55/0.96
    "xor2:0.18/0.15,0.96/1.24,0.55/0.96", "xor2:0.15/0.18,0.96/1.24,0.55/0.96",
    "xor2:0.18/0.18,0.96/1.24,0.55/0.96", "xor2:0.15/0.15,0.85/1.24,0.55/0.96",
    "xor2:0.15/0.15,0.96/1.1,0.55/0.96",  "xor2:0.15/0.15,0.85/1.1,0.55/0.96",
    "xor2:0.15/0.15,0.96/1.24,0.48/0.96", "xor2:0.15/0.15,0.96/1.24,0.64/0.96",
    "xor2:0.15/0.15,0.96/1.24,0.55/0.85", "xor2:0.15/0.15,0.96/1.24,0.55/1.1",
    "xor2:0.15/0.15,0.96/1.24,0.48/0.85", "xor2:0.15/0.15,0.96/1.24,0.48/1.1",
    "xor2:0.15/0.15,0.96/1.24,0.64/0.85", "xor2:0.15/0.15,0.96/1.24,0.64/1.1",
    # round 10, the restoring inverter near the balance of its two edges
    *(f"xor2:0.15/0.15,0.96/1.24,{wn}/{wp}"
      for wn in (0.44, 0.46, 0.48, 0.5, 0.52) for wp in (0.74, 0.77, 0.8, 0.83, 0.86, 0.89)),
    # round 11, one step of the other devices from 0.15/0.15,0.96/1.24,0.46/0.77
    "xor2:0.18/0.15,0.96/1.24,0.46/0.77", "xor2:0.15/0.18,0.96/1.24,0.46/0.77",
    "xor2:0.18/0.18,0.96/1.24,0.46/0.77", "xor2:0.22/0.22,0.96/1.24,0.46/0.77",
    "xor2:0.15/0.15,0.85/1.24,0.46/0.77", "xor2:0.15/0.15,0.96/1.1,0.46/0.77",
    "xor2:0.15/0.15,0.85/1.1,0.46/0.77",  "xor2:0.15/0.15,0.96/0.96,0.46/0.77",
    # reference
    "sg13g2_xor2_1",
)

SWEEPS = {"sweep": SWEEP, "sweep9b": SWEEP_9B, "sweep13a": SWEEP_13A, "sweepxor2": SWEEP_XOR2}


def expand(texts):
    """Case texts with the sweep keywords replaced by their cases."""
    return [case for text in texts for case in SWEEPS.get(text, [text])]


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing probes of the adder and XOR2 schematics")
    parser.add_argument("cases", nargs="+",
                        help="fa28, fa13a-swapped, sg13g2_xor2_1, CELL:WN/WP or CELL:WN/WP,WN/WP,WN/WP "
                             "(MID, Sum, Cout) with CELL fa18a, fa9b or fa13a, fa9b:...,WN/WP (G-XNOR "
                             "inverter), xor2:WN/WP,WN/WP,WN/WP (inner inverter, pass devices, "
                             "restoring inverter), or " + ", ".join(SWEEPS))
    parser.add_argument("--corners", default="tt,ss", help="tt, ss or tt,ss")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    try:
        for cell in (*SIZED.values(), *FIXED.values()):
            check_cover(pattern_transitions(cell.patterns, cell.bits), f"{cell.tag} patterns",
                        cell.bits)
            check_cover(sequence_transitions(cell.sequence, cell.bits), f"{cell.tag} sequence",
                        cell.bits)
        cases = []
        for text in expand(args.cases):
            case = parse_case(text)
            if case not in cases:
                cases.append(case)
        corners = args.corners.split(",")
        for key in corners:
            if key not in CORNERS:
                raise ProbeError(f"unknown corner {key!r}")
        for case in cases:
            prepare(case)
    except ProbeError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    jobs = [(case, key, kind) for case in cases for key in corners for kind in case.cell.benches]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = [pool.submit(run_job, *job) for job in jobs]
    failed = False
    results = {}
    for job, future in zip(jobs, futures):
        try:
            results[job] = future.result()
        except ProbeError as error:
            print(f"sizing: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1

    summary = []
    for case in cases:
        for key in corners:
            patterns, levels = results.get((case, key, "patterns")), results[(case, key, "levels")]
            print("\n".join(report(case, key, patterns, levels)))
            if case.cell.gated:
                print(f"verdict = {'pass' if passed(patterns, levels) else 'fail'}")
                summary.append({"case": case.label, "corner": key, "patterns": patterns,
                                "levels": levels, "pass": passed(patterns, levels)})
            else:
                print("verdict = not gated")
                summary.append({"case": case.label, "corner": key, "levels": levels})
            print()
    (BUILD / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print("\n".join(table(cases, corners, results)))
    return 0 if all(item.get("pass", True) for item in summary) else 1


if __name__ == "__main__":
    sys.exit(main())
