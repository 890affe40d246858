# ----------------------------------------------------------------------
# drive.py  XOR2 behind a kit inverter, bench and Liberty
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..characterise import CharacteriseError
from ..characterise.bench import ERRORS
from ..characterise.config import read_corners, subckt_ports
from ..kit import ROOT, KitError, kit_root
from ..liberty_reader import LibertyError
from . import StudyError
from .composition import SENSES, kit_liberty, read_liberty, same_thresholds

KIT_CELL   = "sg13g2_xor2_1"
OWN_CELL   = "oxa_xor2_1"
DRIVER     = "sg13g2_inv_1"
DECK       = ROOT / "benches" / "drive" / "xor2_drive.sp"
CORNER     = "typ_1p20V_25C"
PORTS      = ("A", "B", "X", "VDD", "VSS")
LOAD_PF    = 0.010
TOLERANCE  = 0.10

# The deck's input ramp and X load; the bench prints both and they must be these.
INPUT_SLEW_NS = 0.174
SAME_SETUP    = 0.01

# switching pin, held pin, held level, edge of X
ARCS = tuple((pin, other, level, edge) for pin, other in (("A", "B"), ("B", "A"))
             for level in (0, 1) for edge in ("rise", "fall"))
KINDS = ("delay", "driver", "slew", "input")


def arc_name(pin, other, level, edge):
    return f"{pin.lower()}_{other.lower()}{level}_x_{edge}"


def arc_label(pin, other, level, edge):
    return f"{pin} with {other} = {level}, X {edge}"


# ----------------------------------------------------------------------
# bench output
# ----------------------------------------------------------------------

LINE   = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$", re.M)
FAILED = re.compile(r"\bfailed!|\bwarning from checkvalid\b", re.I)


