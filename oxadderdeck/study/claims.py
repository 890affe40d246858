# ----------------------------------------------------------------------
# claims.py  swing rule claims against static transients
# ----------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from ..characterise import CharacteriseError
from ..characterise.bench import Point, Run, execute_all
from ..characterise.config import cell_spec, read_settings
from ..characterise.waveform import read_wrdata
from ..kit import ROOT, KitError
from . import StudyError
from .claimed import node_of, read_bench_settings, read_claims
from .levels import (NS, PF, PS, SWING_JSON, cell_claims, chosen_cells, claimed_spec, corner_named,
                     run_stamp, shown, workers, write_json)

GENERATOR = "oxadderdeck.study.claims"


# ----------------------------------------------------------------------
# judgement
# ----------------------------------------------------------------------

def limit_of(claim, vdd, margin, strong_pct):
    """The limits that a reading of the claim must meet, each as (relation, V)."""
    if claim.level == "1":
        if claim.drops == 0:
            return [(">=", vdd * (1 - strong_pct / 100))]
        return [(">", vdd / 2), ("<", vdd - margin)]
    if claim.level == "0":
        if claim.drops == 0:
            return [("<=", vdd * strong_pct / 100)]
        return [(">", margin), ("<", vdd / 2)]
    return None


def agrees(claim, value, vdd, margin, strong_pct):
    """Whether a reading bears the claim out; None where the claim is not judged (X, Z, both)."""
    limits = limit_of(claim, vdd, margin, strong_pct)
    if limits is None:
        return None
    tests = {">=": value.__ge__, "<=": value.__le__, "<": value.__lt__, ">": value.__gt__}
    return all(tests[relation](bound) for relation, bound in limits)


def strength(claim):
    if not claim.binary:
        return claim.level
    name = {0: "strong", 1: "weak"}.get(claim.drops, "doubly weak")
    return f"{name} {claim.level}"


# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------

def start_level(claim, vdd, strong_at_own_rail=False):
    """Initial level of a claimed net: the rail opposite to its claim, or for a strong claim its
    own rail where asked."""
    own = vdd if claim.level == "1" else 0.0
    if strong_at_own_rail and not claim.weak:
        return own
    return vdd - own


def vector_runs(label, claims, spec, corner, options, settings, folder, keys=None,
                strong_at_own_rail=False):
    """One run for each vector: inputs static, every claimed net at the opposite rail."""
    nets = claims.compared()
    save = tuple(f"v({node_of(net, spec.ports)})" for net in nets)
    loads = {output: settings["load_pf"] * PF for output in spec.outputs}
    suffix = "_own" if strong_at_own_rail else ""
    runs = []
    for key, vector in claims.vectors.items():
        if keys is not None and key not in keys:
            continue
        missing = [net for net in nets if net not in vector]
        if missing:
            raise StudyError(f"{claims.source}: no claim of {missing} in {key}")
        state = dict(zip(claims.inputs, map(int, key)))
        initial = {node_of(net, spec.ports): start_level(vector[net], corner.vdd, strong_at_own_rail)
                   for net in nets if vector[net].binary}
        point = Point("settle", {pin: state[pin] * corner.vdd for pin in spec.inputs}, loads,
                      stop=settings["settle_ns"] * NS, step=settings["max_step_ps"] * PS,
                      meta={"vector": key})
        runs.append(Run(f"{key}{suffix}", f"{label} claims in {key}{suffix}, {corner.name}", spec,
                        corner, Path(folder) / label / f"{key}{suffix}", [point], options, save,
                        key=(label, key), initial=initial))
    return runs


def run_waves(label, run, settings):
    point = run.points[0]
    where = f"{label} claims {run.name}"
    waves = read_wrdata(run.folder / "settle.txt", where, run.save, until=point.stop)
    if len(waves.time) > settings["max_points"]:
        raise StudyError(f"{where}: {len(waves.time)} time points, over the limit of "
                         f"{settings['max_points']:.0f}")
    return waves


def settled_levels(label, run, nets, settings):
    """Level of each net at the end of one vector run."""
    waves = run_waves(label, run, settings)
    return {net: waves.value_at(f"v({node_of(net, run.cell.ports)})", run.points[0].stop)
            for net in nets}


def excursion(waves, vector):
    """Least and greatest value of a vector over the run, each with its time in ns."""
    values = waves[vector]
    low = min(range(len(values)), key=values.__getitem__)
    high = max(range(len(values)), key=values.__getitem__)
    return {"least": values[low], "least_ns": waves.time[low] / NS,
            "greatest": values[high], "greatest_ns": waves.time[high] / NS}


def compare(label, claims, runs, settings):
    """Each compared net in each vector against its claim."""
    rows = []
    for run in runs:
        key = run.points[0].meta["vector"]
        waves = run_waves(label, run, settings)
        for net in claims.compared():
            claim = claims.vectors[key][net]
            vector = f"v({node_of(net, run.cell.ports)})"
            value = waves.value_at(vector, run.points[0].stop)
            limit = limit_of(claim, run.corner.vdd, settings["weak_margin_v"], settings["strong_pct"])
            rows.append({"net": net, "vector": key, "level": claim.level, "drops": claim.drops,
                         "claim": strength(claim), "reading": value,
                         "limit": None if limit is None else [list(part) for part in limit],
                         "agrees": agrees(claim, value, run.corner.vdd, settings["weak_margin_v"],
                                          settings["strong_pct"])})
            if rows[-1]["agrees"] is False:
                rows[-1]["excursion"] = excursion(waves, vector)
    return rows


