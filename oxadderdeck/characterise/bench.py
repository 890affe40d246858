# ----------------------------------------------------------------------
# bench.py  ngspice decks and runs of the characteriser
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import KitError, kit_root
from . import CharacteriseError

ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|could not find|singular matrix|"
                    r"unknown (subckt|model|parameter)|cannot (open|find)", re.I)


@dataclass
class Point:
    """One analysis of a run: a transient written to LABEL.txt, or an operating point."""
    label: str
    inputs: dict            # pin: [(t, v), ...], or a constant voltage
    loads: dict             # output: F
    stop: float = 0.0       # s; 0 makes an operating point
    step: float = 0.0       # maximum step, s
    until: tuple = ()       # (vector, "gt" or "lt", V): all met ends the transient early
    marker: float = 0.0     # s at which v(marker) starts its 100 ps ramp to 1 V, for a stop condition
    meta: dict = field(default_factory=dict)


@dataclass
class Run:
    name: str               # folder under the corner's folder
    title: str
    cell: object            # CellSpec
    corner: object          # Corner
    folder: Path
    points: list
    options: dict           # ngspice .option values
    save: tuple = ()        # vectors written for every transient
    key: tuple = ()         # (pin, side state) of an arc run
    cpu: float = 0.0        # user and system seconds of its ngspice
    watch: tuple = ()       # vectors printed at every operating point
    initial: dict = field(default_factory=dict)     # node: V, as .ic


def _number(value):
    return f"{value:.9g}"


def _pwl(value):
    if isinstance(value, (int, float)):
        return [(0.0, float(value)), (1.0, float(value))]
    return value


def source_name(pin):
    return f"v{pin.lower()}"


def charge_name(source):
    return f"v(qc_{source})"


def load_name(output):
    return f"cl_{output.lower()}"


def load_current(output):
    return f"@{load_name(output)}[i]"


