# ----------------------------------------------------------------------
# verilog.py  Verilog cell models written from the typical Liberty
# ----------------------------------------------------------------------

from pathlib import Path

from ..liberty_reader import LibertyError, name_of, read_library, table_of, templates_of, text_of
from . import CharacteriseError
from .logic import NAME, parse_function
from .logic import tokens as logic_tokens

RULE       = "// " + "-" * 70
TABLE_SIZE = (5, 5)


# ----------------------------------------------------------------------
# Liberty expressions
# ----------------------------------------------------------------------

def _function(function):
    expression = parse_function(function)
    return expression.verilog(), sorted(expression.pins())


def verilog_function(function):
    """Verilog expression, fully parenthesised, of a quote-stripped Liberty function."""
    return _function(function)[0]


def _condition(when):
    tokens = logic_tokens(when, "when")
    terms, names, at = [], [], 0
    while True:
        negated = at < len(tokens) and tokens[at] == "!"
        if negated:
            at += 1
        name = tokens[at] if at < len(tokens) else None
        if name is None or not NAME.fullmatch(name):
            raise CharacteriseError(f"when {when!r}: expected a pin name but found {name!r} "
                                    "(only !, & and pin names are accepted)")
        if name in names:
            raise CharacteriseError(f"when {when!r}: pin {name} appears twice")
        names.append(name)
        terms.append(f"{name} == 1'b{0 if negated else 1}")
        at += 1
        if at == len(tokens):
            return "(" + " && ".join(terms) + ")", names
        if tokens[at] != "&":
            raise CharacteriseError(f"when {when!r}: {tokens[at]!r} not accepted "
                                    "(only !, & and pin names are accepted)")
        at += 1


def verilog_condition(when):
    """Verilog condition of a Liberty when made of !, & and pin names."""
    return _condition(when)[0]


# ----------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------

def _middle(timing, key, templates, where):
    """Value at the middle point of table `key` and the table's size."""
    table = table_of(timing, key, templates, where)
    value = table.middle()
    text = format(value, ".3f")
    if not float(text) > 0:
        raise CharacteriseError(f"{table.where}: middle value {value!r} ns gives the path delay {text}")
    return text, table.size


# ----------------------------------------------------------------------
# cells
# ----------------------------------------------------------------------

def _arc(timing, number, cell, output, inputs, templates, sizes):
    where = f"cell {cell}, pin {output}, timing group {number}"
    related = text_of(timing, "related_pin", where)
    when = text_of(timing, "when", where, required=False)
    where += f" (related_pin {related}" + (f", when {when}" if when is not None else "") + ")"
    if related not in inputs:
        raise CharacteriseError(f"{where}: related_pin {related!r} is not an input pin")
    kind = text_of(timing, "timing_type", where, required=False)
    if kind not in (None, "combinational"):
        raise CharacteriseError(f"{where}: timing_type {kind} is not combinational")
    condition = ""
    if when is not None:
        try:
            condition, names = _condition(when)
        except CharacteriseError as error:
            raise CharacteriseError(f"{where}: {error}") from None
        for name in names:
            if name not in inputs:
                raise CharacteriseError(f"{where}: when names {name}, which is not an input pin")
        sdf = text_of(timing, "sdf_cond", where, required=False)
        if sdf is not None and "".join(sdf.split()) != "".join(condition.split()):
            raise CharacteriseError(f"{where}: sdf_cond {sdf!r} is not the when condition {condition!r}")
    rise, size_rise = _middle(timing, "cell_rise", templates, where)
    fall, size_fall = _middle(timing, "cell_fall", templates, where)
    sizes.update((size_rise, size_fall))
    prefix = f"if {condition} " if condition else ""
    return related, condition, f"{prefix}({related} => {output}) = ({rise}, {fall});"


