#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_claims.py  stand-in swing claims of the library's netlists
# ----------------------------------------------------------------------
# Writes claims/CELL.json beside it in the swing deck's report format, from the
# drop table of the swing rule applied at switch level to each extracted netlist.
# The files stand in for the deck's reports until the deck is built. Run with
# python3 from the project's root after make extract; a fault copy is given as
#   make_claims.py LABEL NETLIST CELL OUTPUTS INPUTS
# with OUTPUTS and INPUTS comma-separated.

import itertools
import json
import re
import sys
from pathlib import Path

HERE     = Path(__file__).resolve().parent
ROOT     = HERE.parents[2]
SUPPLIES = {"VDD": ("1", 0), "VSS": ("0", 0)}

# cell, outputs, inputs
CELLS = (("oxa_fa18a_1", ("S_N", "CO_N"), ("A", "B", "CI")),
         ("oxa_fa28_1",  ("S", "CO"),     ("A", "B", "CI")),
         ("oxa_fa9b_1",  ("S_N", "CO_N"), ("A", "B", "CI")),
         ("oxa_fa13a_1", ("S_N", "CO_N"), ("A", "B", "CI")),
         ("oxa_xor2_1",  ("X",),          ("A", "B")))


# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------

def read_devices(path, cell):
    """Ports and devices (name, kind, drain, gate, source) of one subcircuit."""
    ports, devices, inside = None, [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            ports = tuple(words[2:]) if inside else ports
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX":
            model = next(word for word in words[1:] if re.fullmatch(r"sg13_lv_[np]mos", word))
            devices.append((words[0], model[8], words[1], words[2], words[3]))
    if ports is None or not devices:
        raise SystemExit(f"{path}: no devices of {cell}")
    return ports, devices


# ----------------------------------------------------------------------
# switch level
# ----------------------------------------------------------------------

def passed(kind, level, source_drops, gate_drops):
    """Drops of a level after one device: an NMOS weakens a 1, a PMOS a 0."""
    if (kind == "n" and level == "1") or (kind == "p" and level == "0"):
        return max(source_drops, gate_drops + 1)
    return source_drops


def evaluate(devices, inputs, state):
    """Level and drops of every net in one vector, and the devices counted off at a weak gate."""
    fixed = {**SUPPLIES, **{pin: (str(value), 0) for pin, value in zip(inputs, state)}}
    nets = sorted({net for device in devices for net in device[2:]} - set(fixed))
    levels = {net: ("Z", None) for net in nets}
    for _ in range(4 * len(nets) + 4):
        conducting, leaking, undetermined = [], set(), set()
        for name, kind, drain, gate, source in devices:
            level, drops = fixed.get(gate) or levels[gate]
            if level not in ("0", "1"):
                undetermined |= {drain, source}
                continue
            if (level == "1") != (kind == "n"):
                if drops:
                    leaking.add((name, gate))
                continue
            if drops >= 2:
                undetermined |= {drain, source}
            conducting.append((kind, drain, source, drops))

        # fewest drops of each level over all paths
        best = {net: {level: drops} for net, (level, drops) in fixed.items()}
        changed = True
        while changed:
            changed = False
            for kind, drain, source, gate_drops in conducting:
                for start, end in ((drain, source), (source, drain)):
                    if end in fixed:
                        continue
                    for level, drops in list(best.get(start, {}).items()):
                        after = passed(kind, level, drops, gate_drops)
                        if after < best.setdefault(end, {}).get(level, len(devices) + 1):
                            best[end][level] = after
                            changed = True

        found = {}
        for net in nets:
            reached = best.get(net, {})
            if net in undetermined and reached:
                found[net] = ("X", None)
            elif len(reached) == 2:
                found[net] = ("both", None)
            elif reached:
                found[net] = next(iter(reached.items()))
            else:
                found[net] = ("Z", None)
        if found == levels:
            return levels, leaking
        levels = found
    raise SystemExit(f"no settled levels in vector {state}")


def claims(cell, netlist, outputs, inputs, where):
    ports, devices = read_devices(netlist, cell)
    gates = {device[3] for device in devices}
    judged = sorted(net for net in {n for d in devices for n in d[2:]} | set(outputs)
                    if (net in gates or net in ports) and net not in SUPPLIES and net not in inputs)
    vectors, weak, leaking = {}, {}, {}
    for state in itertools.product((0, 1), repeat=len(inputs)):
        key = "".join(map(str, state))
        levels, off = evaluate(devices, inputs, state)
        vectors[key] = {net: {"level": level, "drops": drops} for net, (level, drops) in levels.items()}
        for net, (level, drops) in levels.items():
            if level in ("0", "1") and drops:
                weak.setdefault((net, level, drops), []).append(key)
        for device, gate in off:
            leaking.setdefault((device, gate), []).append(key)
    weak_rows = [{"net": net, "level": level, "drops": drops, "vectors": keys}
                 for (net, level, drops), keys in sorted(weak.items())]
    findings = [{"rule": "SW.pin", "net": row["net"], "vector": row["vectors"][0],
                 "drops": row["drops"], "message": f"output {row['net']} is a weak {row['level']} "
                 f"in {', '.join(row['vectors'])}"} for row in weak_rows if row["net"] in outputs]
    return {"cell": cell, "netlist": where, "inputs": list(inputs), "outputs": list(outputs),
            "verdict": "fail" if findings else "pass", "judged": judged, "vectors": vectors,
            "weak": weak_rows,
            "leaking": [{"device": device, "gate": gate, "vectors": keys}
                        for (device, gate), keys in sorted(leaking.items())],
            "findings": findings, "generator": "tests/cases/levels/make_claims.py"}


# ----------------------------------------------------------------------
# output
# ----------------------------------------------------------------------

def text_of(report):
    """The report with one line a net, so that a change shows as a small diff."""
    lines = ["{"]
    for key in ("cell", "netlist", "inputs", "outputs", "verdict", "judged", "generator"):
        lines.append(f' {json.dumps(key)}: {json.dumps(report[key])},')
    lines.append(' "vectors": {')
    for i, (key, nets) in enumerate(report["vectors"].items()):
        lines.append(f"  {json.dumps(key)}: {{")
        lines += [f"   {json.dumps(net)}: {json.dumps(claim)}," for net, claim in nets.items()]
        lines[-1] = lines[-1].rstrip(",")
        lines.append("  }," if i < len(report["vectors"]) - 1 else "  }")
    lines.append(" },")
    for key in ("weak", "leaking", "findings"):
        rows = [f"  {json.dumps(row)}," for row in report[key]]
        if rows:
            rows[-1] = rows[-1].rstrip(",")
            lines += [f" {json.dumps(key)}: [", *rows, " ],"]
        else:
            lines.append(f" {json.dumps(key)}: [],")
    lines[-1] = lines[-1].rstrip(",")
    lines.append("}")
    text = "\n".join(lines) + "\n"
    assert json.loads(text) == report
    return text


def write(label, report):
    folder = HERE / "claims"
    folder.mkdir(exist_ok=True)
    (folder / f"{label}.json").write_text(text_of(report))


def main(argv):
    if len(argv) == 5:
        label, netlist, cell, outputs, inputs = argv
        write(label, claims(cell, ROOT / netlist, tuple(outputs.split(",")), tuple(inputs.split(",")),
                            netlist))
        return
    if argv:
        raise SystemExit(__doc__ or "usage: make_claims.py [LABEL NETLIST CELL OUTPUTS INPUTS]")
    for cell, outputs, inputs in CELLS:
        netlist = f"build/extracted/{cell}.spice"
        write(cell, claims(cell, ROOT / netlist, outputs, inputs, netlist))


if __name__ == "__main__":
    main(sys.argv[1:])
