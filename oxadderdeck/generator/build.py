# ----------------------------------------------------------------------
# build.py  generate cells: GDS, LEF and a build report
# ----------------------------------------------------------------------

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import ROOT, KitError, design_rules, read_toml, template_rules
from ..netlist import NetlistError, read_cell
from . import BuildError
from .cellplan import plan_cell
from .drawing import draw, write_gds
from .frame import DBU, GRID, HEIGHTS, Frame, dbu
from .lef import antenna_areas, library, macro, read_layout
from .placement import place
from .wiring import Model

LIBRARY = "oxa_cells"


class Clock:
    """Wall and CPU time of this process, in total and by step."""

    def __init__(self):
        self.wall, self.cpu = time.perf_counter(), time.process_time()
        self.marks = [("start", self.wall, self.cpu)]

    def lap(self, step):
        self.marks.append((step, time.perf_counter(), time.process_time()))

    def report(self):
        _, wall, cpu = self.marks[-1]
        result = {"wall_s": round(wall - self.wall, 2), "cpu_s": round(cpu - self.cpu, 2),
                  "process_cpu_s": round(cpu, 2)}
        for (_, _, before), (step, _, after) in zip(self.marks, self.marks[1:]):
            result[f"{step}_cpu_s"] = round(after - before, 2)
        return result


# keys of a cell's settings; [function] belongs to the characteriser and the block
KEYS = {None:        {"height", "outputs", "placement", "wiring", "function"},
        "placement": {"seed", "conflict_limit", "columns", "half", "order"},
        "wiring":    {"seed", "step_limit", "rounds", "patience", "attempts", "passes"}}


def settings_of(folder, name):
    settings = read_toml(folder / f"{name}.toml", f"{name}: settings", BuildError)
    for table, known in KEYS.items():
        values = settings if table is None else settings.get(table, {})
        if not isinstance(values, dict):
            raise BuildError(f"{name}: settings: [{table}] is not a table")
        unknown = sorted(set(values) - known)
        if unknown:
            where = "at the top" if table is None else f"in [{table}]"
            raise BuildError(f"{name}: settings: unknown key {', '.join(unknown)} {where}")
    return settings


def generate(name, cells=ROOT / "cells", build=ROOT / "build", rules=None, template=None):
    """One cell from its schematic: placement, wiring, drawing and abstract."""
    clock = Clock()
    folder = cells / name
    cell = read_cell(folder / f"{name}.spice", name)
    settings = settings_of(folder, name)
    outputs = settings.get("outputs", [])
    for port in outputs:
        if port not in cell.ports:
            raise BuildError(f"{name}: settings name output {port}, which is no port")
    rules = rules or design_rules()
    template = template or template_rules()
    height = settings.get("height", "double")
    if height not in HEIGHTS:
        raise BuildError(f"{name}: settings give height {height!r}, which is neither {' nor '.join(HEIGHTS)}")
    halves = (0, 1) if height == "double" else (0,)

    # the widest device of each kind sets the rows of the frame
    widest = {}
    for device in cell.devices:
        if dbu(device.width) % GRID or abs(device.width * DBU - dbu(device.width)) > 1e-6:
            raise BuildError(f"{name}: {device.name} has W {device.width} um, off the {GRID} nm grid")
        if device.kind not in widest or device.width > widest[device.kind].width:
            widest[device.kind] = device
    if set(widest) != {"n", "p"}:
        raise BuildError(f"{name}: the frame needs an NMOS and a PMOS, the schematic has "
                         f"{', '.join(sorted(widest)) or 'none'}")
    widths = {kind: device.width for kind, device in widest.items()}
    names = {kind: device.name for kind, device in widest.items()}

    def frame_of(columns):
        try:
            return Frame(rules, template, columns, widths, names, height)
        except BuildError as error:
            raise BuildError(f"{name}: {error}") from None

    # the rows do not depend on the placement, so a device too wide fails before it
    frame_of(1)
    placing = settings.get("placement", {})
    placement = place(cell, placing, seed=placing.get("seed", 1),
                      conflict_limit=placing.get("conflict_limit", 200_000), halves=halves)
    clock.lap("placement")
    frame = frame_of(placement.columns)
    plan = plan_cell(cell, placement, frame)

    wiring_settings = settings.get("wiring", {})
    model = Model(cell, frame, plan, wiring_settings)
    wiring = model.solve(wiring_settings.get("step_limit", 400_000_000))
    clock.lap("wiring")
    layout, nets = draw(cell, frame, plan, wiring)

    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "lef").mkdir(parents=True, exist_ok=True)
    (build / "generator").mkdir(parents=True, exist_ok=True)
    write_gds(layout, build / "gds" / f"{name}.gds")

    # antenna areas from the GDS as written, on the Metal1 that the LEF pins list
    signals = [port for port in cell.ports if port not in ("VDD", "VSS")]
    antenna = antenna_areas(read_layout(build / "gds" / f"{name}.gds"), signals,
                            {port: nets[("Metal1", port)] for port in signals})
    site = template["double_height"]["site"] if height == "double" else template["site"]["name"]
    text = macro(cell, frame, nets, outputs, site, antenna)
    (build / "lef" / f"{name}.lef").write_text(library(f"{name}.lef", f"cells/{name}", [text]))
    report = {
        "cell": name,
        "width_um": frame.width / 1000,
        "height_um": frame.height / 1000,
        "sites": frame.width // frame.site_width,
        "area_um2": round(frame.width * frame.height / 1e6, 4),
        "columns": placement.columns,
        "placement": {"breaks": placement.breaks, "single_columns": placement.singles,
                      "nets_on_both_halves": placement.crossing, "conflicts": placement.conflicts,
                      "branches": placement.branches},
        "wiring": {"steps": wiring.steps, "cost": wiring.cost, "nets_shortened": wiring.shortened,
                   "shapes": wiring.counts, "router": wiring.router},
    }
    clock.lap("drawing")
    report["time"] = clock.report()
    (build / "generator" / f"{name}.json").write_text(json.dumps(report, indent=2, sort_keys=True) + "\n")
    return report