def tally(rows):
    judged = [row for row in rows if row["agrees"] is not None]
    return {"judged": len(judged), "agreements": sum(1 for row in judged if row["agrees"]),
            "misses": [row for row in judged if not row["agrees"]],
            "not_judged": len(rows) - len(judged)}


# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------

def claims_bench(names, faults, claims_folder, build, worker_count, log=print):
    every = read_bench_settings()
    settings = every["claims"]
    corner = corner_named(settings["corner"])
    options = read_settings()["timing"]["options"]
    folder = Path(build) / "levels" / "claims"
    plans = []
    for name in names:
        claims = cell_claims(name, claims_folder)
        spec = cell_spec(name, build=build)
        if claims.netlist.resolve() != spec.netlist.resolve():
            raise StudyError(f"{claims.source}: claims of {claims.netlist}, not of {spec.netlist}")
        plans.append((name, claims, spec))
    for path in faults:
        claims = read_claims(path)
        label = Path(path).stem
        if label in names:
            raise StudyError(f"{path}: a fault copy may not take the name of a cell, {label}")
        plans.append((label, claims, cell_spec(claims.cell, build=build)))

    batches = []
    for label, claims, spec in plans:
        spec = claimed_spec(claims, spec)
        batches.append((label, claims, vector_runs(label, claims, spec, corner, options, settings,
                                                   folder)))
    runs = [run for _, _, own in batches for run in own]
    log(f"claims: {len(runs)} ngspice runs at {corner.name} on {worker_count} workers")
    started = time.monotonic()
    execute_all(runs, worker_count)
    wall = time.monotonic() - started

    # Each vector with a miss is run again with its strong nets started at their own rails,
    # to show which misses the start itself causes. That reading is printed and judges nothing.
    results, again = [], []
    for label, claims, own in batches:
        rows = compare(label, claims, own, settings)
        keys = sorted({row["vector"] for row in rows if row["agrees"] is False})
        spec = own[0].cell
        repeat = vector_runs(label, claims, spec, corner, options, settings, folder, keys,
                             strong_at_own_rail=True) if keys else []
        results.append((label, claims, own, rows, repeat))
        again += repeat
    if again:
        log(f"claims: {len(again)} vectors with misses run again with strong nets at their rails")
        started = time.monotonic()
        execute_all(again, worker_count)
        wall += time.monotonic() - started

    cells = {}
    for label, claims, own, rows, repeat in results:
        for run in repeat:
            levels = settled_levels(label, run, claims.compared(), settings)
            for row in rows:
                if row["vector"] == run.points[0].meta["vector"] and row["agrees"] is False:
                    row["own_rail_start"] = levels[row["net"]]
        cells[label] = {"cell": claims.cell, "netlist": shown(claims.netlist),
                        "claims": shown(claims.source), "verdict": claims.verdict,
                        "nets": list(claims.compared()), "vectors": len(own), "rows": rows,
                        "cpu_s": round(sum(run.cpu for run in (*own, *repeat)), 2), **tally(rows)}
    runs += again
    cpu = sum(run.cpu for run in runs)
    log(f"claims: simulated in {wall:.1f} s, {cpu:.1f} s of one core")
    return {"generator": GENERATOR, "run": run_stamp(), "cores": workers(), "corner": corner.name,
            "vdd": corner.vdd,
            "settings": settings, "cells": cells, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1)}


def summary(report):
    lines = []
    for label, entry in report["cells"].items():
        lines.append(f"{label}: {entry['judged']} judged, {entry['agreements']} agree, "
                     f"{len(entry['misses'])} misses, {entry['not_judged']} not judged")
        for row in entry["misses"]:
            limit = " and ".join(f"{relation} {bound:.3f} V" for relation, bound in row["limit"])
            lines.append(f"  miss: {row['net']} in {row['vector']}, claim {row['claim']}, reads "
                         f"{row['reading']:.3f} V, limit {limit}; "
                         f"{row['own_rail_start']:.3f} V with strong nets started at their rails")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oxadderdeck.study.claims")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the library)")
    parser.add_argument("--claims", default=str(SWING_JSON), help="folder of the swing reports")
    parser.add_argument("--fault", action="append", default=[],
                        help="swing report of a fault copy, which names its own netlist")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--workers", type=int, default=workers())
    args = parser.parse_args(argv)
    try:
        names = chosen_cells(args.cells)
        report = claims_bench(names, args.fault, Path(args.claims), Path(args.build), args.workers)
        path = Path(args.build) / "levels" / "claims.json"
        write_json(path, report)
        print(summary(report))
        print(f"claims: wrote {path}")
    except (StudyError, CharacteriseError, KitError) as error:
        print(f"claims: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
