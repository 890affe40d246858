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
         "four": ("oxa_fa28_1", "oxa_fa18a_1", "oxa_fa9b_1", "oxa_fa13a_1"),
         "xor":  ("oxa_fa28_1", "oxa_fa18a_1", "oxa_fa9b_1", "oxa_fa13a_1", "oxa_xor2_1")}

# oxa_xor2_1: area, sites, capacitance of A and B (rise, fall) in pF, and by corner the scale of
# every delay, slew and energy. Each table is linear in slew and load, so that its bilinear
# value anywhere is the formula's: delay = scale * (base + 0.5 slew + 4 load), slew = scale *
# (0.02 + 0.3 slew + 5 load); rise and fall energies are flat.
XOR        = "oxa_xor2_1"
XOR_AREA   = 9.072
XOR_SITES  = 5
XOR_PINS   = {"A": (0.008, 0.006), "B": (0.012, 0.010)}
XOR_SCALE  = {"typ_1p20V_25C": 1.0, "slow_1p08V_125C": 2.0}
# pin, side level: sense, base of cell_rise and cell_fall (ns), rise_power and fall_power (pJ)
XOR_ARCS   = {("A", 0): ("positive_unate", 0.10, 0.08, 0.004, 0.003),
              ("A", 1): ("negative_unate", 0.12, 0.09, 0.005, 0.006),
              ("B", 0): ("positive_unate", 0.14, 0.11, 0.007, 0.002),
              ("B", 1): ("negative_unate", 0.16, 0.13, 0.001, 0.008)}
# state A B: transient and DC leakage (pW) at typ; slow has three times each
XOR_LEAKAGE = {"00": (500.0, 50.0), "01": (20000.0, 60.0), "10": (700.0, 70.0), "11": (80000.0, 80.0)}

# bench figures (ns) of each arc, by cell: delay, driver delay, pin slew; every input slew is
# 0.174 ns and both loads 10 fF
BENCH_ARCS = [(pin, other, level, edge) for pin, other in (("A", "B"), ("B", "A"))
              for level in (0, 1) for edge in ("rise", "fall")]
BENCH = {
    "sg13g2_xor2_1": [(0.2234, 0.0794, 0.0617), (0.2041, 0.0762, 0.0536), (0.2004, 0.0755, 0.0543),
                      (0.1797, 0.0796, 0.0630), (0.2224, 0.0788, 0.0631), (0.1900, 0.0726, 0.0506),
                      (0.1887, 0.0742, 0.0513), (0.1689, 0.0754, 0.0576)],
    XOR:             [(0.2500, 0.0850, 0.0700), (0.2100, 0.0700, 0.0520), (0.2600, 0.0720, 0.0530),
                      (0.2300, 0.0860, 0.0690), (0.3000, 0.1000, 0.0800), (0.2600, 0.0800, 0.0600),
                      (0.2400, 0.0780, 0.0580), (0.3200, 0.1050, 0.0850)],
}

# timing and internal_power groups of every cell: related pin and when
GROUPS = (("A", "!B&!CI"), ("B", "A&CI"))
# share of the worst delay at the middle of cell_rise and cell_fall of the other groups
OTHERS = (0.5, 0.6, 0.7)
# share of the internal energy in rise_power and fall_power of each group
SHARES = ((0.4, 0.3), (0.2, 0.1))


def report(corner, names):
    cells = {}
    for name in names:
        if name == XOR:
            continue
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
    if XOR in names:
        cells[XOR] = xor_report(corner)
    return {"cells": cells, "corner": corner, "generator": WRITER}


def xor_delay(corner, base, slew, load):
    return float(f"{XOR_SCALE[corner] * (base + 0.5 * slew + 4 * load):.6g}")


def xor_slew(corner, slew, load):
    return float(f"{XOR_SCALE[corner] * (0.02 + 0.3 * slew + 5 * load):.6g}")


def xor_report(corner):
    """Report entry of oxa_xor2_1; its inputs are given B first, as a netlist could order them."""
    factor = 1 if corner == CORNERS[0] else 3
    delays = [(xor_delay(corner, base, SLEWS[2], LOADS[2]), f"{pin}->X {'!' if not level else ''}"
               f"{'B' if pin == 'A' else 'A'} {edge}")
              for (pin, level), (_, rise, fall, _, _) in XOR_ARCS.items()
              for base, edge in ((rise, "rise"), (fall, "fall"))]
    delay, arc = max(delays)
    return {"area_um2": XOR_AREA, "inputs": ["B", "A"],
            "middle": {"load_pf": LOADS[2], "slew_ns": SLEWS[2], "worst_delay_arc": arc,
                       "worst_delay_ns": delay, "worst_slew_arc": "A->X !B rise",
                       "worst_slew_ns": xor_slew(corner, SLEWS[2], LOADS[2])},
            "leakage": {state[1] + state[0]: {"power_pw": factor * transient, "dc_power_pw": factor * dc,
                                              "from": "00"}
                        for state, (transient, dc) in XOR_LEAKAGE.items()}}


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


