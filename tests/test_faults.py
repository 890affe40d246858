# ----------------------------------------------------------------------
# test_faults.py  planted faults of the sign-off configuration
# ----------------------------------------------------------------------

import dataclasses
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from oxadderdeck.netlist import read_cell

ROOT      = Path(__file__).resolve().parents[1]
FAULTS    = ROOT / "tests" / "faults"
CONFIG    = ROOT / "signoff" / "oxadderdeck.toml"
CELL      = "oxa_fa13a_1"
SCHEMATIC = Path("cells") / CELL / f"{CELL}.spice"
SETTINGS  = Path("cells") / CELL / f"{CELL}.toml"
SWAPPED   = Path("tests") / "faults" / f"{CELL}_swapped.spice"
HALVES    = Path("tests") / "faults" / "fa13a_swap_halves.toml"
PATCH     = Path("tests") / "faults" / "fa13a_swap_logic.patch"
SCRIPT    = Path("tests") / "faults" / "fa13a_swap_lvs.sh"

# module 2 of the 13A adder, an INV XNOR with IN1 = CI and IN2 = MID
MODULE_2  = ("XP3", "XN3", "XN4", "XP4")
SWAP      = {"CI": "MID", "MID": "CI"}

# lines in which a file under tests/faults must say what it is
HEAD_LINES = 6


def with_inputs_swapped(device):
    if device.name not in MODULE_2:
        return device
    return dataclasses.replace(device, drain=SWAP.get(device.drain, device.drain),
                               gate=SWAP.get(device.gate, device.gate),
                               source=SWAP.get(device.source, device.source))


def differences(schematic, other):
    """Where other is not the schematic with module 2's inputs swapped, device by device."""
    found = []
    if other.ports != schematic.ports:
        found.append(f"ports {' '.join(other.ports)}, schematic {' '.join(schematic.ports)}")
    expected = {device.name: with_inputs_swapped(device) for device in schematic.devices}
    actual = {device.name: device for device in other.devices}
    for name in sorted(expected.keys() - actual.keys()):
        found.append(f"{name} missing")
    for name in sorted(actual.keys() - expected.keys()):
        found.append(f"{name} is not in the schematic")
    for name in sorted(expected.keys() & actual.keys()):
        if actual[name] != expected[name]:
            found.append(f"{name}: {actual[name]}, expected {expected[name]}")
    return found


def settings_with_halves():
    return (ROOT / SETTINGS).read_text() + "\n" + (ROOT / HALVES).read_text()


def edited_copy(source, folder, name, edit):
    """A copy of a netlist in which edit changes the words of device name."""
    lines = source.read_text().splitlines(keepends=True)
    at = [i for i, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(at) == 1, f"{name} is not once in {source}"
    words = lines[at[0]].split()
    edited = edit(list(words))
    assert edited != words
    lines[at[0]] = "  ".join(edited) + "\n"
    path = folder / source.name
    path.write_text("".join(lines))
    return path


def wider(words):
    # 0.05 um more, on the generator's grid
    return [f"w={float(word[2:].rstrip('u')) + 0.05:.2f}u" if word.startswith("w=") else word
            for word in words]


def rewired(position, net):
    return lambda words: words[:position] + [net] + words[position + 1:]


def apply_patch(root):
    return subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "--forward", "-d", str(root),
                           "-i", str(ROOT / PATCH)], capture_output=True, text=True)


# ----------------------------------------------------------------------
# every fault file
# ----------------------------------------------------------------------

def test_every_fault_file_begins_by_saying_it_is_a_deliberate_test_bug():
    files = sorted(path for path in FAULTS.rglob("*") if path.is_file())
    assert {path.name for path in files} >= {SWAPPED.name, HALVES.name, PATCH.name, SCRIPT.name}
    for path in files:
        head = "\n".join(path.read_text().splitlines()[:HEAD_LINES]).lower()
        assert "deliberate test bug" in head, f"{path.relative_to(ROOT)} does not begin so"


def test_fault_entries_name_files_that_exist():
    faults = {fault.get("name"): fault for fault in tomllib.loads(CONFIG.read_text()).get("fault", [])}
    assert {"fa13a_swap_lvs", "fa13a_swap_logic"} <= faults.keys()
    assert faults["fa13a_swap_logic"]["patch"] == PATCH.as_posix()
    assert SCRIPT.as_posix() in faults["fa13a_swap_lvs"]["build"].split()
    for name, fault in faults.items():
        named = [fault["patch"]] if "patch" in fault else []
        named += [word for word in fault.get("build", "").split() if "/" in word]
        for path in named:
            assert not Path(path).is_absolute(), f"{name}: {path} is absolute"
            assert (ROOT / path).exists(), f"{name}: {path} does not exist"


# ----------------------------------------------------------------------
# the swap itself
# ----------------------------------------------------------------------

def test_module_2_of_the_schematic_is_an_inv_xnor_on_ci_and_mid():
    devices = {device.name: device for device in read_cell(ROOT / SCHEMATIC, CELL).devices}
    assert devices["XP3"].gate == devices["XN3"].gate == "MID"
    assert devices["XP3"].drain == devices["XN3"].drain == "MID_N"
    assert devices["XN4"].gate == devices["XP4"].gate == "CI"
    assert set(devices["XN4"].diffusion) == {"SUM", "MID"}
    assert set(devices["XP4"].diffusion) == {"SUM", "MID_N"}


def test_swapped_netlist_is_the_schematic_with_module_2_inputs_swapped():
    schematic = read_cell(ROOT / SCHEMATIC, CELL)
    swapped = read_cell(ROOT / SWAPPED, CELL)
    assert differences(schematic, swapped) == []
    assert swapped.devices != schematic.devices