def _cell(cell, templates, sizes):
    name = name_of(cell, "library")
    where = f"cell {name}"
    pins = []
    for group in cell.groups:
        if group.group_name in ("bus", "bundle"):
            raise CharacteriseError(f"{where}: {group.group_name} groups are not supported")
        if group.group_name != "pin":
            continue
        pin = name_of(group, where)
        if pin in (p for p, _, _ in pins):
            raise CharacteriseError(f"{where}: pin {pin} is given twice")
        direction = text_of(group, "direction", f"{where}, pin {pin}")
        if direction not in ("input", "output"):
            raise CharacteriseError(f"{where}, pin {pin}: direction {direction} is not supported")
        pins.append((pin, direction, group))
    inputs = [pin for pin, direction, _ in pins if direction == "input"]
    outputs = [(pin, group) for pin, direction, group in pins if direction == "output"]
    if not outputs:
        raise CharacteriseError(f"{where}: no output pin")
    for pin, direction, group in pins:
        if direction == "input" and group.get_groups("timing"):
            raise CharacteriseError(f"{where}, pin {pin}: timing groups on an input are not supported")
    assigns, paths = [], []
    for pin, group in outputs:
        function = text_of(group, "function", f"{where}, pin {pin}")
        try:
            expression, names = _function(function)
        except CharacteriseError as error:
            raise CharacteriseError(f"{where}, pin {pin}: {error}") from None
        for used in names:
            if used not in inputs:
                raise CharacteriseError(f"{where}, pin {pin}: function names {used}, which is not an input pin")
        assigns.append((pin, expression))
        timings = group.get_groups("timing")
        if not timings:
            raise CharacteriseError(f"{where}, pin {pin}: no timing group")
        related_pins, seen = set(), set()
        for number, timing in enumerate(timings, 1):
            related, condition, line = _arc(timing, number, name, pin, inputs, templates, sizes)
            if (related, condition) in seen:
                raise CharacteriseError(f"{where}, pin {pin}, timing group {number}: a second path from "
                                        f"{related}" + (f" under {condition}" if condition else ""))
            seen.add((related, condition))
            related_pins.add(related)
            paths.append(line)
        for used in names:
            if used not in related_pins:
                raise CharacteriseError(f"{where}, pin {pin}: function uses {used}, "
                                        f"but no timing group has related_pin {used}")
    width = max(len(pin) for pin, _ in assigns)
    lines = ["`celldefine",
             f"module {name} ({', '.join(pin for pin, _, _ in pins)});"]
    if inputs:
        lines.append(f"    input  {', '.join(inputs)};")
    lines += [f"    output {', '.join(pin for pin, _ in outputs)};", ""]
    lines += [f"    assign {pin:<{width}} = {expression};" for pin, expression in assigns]
    lines += ["", "    specify"]
    lines += [f"        {path}" for path in paths]
    lines += ["    endspecify", "endmodule", "`endcelldefine"]
    return name, lines


# ----------------------------------------------------------------------
# file
# ----------------------------------------------------------------------

def write_verilog(liberty_path, verilog_path):
    """Write one Verilog module for each cell of the Liberty, in the Liberty's order."""
    liberty_path, verilog_path = Path(liberty_path), Path(verilog_path)
    modules, names, sizes = [], set(), set()
    try:
        library = read_library(liberty_path)
        templates = templates_of(library, f"Liberty {liberty_path}")
        cells = library.get_groups("cell")
        if not cells:
            raise CharacteriseError(f"Liberty {liberty_path}: no cell")
        for cell in cells:
            name, lines = _cell(cell, templates, sizes)
            if name in names:
                raise CharacteriseError(f"cell {name} is given twice")
            names.add(name)
            modules.append("\n".join(lines))
    except LibertyError as error:
        raise CharacteriseError(str(error)) from None
    if sizes == {TABLE_SIZE}:
        points = "(input slew index_1[2], load index_2[2]), in ns."
    else:
        points = "(input slew index_1[n//2], load index_2[m//2] of an n by m table), in ns."
    header = [RULE,
              f"// {verilog_path.name}  cell models, generated from the typical Liberty",
              RULE,
              f"// Generated by oxadderdeck.characterise.verilog from {liberty_path.name}; do not edit.",
              "// Path delays are cell_rise and cell_fall at the middle point of each table",
              f"// {points}",
              "",
              "`timescale 1ns/1ps",
              ""]
    text = "\n".join(header) + "\n" + "\n\n".join(modules) + "\n"
    try:
        verilog_path.parent.mkdir(parents=True, exist_ok=True)
        verilog_path.write_text(text, encoding="ascii")
    except OSError as error:
        raise CharacteriseError(f"Verilog {verilog_path} cannot be written: {error}") from None