def table(name, template, value, indent):
    """A 5 by 5 table of value(slew, load) at every index point."""
    pad = " " * indent
    body = [f'{pad}{name} ({template}) {{',
            f'{pad}  index_1 ("{", ".join(f"{v:g}" for v in SLEWS)}");',
            f'{pad}  index_2 ("{", ".join(f"{v:g}" for v in LOADS)}");',
            f'{pad}  values ( \\']
    for i, slew in enumerate(SLEWS):
        end = ", \\" if i < len(SLEWS) - 1 else " \\"
        body.append(f'{pad}    "{", ".join(f"{value(slew, load):.6g}" for load in LOADS)}"{end}')
    return body + [f"{pad}  );", f"{pad}}}"]


def xor_group(corner):
    lines = [f"  cell ({XOR}) {{", f"    area : {XOR_AREA:g};"]
    factor = 1 if corner == CORNERS[0] else 3
    for state, (transient, _) in XOR_LEAKAGE.items():
        when = "&".join(pin if level == "1" else f"!{pin}" for pin, level in zip("AB", state))
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {factor * transient:g};",
                  "    }"]
    for pin, (rise, fall) in XOR_PINS.items():
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {max(rise, fall):g};", f"      rise_capacitance : {rise:g};",
                  f"      fall_capacitance : {fall:g};", "    }"]
    lines += ["    pin (X) {", "      direction : output;", '      function : "(A^B)";']
    for (pin, level), (sense, rise, fall, _, _) in XOR_ARCS.items():
        other = "B" if pin == "A" else "A"
        lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};",
                  f'        when : "{other if level else "!" + other}";']
        for key, base in (("cell_rise", rise), ("cell_fall", fall)):
            lines += table(key, "delay_template_5x5",
                           lambda slew, load, base=base: xor_delay(corner, base, slew, load), 8)
        for key in ("rise_transition", "fall_transition"):
            lines += table(key, "delay_template_5x5", lambda slew, load: xor_slew(corner, slew, load), 8)
        lines.append("      }")
    for (pin, level), (_, _, _, rise_power, fall_power) in XOR_ARCS.items():
        other = "B" if pin == "A" else "A"
        lines += ["      internal_power () {", f'        related_pin : "{pin}";',
                  f'        when : "{other if level else "!" + other}";']
        for key, energy in (("rise_power", rise_power), ("fall_power", fall_power)):
            lines += table(key, "energy_template_5x5",
                           lambda slew, load, energy=energy: XOR_SCALE[corner] * energy, 8)
        lines.append("      }")
    return lines + ["    }", "  }"]


def bench_log(cell):
    lines = ["corner = typ_1p20V_25C", "load_a_pf = 0.01", "load_b_pf = 0.01"]
    for (pin, other, level, edge), (delay, driver, slew) in zip(BENCH_ARCS, BENCH[cell]):
        name = f"{pin.lower()}_{other.lower()}{level}_x_{edge}"
        lines += [f"delay_{name}_ns = {delay:g}", f"driver_{name}_ns = {driver:g}",
                  f"slew_{name}_ns = {slew:g}", f"input_{name}_ns = 0.174"]
    return "\n".join(lines + ["bench complete"]) + "\n"


def liberty(case, corner, names):
    name = f"oxa_{corner}"
    index = [f'    index_1 ("{", ".join(f"{v:g}" for v in SLEWS)}");',
             f'    index_2 ("{", ".join(f"{v:g}" for v in LOADS)}");']
    lines = ["/*", f"  {case}/lib/{name}.lib  written by {WRITER};",
             "  made-up tables for the results tests (values are not from any kit)", "*/",
             f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  leakage_power_unit : "1pW";',
             *[f"  {stem}_{edge} : {value};" for stem, value in
               (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))
               for edge in ("rise", "fall")],
             "  lu_table_template (delay_template_5x5) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", *index, "  }",
             "  power_lut_template (energy_template_5x5) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;", *index, "  }"]
    for cell in names:
        lines += xor_group(corner) if cell == XOR else cell_group(corner, cell)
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
            json.dumps({"cell": name, "sites": XOR_SITES if name == XOR else CELLS[name][1]}) + "\n")
    if XOR in names:
        for cell in BENCH:
            folder = HERE / case / "drive" / cell / "typ_1p20V_25C"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "xor2_drive.log").write_text(bench_log(cell))
