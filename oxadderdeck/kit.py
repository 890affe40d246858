# ----------------------------------------------------------------------
# kit.py  kit paths, layers and rule values
# ----------------------------------------------------------------------

import json
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}


class KitError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise KitError(f"kit ihp-sg13g2 not found under PDK_ROOT ({root})")
    return path


def rule_table_path():
    return kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def design_rules(path=None):
    """Rule values of the kit's DRC table, keyed as in the table (Act_a, M1_b, ...)."""
    path = Path(path) if path else rule_table_path()
    try:
        table = json.loads(path.read_text())
        rules = table["drc_rules"]
    except FileNotFoundError:
        raise KitError(f"rule table not found: {path}") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"rule table unreadable: {path}: {error}") from None
    return rules


def device_table_path():
    return kit_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def minimum_widths(path=None):
    """Least device width of each MOS kind, um, from the kit's PCell parameters."""
    path = Path(path) if path else device_table_path()
    try:
        table = json.loads(path.read_text())["techParams"]
        values = {kind: table[f"{name}_minW"] for kind, name in (("n", "nmos"), ("p", "pmos"))}
    except FileNotFoundError:
        raise KitError(f"device table not found: {path}") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"device table unreadable: {path}: {error}") from None
    widths = {}
    for kind, text in values.items():
        match = re.fullmatch(r"([0-9]*\.?[0-9]+)u", str(text).strip())
        if not match:
            raise KitError(f"device table unreadable: {path}: minimum width {text!r} not understood")
        widths[kind] = float(match.group(1))
    return widths


def read_toml(path, what, error=None):
    error = error or KitError
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{what} not found: {path}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} unreadable: {path}: {problem}") from None


def template_rules(path=None):
    return read_toml(path or ROOT / "template/rules.toml", "template rules")
