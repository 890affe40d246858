# ----------------------------------------------------------------------
# levels.py  static levels over every entry of every vector
# ----------------------------------------------------------------------

import argparse
import bisect
import datetime
import json
import os
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

from ..characterise import CharacteriseError
from ..characterise.bench import Point, Run, execute_all, operating_levels
from ..characterise.config import cell_spec, library_cells, read_corners, read_settings, subckt_ports
from ..characterise.logic import bits
from ..characterise.measure import entry_sequence, sequence_waves, state_of
from ..characterise.waveform import read_wrdata
from ..kit import ROOT, KitError
from . import StudyError
from .claimed import check_nets, netlist_nets, node_of, read_bench_settings, read_claims

GENERATOR   = "oxadderdeck.study.levels"
NS, PF, PS  = 1e-9, 1e-12, 1e-12
SWING_JSON  = ROOT / "build" / "decks" / "swing"
RESULTS     = ROOT / "build" / "levels"

# an input more than this share of VDD off its rail in a reading window fails the run
INPUT_NEAR  = 0.02


# ----------------------------------------------------------------------
# common to both benches
# ----------------------------------------------------------------------

def workers():
    return len(os.sched_getaffinity(0))


def run_stamp():
    """Commit and date of a run, from git and the clock."""
    def git(*words):
        result = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
        if result.returncode:
            raise StudyError(f"git {' '.join(words)}: {result.stderr.strip()}")
        return result.stdout.strip()

    return {"commit": git("rev-parse", "--short", "HEAD"),
            "changed": bool(git("status", "--porcelain", "--untracked-files=no")),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")}


def cell_claims(name, folder):
    """The swing report of a library cell, held to the cell's extracted netlist."""
    claims = read_claims(Path(folder) / f"{name}.json")
    if claims.cell != name:
        raise StudyError(f"{claims.source}: cell {claims.cell}, not {name}")
    return claims


def claimed_spec(claims, spec):
    """The cell's settings with the netlist that the claims name, whose pins must be the same."""
    ports = subckt_ports(claims.netlist, claims.cell)
    if ports != spec.ports:
        raise StudyError(f"{claims.netlist}: ports {list(ports)}, not {list(spec.ports)}")
    if claims.inputs != spec.inputs or tuple(sorted(claims.outputs)) != tuple(sorted(spec.outputs)):
        raise StudyError(f"{claims.source}: inputs {list(claims.inputs)} and outputs "
                         f"{list(claims.outputs)}, not the cell's {list(spec.inputs)} and "
                         f"{list(spec.outputs)}")
    _, nets = netlist_nets(claims.netlist, claims.cell)
    check_nets(claims, ports, nets)
    return replace(spec, netlist=claims.netlist)


def corner_named(name):
    corners = {corner.name: corner for corner in read_corners()}
    if name not in corners:
        raise StudyError(f"no corner {name} in the sign-off configuration")
    return corners[name]


def shown(path):
    """A path as the reports give it, from the project's root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")


# ----------------------------------------------------------------------
# sequence run
# ----------------------------------------------------------------------

def chosen_cells(names):
    """The cells given, or every cell of the library; a name outside it fails."""
    every = library_cells()
    unknown = [name for name in names if name not in every]
    if unknown:
        raise StudyError(f"{unknown} are not cells of the library")
    return list(names) or every


def watched(spec, claims):
    """Nets of the level bench: every output, then every flagged inner net."""
    return (*spec.outputs, *claims.flagged_inner())


def sequence_run(spec, claims, corner, options, settings, folder):
    sequence = entry_sequence(2 ** len(spec.inputs))
    hold, ramp = settings["hold_ns"] * NS, settings["ramp_ns"] * NS
    waves = sequence_waves(spec.inputs, sequence, hold, ramp, corner.vdd)
    loads = {output: settings["load_pf"] * PF for output in spec.outputs}
    points = [Point("sequence", waves, loads, stop=len(sequence) * hold,
                    step=settings["max_step_ps"] * PS, meta={"sequence": sequence, "hold": hold})]
    for number in range(2 ** len(spec.inputs)):
        points.append(Point(f"dc{bits(spec.inputs, state_of(spec.inputs, number))}",
                            {pin: state_of(spec.inputs, number)[pin] * corner.vdd
                             for pin in spec.inputs}, loads))
    nets = watched(spec, claims)
    vectors = tuple(f"v({node_of(net, spec.ports)})" for net in nets)
    save = (*(f"v({pin.lower()})" for pin in spec.inputs), *vectors)
    return Run("sequence", f"{spec.name} static levels, {corner.name}", spec, corner,
               Path(folder) / corner.name / spec.name, points, options, save, watch=vectors)


# ----------------------------------------------------------------------
# readings and worst levels
# ----------------------------------------------------------------------

def window_range(waves, vector, start, stop):
    """Least and greatest value of a vector within [start, stop], ends interpolated."""
    values = [waves.value_at(vector, start), waves.value_at(vector, stop)]
    first = bisect.bisect_right(waves.time, start)
    last = bisect.bisect_left(waves.time, stop)
    values += waves[vector][first:last]
    return min(values), max(values)


def logical_values(spec, claims, state):
    """Logical value of each watched net in one state, None where the claim is not 0 or 1."""
    key = bits(claims.inputs, state)
    found = {output: spec.functions[output].value(state) for output in spec.outputs}
    for net in claims.flagged_inner():
        claim = claims.vectors[key][net]
        found[net] = int(claim.level) if claim.binary else None
    return found


def readings(waves, spec, claims, corner, sequence, hold, window):
    """One row for each entered vector and watched net: its level in the vector's last window."""
    rows = []
    for k in range(1, len(sequence)):
        state = state_of(spec.inputs, sequence[k])
        vector = bits(spec.inputs, state)
        before = bits(spec.inputs, state_of(spec.inputs, sequence[k - 1]))
        start, stop = (k + 1) * hold - window, (k + 1) * hold
        for pin in spec.inputs:
            rail = state[pin] * corner.vdd
            for value in window_range(waves, f"v({pin.lower()})", start, stop):
                if abs(value - rail) > INPUT_NEAR * corner.vdd:
                    raise StudyError(f"{spec.name} {corner.name}: {pin} is at {value:.3f} V in vector "
                                     f"{vector} after {before}, not at its rail")
        for net, logical in logical_values(spec, claims, state).items():
            if logical is None:
                continue
            least, greatest = window_range(waves, f"v({node_of(net, spec.ports)})", start, stop)
            value, far = (least, greatest) if logical else (greatest, least)
            rows.append({"net": net, "logical": logical, "value": value, "far": far,
                         "vector": vector, "from": before})
    return rows


def pick(rows, lowest, key="value"):
    """The row with the least or the greatest value; the first of equal ones."""
    best = None
    for row in rows:
        if best is None or (row[key] < best[key] if lowest else row[key] > best[key]):
            best = row
    return best


def worst_levels(rows, nets):
    """Worst high (least where the net is 1) and worst low (greatest where it is 0) of each net,
    and beside them the greatest 1 and the least 0, which input edges can push past a rail."""
    found = {}
    for net in nets:
        own = [row for row in rows if row["net"] == net]
        if not own:
            raise StudyError(f"net {net} has no reading in any vector")
        ones = [row for row in own if row["logical"] == 1]
        zeros = [row for row in own if row["logical"] == 0]
        found[net] = {"high": pick(ones, lowest=True), "low": pick(zeros, lowest=False),
                      "highest": pick(ones, lowest=False, key="far"),
                      "lowest": pick(zeros, lowest=True, key="far")}
    return found


def measure_sequence(run, log, claims, settings):
    spec, corner = run.cell, run.corner
    point = run.points[0]
    where = f"{spec.name} {corner.name} levels"
    waves = read_wrdata(run.folder / "sequence.txt", where, run.save, until=point.stop)
    if len(waves.time) > settings["max_points"]:
        raise StudyError(f"{where}: {len(waves.time)} time points, over the limit of "
                         f"{settings['max_points']:.0f}")
    rows = readings(waves, spec, claims, corner, point.meta["sequence"], point.meta["hold"],
                    settings["window_ns"] * NS)
    nets = watched(spec, claims)
    worst = worst_levels(rows, nets)
    dc = operating_levels(run, log)
    figures = {}
    for net in nets:
        entry = {"kind": "output" if net in spec.outputs else "inner"}
        vector = f"v({node_of(net, spec.ports)})"
        for side, key in (("high", "value"), ("low", "value"), ("highest", "far"), ("lowest", "far")):
            row = worst[net][side]
            entry[side] = None if row is None else {
                "level": row[key], "vector": row["vector"], "from": row["from"],
                "dc": dc[f"dc{row['vector']}"][vector]}
        figures[net] = entry
    return {"nets": figures, "points": len(waves.time), "readings": len(rows),
            "cpu_s": round(run.cpu, 2)}


# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------

def level_bench(names, corners, claims_folder, build, worker_count, log=print):
    settings = read_bench_settings()["sequence"]
    options = read_settings()["timing"]["options"]
    plans = []
    for name in names:
        claims = cell_claims(name, claims_folder)
        spec = cell_spec(name, build=build)
        if claims.netlist.resolve() != spec.netlist.resolve():
            raise StudyError(f"{claims.source}: claims of {claims.netlist}, not of {spec.netlist}")
        spec = claimed_spec(claims, spec)
        for corner in corners:
            plans.append((claims, sequence_run(spec, claims, corner, options, settings,
                                               Path(build) / "levels" / "sequence")))
    runs = [run for _, run in plans]
    log(f"levels: {len(runs)} ngspice runs on {worker_count} workers")
    started = time.monotonic()
    logs = execute_all(runs, worker_count)
    wall = time.monotonic() - started
    results = {corner.name: {} for corner in corners}
    for (claims, run), text in zip(plans, logs):
        results[run.corner.name][run.cell.name] = {**measure_sequence(run, text, claims, settings),
                                                  "claims": shown(claims.source)}
    cpu = sum(run.cpu for run in runs)
    log(f"levels: simulated in {wall:.1f} s, {cpu:.1f} s of one core")
    return {"generator": GENERATOR, "run": run_stamp(), "cores": workers(), "settings": settings,
            "corners": {corner.name: {"vdd": corner.vdd, "cells": results[corner.name]}
                        for corner in corners},
            "wall_s": round(wall, 1), "cpu_s": round(cpu, 1)}


def summary(report):
    lines = []
    for corner, entry in report["corners"].items():
        for cell, figures in entry["cells"].items():
            lines.append(f"{cell} {corner}:")
            for net, levels in figures["nets"].items():
                text = []
                for side in ("high", "low", "highest", "lowest"):
                    worst = levels[side]
                    text.append(f"{side} none" if worst is None else
                                f"{side} {worst['level']:.3f} V in {worst['vector']} from "
                                f"{worst['from']} (DC {worst['dc']:.3f} V)")
                lines.append(f"  {net:<8} {levels['kind']:<6}  " + ", ".join(text))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oxadderdeck.study.levels")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the library)")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--claims", default=str(SWING_JSON), help="folder of the swing reports")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--workers", type=int, default=workers())
    args = parser.parse_args(argv)
    try:
        names = chosen_cells(args.cells)
        corners = read_corners()
        if args.corner:
            corners = [corner_named(name) for name in args.corner]
        report = level_bench(names, corners, Path(args.claims), Path(args.build), args.workers)
        path = Path(args.build) / "levels" / "levels.json"
        write_json(path, report)
        print(summary(report))
        print(f"levels: wrote {path}")
    except (StudyError, CharacteriseError, KitError) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