@pytest.mark.parametrize("device", ["XN6", "XP4"])
def test_width_changed_in_the_schematic_alone_is_found(tmp_path, device):
    schematic = read_cell(edited_copy(ROOT / SCHEMATIC, tmp_path, device, wider), CELL)
    found = differences(schematic, read_cell(ROOT / SWAPPED, CELL))
    assert [line.split(":")[0] for line in found] == [device]


# source of XP4, the one terminal of module 2 that the swap keeps; source of XN5, outside module 2
@pytest.mark.parametrize("device, net", [("XP4", "CI"), ("XN5", "MID")])
def test_terminal_other_than_the_swap_is_found(tmp_path, device, net):
    swapped = read_cell(edited_copy(ROOT / SWAPPED, tmp_path, device, rewired(3, net)), CELL)
    found = differences(read_cell(ROOT / SCHEMATIC, CELL), swapped)
    assert [line.split(":")[0] for line in found] == [device]


def test_halves_place_every_device_of_the_schematic():
    halves = tomllib.loads((ROOT / HALVES).read_text())
    assert list(halves) == ["placement"] and list(halves["placement"]) == ["half"]
    devices = sorted(device.name for device in read_cell(ROOT / SCHEMATIC, CELL).devices)
    assert sorted(halves["placement"]["half"]) == devices
    assert set(halves["placement"]["half"].values()) == {0, 1}


def test_halves_added_to_the_settings_of_the_cell_are_read():
    settings = tomllib.loads(settings_with_halves())
    assert settings["placement"]["half"] == tomllib.loads((ROOT / HALVES).read_text())["placement"]["half"]
    assert {key: value for key, value in settings["placement"].items() if key != "half"} == \
        tomllib.loads((ROOT / SETTINGS).read_text())["placement"]


# ----------------------------------------------------------------------
# logic fault: the patch
# ----------------------------------------------------------------------

def test_patch_touches_the_schematic_and_settings_of_the_cell_alone():
    targets = [line.split()[1] for line in (ROOT / PATCH).read_text().splitlines()
               if line.startswith(("--- ", "+++ "))]
    assert targets == [f"{side}/{path.as_posix()}" for path in (SCHEMATIC, SETTINGS) for side in "ab"]


def test_patch_swaps_module_2_inputs_and_adds_the_halves(tmp_path):
    for path in (SCHEMATIC, SETTINGS):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    result = apply_patch(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    schematic = read_cell(ROOT / SCHEMATIC, CELL)
    patched = read_cell(tmp_path / SCHEMATIC, CELL)
    assert differences(schematic, patched) == []
    assert patched.devices != schematic.devices
    assert (tmp_path / SETTINGS).read_text() == settings_with_halves()


def test_patch_refuses_a_schematic_with_module_2_resized(tmp_path):
    (tmp_path / SCHEMATIC).parent.mkdir(parents=True)
    shutil.copy(ROOT / SETTINGS, tmp_path / SETTINGS)
    edited_copy(ROOT / SCHEMATIC, (tmp_path / SCHEMATIC).parent, "XN4", wider)
    assert apply_patch(tmp_path).returncode != 0


# ----------------------------------------------------------------------
# lvs fault: the build script
# ----------------------------------------------------------------------

# stands in for the venv's Python, which would run the generator
FAKE_PYTHON = """#!/bin/sh
echo "$@" > build/arguments
mkdir -p build/gds
: > build/gds/oxa_fa13a_1.gds
"""


@pytest.fixture
def project(tmp_path):
    for path in (SCRIPT, SWAPPED, HALVES, SCHEMATIC, SETTINGS):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    python = tmp_path / "build" / "venv" / "bin" / "python"
    python.parent.mkdir(parents=True)
    python.write_text(FAKE_PYTHON)
    python.chmod(0o755)
    return tmp_path


def run_script(project):
    # from another folder, since signoff runs the build from a copy of the project
    return subprocess.run(["sh", str(project / SCRIPT)], cwd=project.parent, capture_output=True,
                          text=True)


def test_script_runs_the_generator_on_the_swapped_netlist(project):
    result = run_script(project)
    assert result.returncode == 0, result.stderr
    assert (project / "build" / "arguments").read_text().split() == [
        "-m", "oxadderdeck.generator", "--one", CELL, "--cells", "build/faults/cells", "--build", "build"]
    folder = project / "build" / "faults" / "cells" / CELL
    assert (folder / f"{CELL}.spice").read_text() == (ROOT / SWAPPED).read_text()
    assert (folder / f"{CELL}.toml").read_text() == settings_with_halves()
    assert (project / SCHEMATIC).read_text() == (ROOT / SCHEMATIC).read_text()
    assert (project / SETTINGS).read_text() == (ROOT / SETTINGS).read_text()


@pytest.mark.parametrize("missing", [SWAPPED, SETTINGS, HALVES, Path("build/venv/bin/python")])
def test_script_refuses_to_run_without_an_input(project, missing):
    (project / missing).unlink()
    result = run_script(project)
    assert result.returncode != 0
    assert f"{missing.as_posix()} is missing" in result.stderr
    assert not (project / "build" / "arguments").exists()
    assert not (project / "build" / "gds").exists()


def test_script_fails_when_the_generator_fails(project):
    (project / "build" / "venv" / "bin" / "python").write_text("#!/bin/sh\nexit 1\n")
    assert run_script(project).returncode != 0


def test_script_fails_when_the_generator_writes_no_layout_over_an_old_one(project):
    (project / "build" / "venv" / "bin" / "python").write_text("#!/bin/sh\nexit 0\n")
    (project / "build" / "gds").mkdir()
    (project / "build" / "gds" / f"{CELL}.gds").write_bytes(b"old")
    assert run_script(project).returncode != 0
    assert not (project / "build" / "gds" / f"{CELL}.gds").exists()
