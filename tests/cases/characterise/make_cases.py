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
write("edge_cross.txt", NAMES, edge_rows(VDD))
write("edge_short.txt", NAMES, edge_rows(0.599 / (1 - math.exp(-18))))
truncated = (HERE / "edge_cross.txt").read_text().splitlines()[:400]
(HERE / "edge_truncated.txt").write_text("\n".join(truncated) + "\n" + truncated[-1][:30] + "\n")
(HERE / "edge_early.txt").write_text("\n".join(truncated) + "\n")


# leakage sequence of two inputs: the supply current read at the end of vector k is
# (k + 1) * 0.1 uA in one file and (13 - k) * 0.1 uA in the other
def sequence_rows(current):
    walk = [0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0]
    hold = 20 * NS
    rows = []
    for k, state in enumerate(walk):
        a, b = state >> 1, state & 1
        for t in (k * hold + 1e-12, (k + 1) * hold):
            rows.append((t, -current(k) * 1e-6, 0.0, 0.0, a * VDD, b * VDD))
    rows.insert(0, (0.0, -current(0) * 1e-6, 0.0, 0.0, 0.0, 0.0))
    return rows


LEAKAGE = ("i(vvdd)", "i(va)", "i(vb)", "v(a)", "v(b)")
write("sequence_rising.txt", LEAKAGE, sequence_rows(lambda k: (k + 1) * 0.1))
write("sequence_falling.txt", LEAKAGE, sequence_rows(lambda k: (13 - k) * 0.1))