def bench_figures(text, where):
    """Figures of one bench log by arc name, each given exactly once as a positive number."""
    # A measurement that fails leaves the previous value in place, which the echo after it
    # prints under the new name, so its message fails the log.
    for line in text.splitlines():
        if ERRORS.search(line) or FAILED.search(line):
            raise StudyError(f"{where}: ngspice: {line.strip()}")
    if not re.search(r"^bench complete$", text, re.M):
        raise StudyError(f"{where}: the bench did not finish")
    lines = {}
    for name, value in LINE.findall(text):
        lines.setdefault(name, []).append(value.strip())

    def value_of(name):
        found = lines.get(name, [])
        if len(found) != 1:
            raise StudyError(f"{where}: {len(found)} lines for {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise StudyError(f"{where}: {name} {found[0]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"{where}: {name} {found[0]!r} is not a positive number")
        return value

    for pin in ("a", "b"):
        load = value_of(f"load_{pin}_pf")
        if abs(load - LOAD_PF) > SAME_SETUP * LOAD_PF:
            raise StudyError(f"{where}: X of the {pin.upper()} bench is loaded with {load * 1000:g} fF, "
                             f"not {LOAD_PF * 1000:g} fF")
    figures = {}
    for arc in ARCS:
        name = arc_name(*arc)
        figures[arc] = {kind: value_of(f"{kind}_{name}_ns") for kind in KINDS}
        slew = figures[arc]["input"]
        if abs(slew - INPUT_SLEW_NS) > SAME_SETUP * INPUT_SLEW_NS:
            raise StudyError(f"{where}: input slew of {name} is {slew:.4g} ns, not {INPUT_SLEW_NS:g} ns")
    return figures


def read_bench(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no bench log {path}")
    return bench_figures(path.read_text(errors="replace"), f"bench log {path}")


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Estimate:
    driver: float           # ns, inverter input to the cell's pin
    pin_slew: float         # ns, the inverter's output slew
    pin_load: float         # pF, the cell's pin capacitance for the pin's edge
    cell: float             # ns, the cell's pin to X
    when: str               # when of the cell's timing group, "" without

    @property
    def total(self):
        return self.driver + self.cell


def _one_arc(cell, pin, output, side):
    """The timing group of pin to output for the side levels given: the one conditional group
    whose when holds, or the group without when where none holds."""
    pair = [arc for arc in cell.arcs if arc.related == pin and arc.output == output]
    holding = [arc for arc in pair if arc.condition is not None and arc.condition.value(side)]
    chosen = holding or [arc for arc in pair if arc.condition is None]
    levels = ", ".join(f"{name} = {level}" for name, level in sorted(side.items()))
    if len(chosen) != 1:
        raise StudyError(f"cell {cell.name}: {len(chosen)} timing groups of {pin}->{output} "
                         f"with {levels or 'no side pin'}")
    return chosen[0]


def liberty_delay(driver, cell, pin, side, output, edge, input_slew, load):
    """Delay from the driver's input to the output from the two cells' Liberty tables: the
    driver into the pin's capacitance, then the cell at the driver's output slew into the load."""
    function = cell.expressions[output]
    levels = [level for level in (0, 1) if function.value({**side, pin: level}) == (edge == "rise")]
    if len(levels) != 1:
        raise StudyError(f"cell {cell.name}: {pin} does not switch {output} with "
                         f"{', '.join(f'{n} = {v}' for n, v in sorted(side.items()))}")
    pin_edge = "rise" if levels[0] else "fall"
    driver_pins = list(driver.capacitance)
    if len(driver_pins) != 1 or len(driver.functions) != 1:
        raise StudyError(f"cell {driver.name} is not a one-input driver")
    driver_output = next(iter(driver.functions))
    first = _one_arc(driver, driver_pins[0], driver_output, {})
    second = _one_arc(cell, pin, output, side)
    in_edge = next(e for e in ("rise", "fall") if pin_edge in SENSES[first.sense][e])
    for arc, edges in ((first, (in_edge, pin_edge)), (second, (pin_edge, edge))):
        if edges[1] not in SENSES[arc.sense][edges[0]]:
            raise StudyError(f"{arc.label()} is {arc.sense}, so it has no {edges[0]} to {edges[1]} arc")
    pin_load = cell.capacitance[pin][pin_edge]
    try:
        driver_delay = first.tables[f"cell_{pin_edge}"].at(input_slew, pin_load)
        pin_slew = first.tables[f"{pin_edge}_transition"].at(input_slew, pin_load)
        cell_delay = second.tables[f"cell_{edge}"].at(pin_slew, load)
    except LibertyError as error:
        raise StudyError(str(error)) from None
    return Estimate(driver_delay, pin_slew, pin_load, cell_delay, second.when)


def own_liberty(build, corner):
    return Path(build) / "lib" / f"oxa_{corner}.lib"


def libraries(cell, build, corner=CORNER):
    """The driver's Liberty and the cell's, measured at the same thresholds."""
    driver_library = read_liberty(kit_liberty(corner))
    if cell == KIT_CELL:
        cell_library = driver_library
    else:
        path = own_liberty(build, corner)
        if not path.is_file():
            raise StudyError(f"no Liberty {path}")
        cell_library = read_liberty(path)
        same_thresholds([driver_library, cell_library])
    return driver_library.cell(DRIVER), cell_library.cell(cell)


def estimates(cell, build, corner=CORNER):
    driver, found = libraries(cell, build, corner)
    return {arc: liberty_delay(driver, found, arc[0], {arc[1]: arc[2]}, "X", arc[3], INPUT_SLEW_NS,
                               LOAD_PF) for arc in ARCS}


# ----------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------

def deviation(bench, liberty):
    """Liberty's sum against the bench, as a share of the bench."""
    return (liberty - bench) / bench


def agrees(bench, liberty, tolerance=TOLERANCE):
    return abs(deviation(bench, liberty)) <= tolerance


def comparison(figures, found, tolerance=TOLERANCE, arcs=ARCS):
    """Each arc's bench delay beside Liberty's sum, and whether the two agree."""
    rows = []
    for arc in arcs:
        if arc not in figures or arc not in found:
            raise StudyError(f"no {'bench' if arc not in figures else 'Liberty'} figure for "
                             f"{arc_label(*arc)}")
        bench, liberty = figures[arc]["delay"], found[arc].total
        rows.append({"arc": arc, "bench": bench, "liberty": liberty,
                     "deviation": deviation(bench, liberty), "agrees": agrees(bench, liberty, tolerance)})
    return rows


# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------

def run_folder(build, cell, corner=CORNER):
    return Path(build) / "drive" / cell / corner


def bench_log(build, cell, corner=CORNER):
    return run_folder(build, cell, corner) / f"{DECK.stem}.log"


def cell_netlist(cell, build):
    if cell == KIT_CELL:
        return _kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", False
    return Path(build) / "extracted" / f"{cell}.spice", True


def dut_text(cell, netlist, include):
    """Subcircuit xor2_dut with the ports A B X VDD VSS around the cell's own port order."""
    try:
        ports = subckt_ports(netlist, cell)
    except CharacteriseError as error:
        raise StudyError(str(error)) from None
    if sorted(ports) != sorted(PORTS):
        raise StudyError(f"{netlist}: {cell} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    lines = [f"* {cell} under test, written by oxadderdeck/study/drive.py"]
    if include:
        lines.append(f".include {Path(netlist).resolve()}")
    lines += [f".subckt xor2_dut {' '.join(PORTS)}", f"X1 {' '.join(ports)} {cell}", ".ends"]
    return "\n".join(lines) + "\n"


def corner_text(corner):
    return "\n".join([f"* corner {corner.name}", f".lib cornerMOSlv.lib {corner.section}",
                      f".param vdd={corner.vdd:g}", f".temp {corner.temp:g}"]) + "\n"


def _kit():
    try:
        return kit_root()
    except KitError as error:
        raise StudyError(str(error)) from None


def _corner(name):
    try:
        corners = {corner.name: corner for corner in read_corners()}
    except CharacteriseError as error:
        raise StudyError(str(error)) from None
    if name not in corners:
        raise StudyError(f"corner {name} is not in the sign-off configuration")
    return corners[name]


def run_bench(cell, build, corner_name=CORNER, deck=DECK):
    """One ngspice run of the bench on one cell; the log is kept in the run folder."""
    corner = _corner(corner_name)
    netlist, include = cell_netlist(cell, build)
    if not netlist.is_file():
        raise StudyError(f"no netlist {netlist}")
    spiceinit = _kit() / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise StudyError(f"the kit has no ngspice init file: {spiceinit}")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")

    folder = run_folder(build, cell, corner_name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n")
    (folder / "corner.inc").write_text(corner_text(corner))
    (folder / "dut.inc").write_text(dut_text(cell, netlist, include))
    shutil.copy(deck, folder / DECK.name)

    log = bench_log(build, cell, corner_name)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", "-D", f"corner={corner.name}", DECK.name], cwd=folder,
                                env=environment, stdout=out, stderr=subprocess.STDOUT).returncode
    if status:
        raise StudyError(f"{cell}: ngspice exit {status}, log {log}")
    return read_bench(log)


def report_lines(cell, figures, found, rows):
    lines = [f"cell = {cell}", f"input_slew_ns = {INPUT_SLEW_NS:g}", f"load_pf = {LOAD_PF:g}"]
    for row in rows:
        arc = row["arc"]
        name, bench, estimate = arc_name(*arc), figures[arc], found[arc]
        lines += [f"{name}.bench_ns = {bench['delay']:.4f}",
                  f"{name}.bench_driver_ns = {bench['driver']:.4f}",
                  f"{name}.bench_pin_slew_ns = {bench['slew']:.4f}",
                  f"{name}.liberty_ns = {estimate.total:.4f}",
                  f"{name}.liberty_driver_ns = {estimate.driver:.4f}",
                  f"{name}.liberty_pin_slew_ns = {estimate.pin_slew:.4f}",
                  f"{name}.liberty_pin_pf = {estimate.pin_load:.6f}",
                  f"{name}.deviation_pct = {row['deviation'] * 100:+.2f}",
                  f"{name}.within_{TOLERANCE * 100:g}_pct = {'yes' if row['agrees'] else 'no'}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oxadderdeck.study.drive",
                                     description="Delay of an XOR2 behind a kit inverter, bench "
                                                 "against Liberty.")
    parser.add_argument("--cell", action="append", choices=(KIT_CELL, OWN_CELL),
                        help="cell to run (repeatable; both when not given)")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    status = 0
    for cell in args.cell or (KIT_CELL, OWN_CELL):
        try:
            figures = run_bench(cell, args.build)
            found = estimates(cell, args.build)
            rows = comparison(figures, found)
        except (StudyError, OSError) as error:
            print(f"drive: {error}", file=sys.stderr)
            status = 1
            continue
        for line in report_lines(cell, figures, found, rows):
            print(line)
        misses = [arc_label(*row["arc"]) for row in rows if not row["agrees"]]
        if misses:
            print(f"drive: {cell}: Liberty's sum is not within {TOLERANCE * 100:g}% of the bench for "
                  f"{'; '.join(misses)}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
