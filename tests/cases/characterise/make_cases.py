# ----------------------------------------------------------------------
# make_cases.py  synthetic waveforms of the characteriser tests
# ----------------------------------------------------------------------
# Writes the .txt cases beside it; run with python3 from any folder.

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD  = 1.2
NS   = 1e-9


def write(name, names, rows):
    lines = [" ".join(f"{n:<15}" for n in ("time", *names))]
    lines += [" ".join(f"{v: .8e}" for v in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def with_charge(names, rows, loads=None):
    """Columns of the simulator's charge integrators (pC) for i(vvdd) and i(va), by trapezoids,
    and of the load currents, which are given by output name as a function of time."""
    loads = loads or {}
    currents = [names.index("i(vvdd)") + 1, names.index("i(va)") + 1]
    totals, out = [0.0, 0.0], []
    for k, row in enumerate(rows):
        if k:
            step = row[0] - rows[k - 1][0]
            for n, column in enumerate(currents):
                totals[n] += step * (row[column] + rows[k - 1][column]) / 2 * 1e12
        out.append((*row, *totals, *(current(row[0]) for current in loads.values())))
    return (*names, "v(qc_vvdd)", "v(qc_va)", *(f"@cl_{o}[i]" for o in loads)), out


def ramp(t, start, full):
    return VDD * min(max((t - start) / full, 0.0), 1.0)


# an input ramp at 0.1 ns (31 ps), and an output rising as 1 - exp(-(t - 0.2 ns) / 0.1 ns)
def edge_rows(top):
    rows = []
    for k in range(2001):
        t = k * 1e-12
        out = 0.0 if t < 0.2 * NS else top * (1 - math.exp(-(t - 0.2 * NS) / (0.1 * NS)))
        rows.append((t, ramp(t, 0.1 * NS, 0.031 * NS), out, -1e-6, 0.0))
    return rows


NAMES = ("v(a)", "v(y)", "i(vvdd)", "i(va)")
NONE = {"y": lambda t: 0.0}
write("edge_cross.txt", *with_charge(NAMES, edge_rows(VDD), NONE))
write("edge_short.txt", *with_charge(NAMES, edge_rows(0.599 / (1 - math.exp(-18))), NONE))


# an output that rises through 50% at 0.25 ns, falls back below it and rises again at 0.6 ns
def glitch(t):
    if t < 0.2 * NS:
        return 0.0
    if t < 0.3 * NS:
        return VDD * (t - 0.2 * NS) / (0.1 * NS)
    if t < 0.4 * NS:
        return VDD * (1 - 0.8 * (t - 0.3 * NS) / (0.1 * NS))
    if t < 0.8 * NS:
        return VDD * (0.2 + 0.8 * (t - 0.4 * NS) / (0.4 * NS))
    return VDD


write("edge_glitch.txt", *with_charge(NAMES, [(k * 1e-12, ramp(k * 1e-12, 0.1 * NS, 0.031 * NS),
                                               glitch(k * 1e-12), -1e-6, 0.0) for k in range(2001)],
                                     NONE))


# energy: 10 uA from VDD for 1 ns after the edge, then 1 uA to 21 ns; Y rises and Z falls
# between 0.2 and 0.5 ns
def energy_row(t):
    moving = min(max((t - 0.2 * NS) / (0.3 * NS), 0.0), 1.0)
    current = -10e-6 if 0.1 * NS <= t < 1.1 * NS else -1e-6
    return (t, ramp(t, 0.1 * NS, 0.031 * NS), VDD * moving, VDD * (1 - moving), current, 0.0)


times = sorted({k * 1e-11 for k in range(2101)} | {1.1 * NS - 1e-15})
write("edge_energy.txt", *with_charge(("v(a)", "v(y)", "v(z)", "i(vvdd)", "i(va)"),
                                      [energy_row(t) for t in times],
                                      {"y": lambda t: 0.0, "z": lambda t: 0.0}))
truncated = (HERE / "edge_cross.txt").read_text().splitlines()[:400]
(HERE / "edge_truncated.txt").write_text("\n".join(truncated) + "\n" + truncated[-1][:30] + "\n")
(HERE / "edge_early.txt").write_text("\n".join(truncated) + "\n")


# a 0.3 pF output still charging with a 5 ns time constant when the run ends at 21 ns, and
# 0.1 uA of static current
def charging_row(t):
    moving = 0.0 if t < 0.2 * NS else 1 - math.exp(-(t - 0.2 * NS) / (5 * NS))
    slope = 0.0 if t < 0.2 * NS else VDD / (5 * NS) * math.exp(-(t - 0.2 * NS) / (5 * NS))
    return (t, ramp(t, 0.1 * NS, 0.031 * NS), VDD * moving, -(0.3e-12 * slope + 0.1e-6), 0.0)


def charging_current(t):
    return 0.0 if t < 0.2 * NS else 0.3e-12 * VDD / (5 * NS) * math.exp(-(t - 0.2 * NS) / (5 * NS))


write("edge_charging.txt", *with_charge(NAMES, [charging_row(k * 1e-11) for k in range(2101)],
                                        {"y": charging_current}))


# leakage sequence of two inputs: the supply current read at the end of vector k is
# (k + 1) * 0.1 uA in one file and (13 - k) * 0.1 uA in the other; it is 50 uA for the
# first 2 ns after each entry, and a high A draws 0.2 uA into the cell
def sequence_rows(current):
    walk = [0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0]
    hold = 20 * NS
    rows = []
    for k, state in enumerate(walk):
        a, b = state >> 1, state & 1
        for t, supply in ((k * hold + 1e-12, 50.0), (k * hold + 2 * NS, 50.0),
                          (k * hold + 3 * NS, current(k)), ((k + 1) * hold, current(k))):
            rows.append((t, -supply * 1e-6, -0.2e-6 * a, 0.0, a * VDD, b * VDD))
    rows.insert(0, (0.0, -current(0) * 1e-6, 0.0, 0.0, 0.0, 0.0))
    return rows


LEAKAGE = ("i(vvdd)", "i(va)", "i(vb)", "v(a)", "v(b)")
write("sequence_rising.txt", LEAKAGE, sequence_rows(lambda k: (k + 1) * 0.1))
write("sequence_falling.txt", LEAKAGE, sequence_rows(lambda k: (13 - k) * 0.1))
