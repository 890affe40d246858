# ----------------------------------------------------------------------
# stepcheck.py  maximum time step against one a divisor finer
# ----------------------------------------------------------------------

import copy
import time

from . import CharacteriseError
from .bench import execute_all
from .config import cell_spec
from .measure import arc_runs, edge_figures, switched
from .waveform import read_wrdata


def corner_points(run, last_slew, last_load):
    keep = {(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load)}
    return [point for point in run.points
            if (point.meta.get("slew"), point.meta.get("load")) in keep]


def figure_key(run, label, output):
    return (run.cell.name, run.name, label, output)


def merge_figures(into, figures):
    """Add one run's figures, refused where a key is taken already."""
    taken = sorted(set(into) & set(figures))
    if taken:
        raise CharacteriseError(f"step check: figures {taken[:4]} measured twice")
    into.update(figures)


def figures_of(run, settings):
    pin, side = run.key
    outputs = switched(run.cell, pin, side)
    found = {}
    for point in run.points:
        what = f"{run.cell.name} {run.corner.name} {run.name} {point.label}"
        waves = read_wrdata(run.folder / f"{point.label}.txt", what, run.save)
        rising = point.meta["rising"]
        levels = {output: high == rising for output, high in outputs.items()}
        for output, values in edge_figures(waves, run.cell, run.corner, settings, pin, point,
                                           levels, what).items():
            found[figure_key(run, point.label, output)] = values
    return found


def compare(coarse, fine, tolerance_pct, quantity="delay", floor=0.0):
    """Rows of (key, coarse, fine, deviation in % of the fine value or of the floor, whichever
    is larger), worst first; unmatched keys fail."""
    if set(coarse) != set(fine):
        raise CharacteriseError(f"step check: the two runs measured different edges: "
                                f"{sorted(set(coarse) ^ set(fine))[:4]}")
    rows = []
    for key in sorted(coarse):
        a, b = coarse[key][quantity], fine[key][quantity]
        scale = max(abs(b), floor)
        if scale == 0:
            raise CharacteriseError(f"step check: {key}: zero {quantity} in the fine run")
        rows.append((key, a, b, 100 * abs(a - b) / scale))
    rows.sort(key=lambda row: -row[3])
    failed = [row for row in rows if row[3] > tolerance_pct]
    return rows, failed


def step_check(corners, names, settings, build, workers, log=print):
    check = settings["step_check"]
    divisor, tolerance = check["divisor"], check["tolerance_pct"]
    fine_settings = copy.deepcopy(settings)
    fine_settings["timing"]["max_step_ps"] = settings["timing"]["max_step_ps"] / divisor
    last_slew = len(settings["index"]["slew_ns"]) - 1
    last_load = len(settings["index"]["load_pf"]) - 1
    folder = build / "char-step"

    pairs = []
    for corner in corners:
        for name in names:
            spec = cell_spec(name, build=build)
            for label, chosen in (("coarse", settings), ("fine", fine_settings)):
                for run in arc_runs(spec, corner, chosen, folder / corner.name / label):
                    run.points = corner_points(run, last_slew, last_load)
                    pairs.append((corner, label, run))
    runs = [run for _, _, run in pairs]
    log(f"step check: {len(runs)} ngspice runs, maximum step {settings['timing']['max_step_ps']} ps "
        f"against {fine_settings['timing']['max_step_ps']:g} ps")
    started = time.monotonic()
    execute_all(runs, workers)
    log(f"step check: simulated in {time.monotonic() - started:.1f} s")

    lines, status = [], 0
    for corner in corners:
        measured = {}
        for label in ("coarse", "fine"):
            measured[label] = {}
            for run_corner, run_label, run in pairs:
                if run_corner is corner and run_label == label:
                    merge_figures(measured[label], figures_of(run, settings))
        cpu = {label: sum(run.cpu for c, l, run in pairs if c is corner and l == label)
               for label in ("coarse", "fine")}
        lines.append(f"{corner.name}: {cpu['coarse']:.1f} s and {cpu['fine']:.1f} s of one core")
        for quantity, limit, floor, unit in (("delay", tolerance, 0.0, "ns"),
                                             ("slew", tolerance, 0.0, "ns"),
                                             ("energy", check["energy_pct"], check["energy_floor_pj"],
                                              "pJ")):
            rows, failed = compare(measured["coarse"], measured["fine"], limit, quantity, floor)
            worst = rows[0]
            lines.append(f"{corner.name}: {len(rows)} {quantity} figures at the grid's four corners, "
                         f"worst deviation {worst[3]:.3f}% ({' '.join(worst[0])}: {worst[1]:.6g} "
                         f"{unit} against {worst[2]:.6g} {unit}), {len(failed)} over {limit}%")
            for key, a, b, deviation in rows:
                lines.append(f"  {quantity:<7}{' '.join(key):<40} {a:12.6g} {b:12.6g} {deviation:8.3f}%")
            status |= bool(failed)
    report = folder / "report.txt"
    report.write_text("\n".join(lines) + "\n")
    for line in lines:
        if not line.startswith("  "):
            log(f"step check: {line}")
    log(f"step check: wrote {report}")
    return 1 if status else 0
