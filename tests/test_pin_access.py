# ----------------------------------------------------------------------
# test_pin_access.py  every signal pin of the library has a router access point
# ----------------------------------------------------------------------

import os
import re
import subprocess
from ctypes.util import find_library
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pin_access"

# The search spends close to half of its time in glibc's malloc and free, so jemalloc is preloaded
# where it is installed. The search and the points it finds stay the same.
PRELOAD = {"LD_PRELOAD": find_library("jemalloc")} if find_library("jemalloc") else {}


def macros(lef):
    text = Path(lef).read_text()
    found = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        found[name] = [pin for pin, use in re.findall(r"PIN (\S+)\n\s+DIRECTION \S+ ;\n\s+USE (\S+) ;", body)
                       if use == "SIGNAL"]
    if not found:
        raise ValueError(f"{lef}: no MACRO")
    return found


def access(lef, folder, only=None):
    """Pins that OpenROAD's pin access finds no access point for, in four orientations each."""
    cells = macros(lef)
    if only is not None:
        if only not in cells:
            raise ValueError(f"{lef}: no MACRO {only}")
        cells = {only: cells[only]}
    lines, ports = [], []
    for name, pins in sorted(cells.items()):
        for copy in range(4):
            connections = []
            for pin in pins:
                port = f"{name}_{copy}_{pin}".lower()
                ports.append(port)
                connections.append(f".{pin}({port})")
            lines.append(f"  {name} u_{name}_{copy} ({', '.join(connections)});")
    netlist = folder / "top.v"
    netlist.write_text(f"module top ({', '.join(ports)});\n"
                       + "".join(f"  inout {p};\n" for p in ports) + "\n".join(lines) + "\nendmodule\n")
    environment = dict(os.environ, **PRELOAD, ACCESS_LEF=str(lef), ACCESS_SITE=str(ROOT / "template/site.lef"),
                       ACCESS_NETLIST=str(netlist))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(CASES / "access.tcl")], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "access.log").write_text(log)
    blocked = re.findall(r"DRT-0073\] No access point for (\S+)", log)
    if not blocked and ("Complete pin access" not in log or result.returncode):
        raise RuntimeError(f"pin access did not finish (exit {result.returncode}); see {folder / 'access.log'}")
    return sorted(set(blocked))


LIBRARY = ROOT / "lef" / "oxa_cells.lef"
ORIENT  = ("R0", "MY", "MX", "R180")


def placed(pin):
    """A blocked pin as cell, pin and orientation; copy n of a cell lies in the n-th orientation."""
    instance, name = pin.split("/")
    cell, copy = re.fullmatch(r"u_(\S+)_(\d+)", instance).groups()
    return f"{cell} {name} in {ORIENT[int(copy)]}"


# One run a cell, so that the cells' runs share the workers. A single run over every cell is no
# faster, because the search takes each cell and orientation in turn either way.
@pytest.mark.parametrize("cell", sorted(macros(LIBRARY)))
def test_library_pins_all_have_access(tmp_path, cell):
    blocked = access(LIBRARY, tmp_path, cell)
    assert blocked == [], "no access point for " + ", ".join(placed(pin) for pin in blocked)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no MACRO oxa_none_1"):
        access(LIBRARY, tmp_path, "oxa_none_1")


def test_pin_under_metal2_has_no_access(tmp_path):
    blocked = access(CASES / "blocked.lef", tmp_path)
    assert blocked == [f"u_case_blocked_{copy}/A" for copy in range(4)]
    assert [placed(pin) for pin in blocked] == [f"case_blocked A in {orient}" for orient in ORIENT]


def test_lef_without_macro_fails(tmp_path):
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(ValueError, match="no MACRO"):
        access(empty, tmp_path)
