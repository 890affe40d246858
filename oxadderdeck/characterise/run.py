# ----------------------------------------------------------------------
# run.py  characterise the library at every corner
# ----------------------------------------------------------------------

import argparse
import json
import os
import sys
import time
from pathlib import Path

from ..kit import ROOT, KitError
from . import CharacteriseError
from .bench import execute_all
from .config import cell_spec, library_cells, read_corners, read_settings
from .liberty import library_text
from .measure import (CellResult, arc_runs, arc_tables, leakage_run, measure_arc_run,
                      measure_leakage, pin_capacitance)

GENERATOR = "oxadderdeck.characterise"


def workers():
    return len(os.sched_getaffinity(0))


def middle_figures(result, settings):
    """Worst delay and slew over every arc at the middle point of the grid."""
    i = len(settings["index"]["slew_ns"]) // 2
    j = len(settings["index"]["load_pf"]) // 2
    delays, slews = [], []
    for entry in result.arcs:
        arc = entry.arc
        name = f"{arc.pin}->{arc.output} {arc.when or 'always'}"
        for edge in ("rise", "fall"):
            delays.append((entry.tables[f"cell_{edge}"][i][j], f"{name} {edge}"))
            slews.append((entry.tables[f"{edge}_transition"][i][j], f"{name} {edge}"))
    delay, slew = max(delays), max(slews)
    return {"slew_ns": settings["index"]["slew_ns"][i], "load_pf": settings["index"]["load_pf"][j],
            "worst_delay_ns": delay[0], "worst_delay_arc": delay[1],
            "worst_slew_ns": slew[0], "worst_slew_arc": slew[1]}


def report_of(corner, results, runs, settings):
    cells = {}
    for result in results:
        spec = result.spec
        own = [run for run in runs if run.cell.name == spec.name and run.corner.name == corner.name]
        cells[spec.name] = {
            "inputs": list(spec.inputs), "outputs": list(spec.outputs), "area_um2": spec.area,
            "ngspice_runs": len(own), "transients": sum(1 for run in own for p in run.points if p.stop),
            "cpu_s": round(sum(run.cpu for run in own), 2),
            "middle": middle_figures(result, settings),
            "capacitance_pf": result.capacitance,
            "static_current_ua": {pin: {f"{side} {edge}": value for (side, edge), value in rows.items()}
                                  for pin, rows in result.static_current.items()},
            "leakage": result.leakage,
        }
    return {"corner": corner.name, "generator": GENERATOR, "cells": cells}


def report_text(report):
    lines = [f"characterisation report, {report['corner']}", ""]
    for name, cell in report["cells"].items():
        middle = cell["middle"]
        lines += [f"{name}: {cell['ngspice_runs']} ngspice runs, {cell['transients']} transients, "
                  f"{cell['cpu_s']:.1f} s of one core",
                  f"  middle point ({middle['slew_ns']} ns, {middle['load_pf']} pF): worst delay "
                  f"{middle['worst_delay_ns']:.4f} ns ({middle['worst_delay_arc']}), worst slew "
                  f"{middle['worst_slew_ns']:.4f} ns ({middle['worst_slew_arc']})",
                  "  pin capacitance (pF, worst side state) and static pin current (uA, largest):"]
        for pin, figures in cell["capacitance_pf"].items():
            static = cell["static_current_ua"][pin]
            largest = max(static, key=lambda key: abs(static[key]))
            lines.append(f"    {pin:<4} {figures['both']:.5f}  rise {figures['rise']:.5f} "
                         f"({figures['side_rise']})  fall {figures['fall']:.5f} ({figures['side_fall']})"
                         f"  static {static[largest]:+.5f} ({largest})")
        lines.append("  leakage per state (pW): 20 ns after entry from the worst predecessor, and DC")
        for key, entry in cell["leakage"].items():
            lines.append(f"    {key}  {entry['power_pw']:10.3f} from {entry['from']}  "
                         f"(supply {entry['supply_pw']:.3f}, inputs {entry['inputs_pw']:.3f})  "
                         f"DC {entry['dc_power_pw']:10.3f}")
        lines.append("")
    return "\n".join(lines)


