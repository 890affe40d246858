# ----------------------------------------------------------------------
# xor2.py  figures of oxa_xor2_1 and the kit's sg13g2_xor2_1
# ----------------------------------------------------------------------

import itertools
import re
from pathlib import Path

from ..characterise import CharacteriseError
from ..characterise.config import lef_area
from ..characterise.logic import parse_function
from ..liberty_reader import LibertyError, number_of, read_library, table_of, text_of
from . import StudyError
from .composition import EDGES, kit_lef, kit_liberty, read_liberty
from .drive import KIT_CELL

INPUTS   = ("A", "B")
OUTPUT   = "X"
FUNCTION = "A^B"
SITE     = "CoreSite"

# a Liberty prints six significant digits of the report's figure
SAME_RUN = 1e-5

# project's goals against the kit cell, which gate nothing
AREA_GOAL  = 0.60
DELAY_GOAL = 1.2


def states():
    """Levels of A and B in every state, A first."""
    return [dict(zip(INPUTS, levels)) for levels in itertools.product((0, 1), repeat=len(INPUTS))]


def state_key(state):
    return "".join(str(state[pin]) for pin in INPUTS)


def same_run(value, reported):
    return abs(value - reported) <= SAME_RUN * abs(reported)


# ----------------------------------------------------------------------
# kit LEF
# ----------------------------------------------------------------------

def kit_sites(name, lef=None):
    """Sites of a single-height kit cell: its LEF width over the width of the kit's CoreSite."""
    path = Path(lef or kit_lef())
    try:
        text = path.read_text()
        area = lef_area(path, name)
    except (OSError, CharacteriseError) as error:
        raise StudyError(str(error)) from None
    site = re.search(rf"^SITE\s+{SITE}\n(.*?)^END\s+{SITE}$", text, re.M | re.S)
    size = site and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", site.group(1), re.M)
    macro = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}$", text, re.M | re.S)
    cell = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise StudyError(f"{path}: no SITE {SITE} with a SIZE")
    width, height = float(cell.group(1)), float(cell.group(2))
    site_width, site_height = float(size.group(1)), float(size.group(2))
    count = width / site_width
    if abs(height - site_height) > 1e-6 or abs(count - round(count)) > 1e-6:
        raise StudyError(f"{path}: {name} is {width:g} by {height:g} um, which is not a whole number "
                         f"of {SITE} sites ({site_width:g} by {site_height:g} um)")
    return area, round(count)


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def liberty_figures(path, name, slew, load):
    """Worst delay and slew at the grid point, input capacitances, the rise plus fall energy of
    each input and side state, and the leakage of each state, from one cell of one Liberty."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no Liberty {path}")
    library = read_liberty(path)
    if name not in library.cells:
        raise StudyError(f"cell {name} is not in Liberty {library.path}")
    cell = library.cell(name)
    where = f"Liberty {library.path}, cell {name}"
    if sorted(cell.capacitance) != sorted(INPUTS) or list(cell.functions) != [OUTPUT]:
        raise StudyError(f"{where}: pins {sorted(cell.capacitance)} and {list(cell.functions)}, "
                         f"not the inputs {', '.join(INPUTS)} and the output {OUTPUT}")
    expected = parse_function(FUNCTION)
    for state in states():
        if cell.expressions[OUTPUT].value(state) != expected.value(state):
            raise StudyError(f"{where}: function {cell.functions[OUTPUT]!r} is not {FUNCTION}")
    group = library.cells[name]
    try:
        found = {"library": library.path,
                 "capacitance": {pin: {edge: cell.capacitance[pin][edge] for edge in EDGES}
                                 for pin in INPUTS},
                 **_worst(cell, slew, load),
                 "energy": _energies(group, library.templates, slew, load, where),
                 "leakage": _leakage(library, group, cell, where)}
    except LibertyError as error:
        raise StudyError(str(error)) from None
    return library, found


def _label(arc, edge):
    return f"{arc.related}->{arc.output}" + (f" {arc.when}" if arc.when else "") + f" {edge}"


def _worst(cell, slew, load):
    """Largest delay and slew over every timing group at the grid point; on a tie the group
    with a when, whose label says more."""
    delays, slews = [], []
    for arc in cell.arcs:
        for edge in EDGES:
            delays.append((arc.tables[f"cell_{edge}"].at(slew, load), bool(arc.when), _label(arc, edge)))
            slews.append((arc.tables[f"{edge}_transition"].at(slew, load), bool(arc.when), _label(arc, edge)))
    delay, slew_found = max(delays), max(slews)
    return {"delay": delay[0], "arc": delay[2], "slew": slew_found[0], "slew_arc": slew_found[2]}


def _side(when, pin, where):
    """Levels of the other inputs that a when names, each one literal."""
    try:
        condition = parse_function(when)
    except CharacteriseError as error:
        raise StudyError(f"{where}: when {when!r} is not understood ({error})") from None
    others = [name for name in INPUTS if name != pin]
    if condition.pins() != set(others):
        raise StudyError(f"{where}: when {when!r} does not name exactly the side pins {', '.join(others)}")
    holding = [levels for levels in itertools.product((0, 1), repeat=len(others))
               if condition.value(dict(zip(others, levels)))]
    if len(holding) != 1:
        raise StudyError(f"{where}: when {when!r} holds in {len(holding)} side states, not one")
    return holding[0]


def _energies(group, templates, slew, load, where):
    """Rise plus fall internal energy in fJ at the grid point of every conditional
    internal_power group, by input and side state. A group without when is left out, because
    the kit's repeats its larger conditional group."""
    found = {}
    for pin in group.get_groups("pin"):
        if text_of(pin, "direction", where) != "output":
            continue
        for count, power in enumerate(pin.get_groups("internal_power"), 1):
            arc = f"{where} internal_power group {count}"
            when = text_of(power, "when", arc, required=False)
            if when is None:
                continue
            related = text_of(power, "related_pin", arc)
            if related not in INPUTS:
                raise StudyError(f"{arc}: related_pin {related!r} is not an input")
            key = (related, _side(when, related, arc))
            if key in found:
                raise StudyError(f"{arc}: a second group of {related} when {when}")
            found[key] = 1000 * sum(table_of(power, table, templates, arc).at(slew, load)
                                    for table in ("rise_power", "fall_power"))
    wanted = {(pin, levels) for pin in INPUTS
              for levels in itertools.product((0, 1), repeat=len(INPUTS) - 1)}
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        raise StudyError(f"{where}: no conditional internal_power group for "
                         f"{', '.join(f'{pin} with side state {levels}' for pin, levels in missing)}")
    return found