def write_library(names, build=ROOT / "build"):
    macros = []
    for name in names:
        path = build / "lef" / f"{name}.lef"
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise BuildError(f"{name}: LEF not built: {path}") from None
        start, end = text.find(f"MACRO {name}\n"), text.find(f"END {name}\n")
        if start < 0 or end < 0:
            raise BuildError(f"{name}: LEF has no macro {name}: {path}")
        macros.append(text[start:end + len(f"END {name}\n")])
    (build / "lef" / f"{LIBRARY}.lef").write_text(library(f"{LIBRARY}.lef", "cells/*", macros))


def generate_apart(name, cells=ROOT / "cells", build=ROOT / "build"):
    """One cell in a fresh process: z3 keeps state between solves, so a cell built after
    another one could be wired differently than the same cell built alone."""
    result = subprocess.run([sys.executable, "-m", "oxadderdeck.generator", "--one", name,
                             "--cells", str(cells), "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise BuildError(result.stderr.strip().removeprefix("generator: ") or f"{name}: generator failed")
    return json.loads((Path(build) / "generator" / f"{name}.json").read_text())


def fixed_hash_seed(argv, environ=os.environ, execv=os.execv):
    """Start the generator again under hash seed 0 unless it already runs under it.

    Python seeds its string hashing anew in every process, and the order of sets of net names
    reaches the router and the wiring model, so two builds of one cell could be wired apart.
    """
    if environ.get("PYTHONHASHSEED") == "0":
        return
    environ["PYTHONHASHSEED"] = "0"
    execv(sys.executable, [sys.executable, "-m", "oxadderdeck.generator", *argv])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oxadderdeck.generator")
    parser.add_argument("cells", nargs="*", help="cells to generate (default: every folder under cells/)")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--cells", dest="folder", default=str(ROOT / "cells"))
    parser.add_argument("--one", help="generate this one cell in this process")
    args = parser.parse_args(argv)
    build, folder = Path(args.build), Path(args.folder)
    try:
        if args.one:
            generate(args.one, cells=folder, build=build)
            return 0
        every = sorted(p.name for p in folder.iterdir() if p.is_dir())
        names = args.cells or every
        for name in names:
            if name not in every:
                raise BuildError(f"{name}: no folder {folder / name}")
        for name in names:
            for stale in (build / "lef" / f"{name}.lef", build / "gds" / f"{name}.gds"):
                stale.unlink(missing_ok=True)
        workers = min(len(os.sched_getaffinity(0)), len(names)) or 1
        with ThreadPoolExecutor(workers) as pool:
            reports = list(pool.map(lambda name: generate_apart(name, cells=folder, build=build), names))
        for name, report in zip(names, reports):
            print(f"{name}: {report['sites']} sites, {report['area_um2']} um2, "
                  f"placement {report['placement']['conflicts']} conflicts, "
                  f"wiring {report['wiring']['steps']} steps, "
                  f"{report['time']['wall_s']} s wall, {report['time']['cpu_s']} s CPU")

        # the library abstract is written only from a run that built every cell
        if names == every:
            write_library(every, build)
        else:
            print(f"generator: {LIBRARY}.lef not written, since not every cell was built")
    except (BuildError, NetlistError, KitError) as error:
        print(f"generator: {error}", file=sys.stderr)
        return 1
    return 0
