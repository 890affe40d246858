# ----------------------------------------------------------------------
# make_cases.py  made-up build reports of the results tests
# ----------------------------------------------------------------------
# Writes the run, both and four cases beside it; run with python3 from any folder.

import json
from pathlib import Path

HERE    = Path(__file__).resolve().parent
WRITER  = "tests/cases/results/make_cases.py"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEWS   = (0.0186, 0.174, 0.6408, 1.263, 2.5074)
LOADS   = (0.001, 0.0234, 0.0648, 0.18, 0.3)

# cell: area, sites, outputs, leakage scale (pW), group holding the worst delay, and by corner the
# worst delay and its arc, the worst slew and its arc, and the internal energy (fJ)
CELLS = {
    "oxa_fa18a_1": (36.288, 10, ("S_N", "CO_N"), 1000.0, 0,
                    {"typ_1p20V_25C":   (2.0,   "A->S_N B&CI fall",   2.5,  "B->S_N A&CI fall",   90.0),
                     "slow_1p08V_125C": (4.0,   "A->S_N B&CI fall",   5.0,  "B->S_N A&CI fall",   120.0)}),
    "oxa_fa28_1":  (50.0,   14, ("S", "CO"),     500.0,  1,
                    {"typ_1p20V_25C":   (1.0,   "CI->CO !A&B rise",   1.25, "CI->S A&B fall",     60.0),
                     "slow_1p08V_125C": (2.5,   "CI->CO !A&B rise",   3.0,  "CI->S A&B fall",     70.0)}),
    "oxa_fa9b_1":  (30.0,   8,  ("S_N", "CO_N"), 300.0,  1,
                    {"typ_1p20V_25C":   (1.5,   "B->CO_N !A&CI rise", 1.75, "A->CO_N B&!CI fall", 81.0),
                     "slow_1p08V_125C": (3.2,   "B->CO_N !A&CI rise", 3.5,  "A->CO_N B&!CI fall", 96.0)}),
    "oxa_fa13a_1": (40.0,   11, ("S_N", "CO_N"), 700.0,  0,
                    {"typ_1p20V_25C":   (1.875, "CI->S_N A&B fall",   2.25, "B->S_N !A&CI rise",  99.0),
                     "slow_1p08V_125C": (4.375, "CI->S_N A&B fall",   4.5,  "B->S_N !A&CI rise",  108.0)}),
}
CASES = {"run":  ("oxa_fa18a_1",),
         "both": ("oxa_fa18a_1", "oxa_fa28_1"),
         "four": ("oxa_fa28_1", "oxa_fa18a_1", "oxa_fa9b_1", "oxa_fa13a_1")}

# timing and internal_power groups of every cell: related pin and when
GROUPS = (("A", "!B&!CI"), ("B", "A&CI"))
# share of the worst delay at the middle of cell_rise and cell_fall of the other groups
OTHERS = (0.5, 0.6, 0.7)
# share of the internal energy in rise_power and fall_power of each group
SHARES = ((0.4, 0.3), (0.2, 0.1))


def report(corner, names):
    cells = {}
    for name in names:
        area, _, _, scale, _, figures = CELLS[name]
        delay, arc, slew, slew_arc, _ = figures[corner]
        factor = 1 if corner == CORNERS[0] else 2
        cells[name] = {
            "area_um2": area,
            "middle": {"load_pf": LOADS[2], "slew_ns": SLEWS[2], "worst_delay_arc": arc,
                       "worst_delay_ns": delay, "worst_slew_arc": slew_arc, "worst_slew_ns": slew},
            "leakage": {f"{k:03b}": {"power_pw": scale * factor * (k + 1),
                                     "dc_power_pw": scale / 100 * (k + 1), "from": "000"}
                        for k in range(8)}}
    return {"cells": cells, "corner": corner, "generator": WRITER}


def rows(middle):
    """A 5 by 5 table that holds `middle` at its middle and larger values at its far corner."""
    values = [[middle * (0.15 + 0.4 * i + 0.35 * j) for j in range(5)] for i in range(5)]
    values[2][2] = middle
    return values


def lookup(name, template, middle, indent):
    pad = " " * indent
    body = [f'{pad}{name} ({template}) {{',
            f'{pad}  index_1 ("{", ".join(f"{v:g}" for v in SLEWS)}");',
            f'{pad}  index_2 ("{", ".join(f"{v:g}" for v in LOADS)}");',
            f'{pad}  values ( \\']
    table = rows(middle)
    for i, row in enumerate(table):
        end = ", \\" if i < len(table) - 1 else " \\"
        body.append(f'{pad}    "{", ".join(f"{v:.6g}" for v in row)}"{end}')
    return body + [f"{pad}  );", f"{pad}}}"]


def cell_group(corner, name):
    _, _, outputs, _, worst_group, figures = CELLS[name]
    delay, _, _, _, energy = figures[corner]
    lines = [f"  cell ({name}) {{", f"    area : {CELLS[name][0]:g};"]
    for pin in ("A", "B", "CI"):
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      capacitance : 0.01;", "    }"]
    function = "!(A^B^CI)" if outputs[0].endswith("_N") else "A^B^CI"
    lines += [f"    pin ({outputs[0]}) {{", "      direction : output;", f'      function : "{function}";']
    others = iter(OTHERS)
    for number, (related, when) in enumerate(GROUPS):
        lines += ["      timing () {", f'        related_pin : "{related}";', f'        when : "{when}";']
        for key in ("cell_rise", "cell_fall"):
            worst = number == worst_group and key == ("cell_rise" if worst_group == 0 else "cell_fall")
            lines += lookup(key, "delay_template_5x5", delay if worst else delay * next(others), 8)
        lines.append("      }")
    for (related, when), shares in zip(GROUPS, SHARES):
        lines += ["      internal_power () {", f'        related_pin : "{related}";',
                  f'        when : "{when}";']
        for key, share in zip(("rise_power", "fall_power"), shares):
            lines += lookup(key, "energy_template_5x5", energy * share / 1000, 8)
        lines.append("      }")
    return lines + ["    }", "  }"]


def liberty(case, corner, names):
    name = f"oxa_{corner}"
    index = [f'    index_1 ("{", ".join(f"{v:g}" for v in SLEWS)}");',
             f'    index_2 ("{", ".join(f"{v:g}" for v in LOADS)}");']
    lines = ["/*", f"  {case}/lib/{name}.lib  written by {WRITER};",
             "  made-up tables for the results tests (values are not from any kit)", "*/",
             f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
             '  time_unit : "1ns";', '  voltage_unit : "1V";',
             "  lu_table_template (delay_template_5x5) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", *index, "  }",
             "  power_lut_template (energy_template_5x5) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;", *index, "  }"]
    for cell in names:
        lines += cell_group(corner, cell)
    return "\n".join(lines + ["}"]) + "\n"


for case, names in CASES.items():
    for corner in CORNERS:
        folder = HERE / case / "char" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "report.json").write_text(json.dumps(report(corner, names), indent=1) + "\n")
        (HERE / case / "lib").mkdir(exist_ok=True)
        (HERE / case / "lib" / f"oxa_{corner}.lib").write_text(liberty(case, corner, names))
    (HERE / case / "generator").mkdir(exist_ok=True)
    for name in names:
        (HERE / case / "generator" / f"{name}.json").write_text(
            json.dumps({"cell": name, "sites": CELLS[name][1]}) + "\n")