def _leakage(library, group, cell, where):
    """Leakage in pW of each state, from the leakage_power group whose when holds there."""
    top_unit = text_of(read_library(library.path), "leakage_power_unit", f"Liberty {library.path}")
    if top_unit != "1pW":
        raise StudyError(f"Liberty {library.path}: leakage_power_unit {top_unit!r}, expected 1pW")
    found = {}
    for count, entry in enumerate(group.get_groups("leakage_power"), 1):
        arc = f"{where} leakage_power group {count}"
        when = text_of(entry, "when", arc)
        value = number_of(entry, "value", arc)
        try:
            condition = parse_function(when)
        except CharacteriseError as error:
            raise StudyError(f"{arc}: when {when!r} is not understood ({error})") from None
        unknown = condition.pins() - set(INPUTS) - {OUTPUT}
        if unknown:
            raise StudyError(f"{arc}: when {when!r} names {sorted(unknown)}")
        holding = [state for state in states()
                   if condition.value({**state, OUTPUT: cell.expressions[OUTPUT].value(state)})]
        if len(holding) != 1:
            raise StudyError(f"{arc}: when {when!r} holds in {len(holding)} states, not one")
        key = state_key(holding[0])
        if key in found:
            raise StudyError(f"{arc}: a second leakage_power group of state {key}")
        found[key] = value
    missing = [state_key(state) for state in states() if state_key(state) not in found]
    if missing:
        raise StudyError(f"{where}: no leakage_power group of the states {', '.join(missing)}")
    return found


def kit_figures(corner, slew, load):
    return liberty_figures(kit_liberty(corner), KIT_CELL, slew, load)


# ----------------------------------------------------------------------
# one run
# ----------------------------------------------------------------------

def check_same_run(found, reported, where):
    """The Liberty's worst delay and slew and its leakage must be the report's figures."""
    for key in ("delay", "slew"):
        if not same_run(found[key], reported[key]):
            raise StudyError(f"{where}: worst {key} at the grid point is {found[key]:.6g} ns, where the "
                             f"report gives {reported[key]:.6g} ns, so the two are not from one run")
    for key, (transient, _) in sorted(reported["leakage"].items()):
        if not same_run(found["leakage"][key], transient):
            raise StudyError(f"{where}: leakage of state {key} is {found['leakage'][key]:.6g} pW, where "
                             f"the report gives {transient:.6g} pW, so the two are not from one run")