def deck(run):
    cell, corner = run.cell, run.corner
    nets = " ".join(port.lower() for port in cell.ports)
    lines = [
        run.title,
        f".lib cornerMOSlv.lib {corner.section}",
        f".temp {_number(corner.temp)}",
        ".option " + " ".join(f"{key}={value}" for key, value in sorted(run.options.items())),
        f".include {cell.netlist.resolve()}",
        "",
        f"X1 {nets} {cell.name}",
    ]
    lines += [f"{load_name(output)} {output.lower()} 0 1f" for output in cell.outputs]
    lines += [f"vvdd vdd 0 {_number(corner.vdd)}", "vvss vss 0 0"]
    lines += [f"{source_name(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += ["vmarker marker 0 pwl(0 0 1 0)"]
    if run.initial:
        lines += [".ic " + " ".join(f"v({node})={_number(value)}" for node, value in run.initial.items())]

    # The simulator integrates each source's current, because a sum over the written time
    # points missed 0.2% of a supply's charge at a 1 ns step, several percent of an internal
    # energy. v(qc_SOURCE) is the charge in pC that has flowed into the source's + terminal.
    lines += ["", ".model charge int(in_offset=0 gain=1e12 out_lower_limit=-1e6 "
                  "out_upper_limit=1e6 limit_range=1e-9 out_ic=0)"]
    for source in ("vvdd", *(source_name(pin) for pin in cell.inputs)):
        lines += [f"hq_{source} q_{source} 0 {source} 1", f"aq_{source} q_{source} qc_{source} charge"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              "save all " + " ".join(load_current(output) for output in cell.outputs)]
    for point in run.points:
        lines.append(f"* {point.label}")
        for pin in cell.inputs:
            pairs = " ".join(f"{_number(t)} {_number(v)}" for t, v in _pwl(point.inputs[pin]))
            lines.append(f"alter @{source_name(pin)}[pwl] = [ {pairs} ]")
        for output in cell.outputs:
            lines.append(f"alter {load_name(output)} = {_number(point.loads[output])}")
        # a 1 ps marker edge stopped runs with a 2 ps step as timestep too small
        if point.marker:
            lines.append(f"alter @vmarker[pwl] = [ 0 0 {_number(point.marker)} 0 "
                         f"{_number(point.marker + 1e-10)} 1 ]")
        if point.stop:
            if point.until:
                lines.append("stop " + " ".join(f"when {vector} {relation} {_number(value)}"
                                                for vector, relation, value in point.until))
            lines.append(f"tran 1e-12 {_number(point.stop)} 0 {_number(point.step)}")
            lines.append(f"wrdata {point.label}.txt {' '.join(run.save)}")
            if point.until:
                lines.append("delete all")
        else:
            lines.append("op")
            currents = ["vvdd", *(source_name(pin) for pin in cell.inputs)]
            for i, source in enumerate(currents):
                lines.append(f"let op_{i} = i({source})")
            lines.append(f"echo \"op {point.label} " +
                         " ".join(f"$&op_{i}" for i in range(len(currents))) + "\"")
            for i, vector in enumerate(run.watch):
                lines.append(f"let dc_{i} = {vector}")
            if run.watch:
                lines.append(f"echo \"dc {point.label} " +
                             " ".join(f"$&dc_{i}" for i in range(len(run.watch))) + "\"")
        lines.append(f"echo \"point {point.label} done\"")
        lines.append("destroy all")
    lines += ["echo \"run complete\"", ".endc", ".end", ""]
    return "\n".join(lines)


def spiceinit(folder):
    try:
        source = kit_root() / "libs.tech/ngspice/.spiceinit"
    except KitError as error:
        raise CharacteriseError(str(error)) from None
    if not source.is_file():
        raise CharacteriseError(f"the kit has no ngspice init file: {source}")
    text = source.read_text().rstrip("\n")
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def check_log(run, text):
    where = f"{run.cell.name} {run.corner.name} {run.name}"
    for line in text.splitlines():
        if ERRORS.search(line):
            raise CharacteriseError(f"{where}: ngspice: {line.strip()}")
    for point in run.points:
        if f"point {point.label} done" not in text:
            raise CharacteriseError(f"{where}: ngspice stopped before {point.label}")
    if "run complete" not in text:
        raise CharacteriseError(f"{where}: ngspice did not finish the run")


def operating_points(run, text):
    """Currents of each operating point: the supply first, then each input's source."""
    where = f"{run.cell.name} {run.corner.name} {run.name}"
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "op":
            try:
                found[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise CharacteriseError(f"{where}: operating point garbled: {line.strip()}") from None
    width = 1 + len(run.cell.inputs)
    for point in run.points:
        if not point.stop and len(found.get(point.label, ())) != width:
            raise CharacteriseError(f"{where}: no operating point {point.label} in the log")
    return found


def operating_levels(run, text):
    """Watched vectors at each operating point, by point label and vector."""
    where = f"{run.cell.name} {run.corner.name} {run.name}"
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "dc":
            try:
                values = [float(word) for word in words[2:]]
            except ValueError:
                raise CharacteriseError(f"{where}: operating point garbled: {line.strip()}") from None
            if words[1] in found or len(values) != len(run.watch):
                raise CharacteriseError(f"{where}: operating point garbled: {line.strip()}")
            found[words[1]] = dict(zip(run.watch, values))
    for point in run.points:
        if not point.stop and point.label not in found:
            raise CharacteriseError(f"{where}: no levels of operating point {point.label} in the log")
    return found

def execute(run):
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    spiceinit(run.folder)
    (run.folder / "run.sp").write_text(deck(run))
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    with open(run.folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run.folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (run.folder / "run.log").read_text(errors="replace")
    check_log(run, text)
    if process.returncode:
        raise CharacteriseError(f"{run.cell.name} {run.corner.name} {run.name}: "
                                f"ngspice exit {process.returncode}")
    run.cpu = usage.ru_utime + usage.ru_stime
    return text


def execute_all(runs, workers):
    """Runs in parallel, one ngspice thread each; results come back in the given order."""
    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = [pool.submit(execute, run) for run in runs]
        results, first = [], None
        for future in futures:
            try:
                results.append(future.result())
            except CharacteriseError as error:
                first = first or error
                results.append(None)
    if first:
        raise first
    return results