def characterise(corners, names, settings, build, worker_count, views=True, log=print):
    """Cells at corners: reports under build/char, and Liberty files under build/lib when the
    run holds every cell of the library."""
    build = Path(build)
    specs = [cell_spec(name, build=build) for name in names]
    plans, runs = [], []
    for corner in corners:
        folder = build / "char" / corner.name
        for spec in specs:
            arcs = arc_runs(spec, corner, settings, folder)
            leakage = leakage_run(spec, corner, settings, folder)
            plans.append((corner, spec, arcs, leakage))
            runs += [*arcs, leakage]
    log(f"characterise: {len(runs)} ngspice runs ({sum(len(r.points) for r in runs)} analyses) "
        f"on {worker_count} workers")

    started = time.monotonic()
    logs = execute_all(runs, worker_count)
    by_run = {id(run): text for run, text in zip(runs, logs)}
    log(f"characterise: simulated in {time.monotonic() - started:.1f} s")

    written = []
    for corner in corners:
        results = []
        for plan_corner, spec, arcs, leakage in plans:
            if plan_corner is not corner:
                continue
            measured = [measure_arc_run(run, settings) for run in arcs]
            capacitance, static = pin_capacitance(spec, measured)
            results.append(CellResult(spec, corner, arc_tables(spec, corner, settings, measured),
                                      capacitance, static, measure_leakage(leakage, by_run[id(leakage)])))
        name = f"{settings['library']}_{corner.name}"
        path = build / "lib" / f"{name}.lib"
        text = library_text(name, corner, settings, results, GENERATOR)
        if views:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        report = report_of(corner, results, runs, settings)
        folder = build / "char" / corner.name
        (folder / "report.json").write_text(json.dumps(report, indent=2, sort_keys=True) + "\n")
        (folder / "report.txt").write_text(report_text(report))
        cpu = sum(cell["cpu_s"] for cell in report["cells"].values())
        log(f"characterise: {corner.name}: {sum(c['ngspice_runs'] for c in report['cells'].values())} "
            f"ngspice runs, {cpu:.1f} s of one core, " +
            (f"wrote {path}" if views else "no Liberty written, since not every cell was run"))
        written.append((corner, path))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oxadderdeck.characterise")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the library)")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--workers", type=int, default=workers())
    parser.add_argument("--step-check", action="store_true",
                        help="compare the time step with one a divisor finer, at the grid's corners")
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        settings = read_settings()
        corners = read_corners()
        if args.corner:
            unknown = set(args.corner) - {corner.name for corner in corners}
            if unknown:
                raise CharacteriseError(f"no corner {sorted(unknown)} in the sign-off configuration")
            corners = [corner for corner in corners if corner.name in args.corner]
        every = library_cells()
        names = args.cells or every
        unknown = [name for name in names if name not in every]
        if unknown:
            raise CharacteriseError(f"{unknown} are not cells of the library")
        if args.step_check:
            from .stepcheck import step_check
            return step_check(corners, names, settings, build, args.workers)

        # stale views go first, so that a failed run leaves none behind
        views = sorted(names) == sorted(every)
        typical = [corner for corner in corners if corner.process == "tt"]
        verilog = build / "verilog" / "oxa_cells.v"
        if views:
            for corner in corners:
                (build / "lib" / f"{settings['library']}_{corner.name}.lib").unlink(missing_ok=True)
            if typical:
                verilog.unlink(missing_ok=True)

        written = characterise(corners, names, settings, build, args.workers, views)
        typical = [path for corner, path in written if corner.process == "tt"]
        if not views or len(typical) != 1:
            print("characterise: Verilog not written: it needs every cell at the one typical corner")
            return 0
        from .verilog import write_verilog
        verilog.parent.mkdir(parents=True, exist_ok=True)
        write_verilog(typical[0], verilog)
        print(f"characterise: wrote {verilog}")
    except (CharacteriseError, KitError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0
