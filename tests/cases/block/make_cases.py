#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_cases.py  small blocks and netlists of the block check tests
# ----------------------------------------------------------------------
# Writes the .def, .v and .lef cases beside it; run with python3 from any folder.

from pathlib import Path

HERE = Path(__file__).resolve().parent

# ----------------------------------------------------------------------
# floorplan (nm)
# ----------------------------------------------------------------------

SITE_WIDTH = 480
ROW_HEIGHT = 3780
COLUMNS    = 40
ROWS       = 6
RAIL_WIDTH = 440
ADDER      = 4800
WIDTH      = COLUMNS * SITE_WIDTH
HEIGHT     = ROWS * ROW_HEIGHT

# name, master, x, y, DEF orientation (N R0, FS MX, FN MY, S R180, None unplaced)
# u_bit2 straddles the joint of a rail drawn in two pieces, and u_bit3 ends at the rails' end.
PLACED = [
    ("u_bit0", "oxa_fa18a_1",  0,                       0,              "N"),
    ("u_bit1", "oxa_fa18a_1",  ADDER,                   0,              "FS"),
    ("u_bit2", "oxa_fa18a_1",  WIDTH // 2 - ADDER // 2, 2 * ROW_HEIGHT, "FN"),
    ("u_bit3", "oxa_fa18a_1",  WIDTH - ADDER,           4 * ROW_HEIGHT, "S"),
    ("u_inv0", "sg13g2_inv_1", WIDTH - ADDER,           ROW_HEIGHT,     "FS"),
]

# oxa_case_dh, 7.2 um wide, on the rails beside u_bit3 and one row off
WIDE     = ("u_wide", "oxa_case_dh", 0, 4 * ROW_HEIGHT, "N")
WIDE_OFF = ("u_wide", "oxa_case_dh", 0, 3 * ROW_HEIGHT, "N")

CASE_CELLS = """\
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_dh
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleHeightSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0 7.34 0.96 7.78 ;
    END
  END VSS
END case_dh

MACRO oxa_case_dh
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleHeightSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.2 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0 7.34 7.2 7.78 ;
    END
  END VSS
END oxa_case_dh

END LIBRARY
"""

NETLIST = """\
module case_adder (a, b, ci, s_n, co);
  input  [3:0] a, b;
  input        ci;
  output [3:0] s_n;
  output       co;
  wire   [4:1] c_n;

  // carry chain
  oxa_fa18a_1 u_bit0 (.A(a[0]), .B(b[0]), .CI(ci),     .S_N(s_n[0]), .CO_N(c_n[1]));
  oxa_fa18a_1 u_bit1 (.A(a[1]), .B(b[1]), .CI(c_n[1]), .S_N(s_n[1]), .CO_N(c_n[2]));
  oxa_fa18a_1 u_bit2 (.A(a[2]), .B(b[2]), .CI(c_n[2]), .S_N(s_n[2]), .CO_N(c_n[3]));
  oxa_fa18a_1 u_bit3 (.A(a[3]), .B(b[3]), .CI(c_n[3]), .S_N(s_n[3]), .CO_N(c_n[4]));

  sg13g2_inv_1 u_inv0 (.A(c_n[4]), .Y(co));
endmodule
"""

# a second oxa master beside the adders
NETLIST_TWO = NETLIST.replace("endmodule\n", "  oxa_case_dh u_wide ();\nendmodule\n")

NO_OXA = """\
module case_buffer (a, y);
  input  a;
  output y;
  wire   a_n;

  sg13g2_inv_1 u_inv0 (.A(a), .Y(a_n));
  sg13g2_inv_1 u_inv1 (.A(a_n), .Y(y));
endmodule
"""


# ----------------------------------------------------------------------
# DEF
# ----------------------------------------------------------------------

def rails(ground_even=True, short=None, raised=None, stray=None):
    """Metal1 followpins on every row boundary. The rail named by short (net, y) stops one site
    before the right end, the one named by raised (net, y, dy) is drawn dy higher, stray
    (net, x0, y, x1) adds a piece of rail, and the VSS rail two rows up is drawn in two pieces
    that meet."""
    wires = {"VSS": [], "VDD": []}
    for k in range(ROWS + 1):
        y   = k * ROW_HEIGHT
        net = "VSS" if (k % 2 == 0) == ground_even else "VDD"
        end = WIDTH - SITE_WIDTH if short == (net, y) else WIDTH
        if raised is not None and raised[:2] == (net, y):
            y += raised[2]
        if ground_even and k == 2:
            wires[net] += [(0, y, WIDTH // 2), (WIDTH // 2, y, end)]
        else:
            wires[net].append((0, y, end))
    if stray is not None:
        wires[stray[0]].append(stray[1:])
    return wires


def special_nets(wires):
    lines = [f"SPECIALNETS {len(wires)} ;"]
    for net, use in (("VSS", "GROUND"), ("VDD", "POWER")):
        shapes = [f"Metal1 {RAIL_WIDTH} + SHAPE FOLLOWPIN ( {x0} {y} ) ( {x1} {y} )" for x0, y, x1 in wires[net]]
        lines.append(f"  - {net} ( * {net} ) + USE {use}")
        lines.append(f"    + ROUTED {shapes[0]}")
        lines += [f"      NEW {shape}" for shape in shapes[1:]]
        lines[-1] += " ;"
    lines.append("END SPECIALNETS")
    return lines


def block(name, placed, wires=None):
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {name} ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {WIDTH} {HEIGHT} ) ;",
    ]
    for k in range(ROWS):
        orient = "N" if k % 2 == 0 else "FS"
        lines.append(f"ROW ROW_{k} CoreSite 0 {k * ROW_HEIGHT} {orient} DO {COLUMNS} BY 1 STEP {SITE_WIDTH} 0 ;")
    lines.append(f"COMPONENTS {len(placed)} ;")
    for instance, master, x, y, orient in placed:
        if orient is None:
            lines.append(f"  - {instance} {master} + UNPLACED ;")
        else:
            lines.append(f"  - {instance} {master} + PLACED ( {x} {y} ) {orient} ;")
    lines.append("END COMPONENTS")
    if wires is not None:
        lines += special_nets(wires)
    lines.append("END DESIGN")
    return "\n".join(lines) + "\n"


def moved(name, **change):
    fields = ("instance", "master", "x", "y", "orient")
    out = []
    for entry in PLACED:
        if entry[0] == name:
            entry = tuple(change.get(field, value) for field, value in zip(fields, entry))
        out.append(entry)
    return out


def without(name):
    return [entry for entry in PLACED if entry[0] != name]


# ----------------------------------------------------------------------
# site offsets (nm)
# ----------------------------------------------------------------------

OFFSET_COLUMNS = 100
STRAP_PITCH    = 3 * SITE_WIDTH
STRAP_WIDTH    = 400
STRAP_FIRST    = 720
DOUBLE_HEIGHT  = 2 * ROW_HEIGHT

# Each master takes the three site offsets from the straps in both mirror images, the adders in
# the lower double-height row at 10-site steps and oxa_case_dh in the upper one at 16-site steps.
OFFSET_CELLS = [
    (f"u_offset{k:03d}", "oxa_fa18a_1", site * SITE_WIDTH, 0, orient)
    for k, (site, orient) in enumerate([(0, "N"), (10, "N"), (20, "N"), (30, "FN"), (40, "FN"), (50, "FN")])
] + [
    (f"u_wide_offset{k:03d}", "oxa_case_dh", site * SITE_WIDTH, DOUBLE_HEIGHT, orient)
    for k, (site, orient) in enumerate([(0, "N"), (16, "N"), (32, "N"), (48, "FN"), (64, "FN"), (80, "FN")])
]


def offset_block(name, placed, straps=4):
    width = OFFSET_COLUMNS * SITE_WIDTH
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {name} ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {width} {2 * DOUBLE_HEIGHT} ) ;",
    ]
    for k in range(2):
        lines.append(f"ROW DH_{k} DoubleHeightSite 0 {k * DOUBLE_HEIGHT} N DO {OFFSET_COLUMNS} BY 1 "
                     f"STEP {SITE_WIDTH} 0 ;")
    lines.append(f"COMPONENTS {len(placed)} ;")
    lines += [f"  - {instance} {master} + PLACED ( {x} {y} ) {orient} ;" for instance, master, x, y, orient in placed]
    lines.append("END COMPONENTS")
    if straps:
        shapes = [f"TopMetal1 {STRAP_WIDTH} + SHAPE STRIPE ( {STRAP_FIRST + k * STRAP_PITCH} 0 ) "
                  f"( {STRAP_FIRST + k * STRAP_PITCH} {2 * DOUBLE_HEIGHT} )" for k in range(straps)]
        lines += ["SPECIALNETS 1 ;", "  - VDD ( * VDD ) + USE POWER", f"    + ROUTED {shapes[0]}"]
        lines += [f"      NEW {shape}" for shape in shapes[1:]]
        lines[-1] += " ;"
        lines.append("END SPECIALNETS")
    lines.append("END DESIGN")
    return "\n".join(lines) + "\n"


def offsets_without(name):
    return [entry for entry in OFFSET_CELLS if entry[0] != name]


# ----------------------------------------------------------------------
# adder folders of the netlist generator
# ----------------------------------------------------------------------

SUM   = "A^B^CI"
CARRY = "(A&B)|(A&CI)|(B&CI)"

# name: .subckt ports (None for no schematic), outputs, functions (None for no settings, a
# string for garbled settings)
ADDER_FOLDERS = {
    "oxa_half_1":        ("A B S CO VDD VSS", ["S", "CO"], {"S": "A^B", "CO": "A&B"}),
    "oxa_andor_1":       ("A B CI S CO VDD VSS", ["S", "CO"], {"S": SUM, "CO": "(A&B)|CI"}),
    "oxa_twosums_1":     ("A B CI S CO VDD VSS", ["S", "CO"], {"S": SUM, "CO": f"!({SUM})"}),
    "oxa_mixed_1":       ("A B CI S CO VDD VSS", ["S", "CO"], {"S": SUM, "CO": f"!({CARRY})"}),
    "oxa_garbled_1":     ("A B CI S CO VDD VSS", ["S", "CO"], {"S": "A^^B^CI", "CO": CARRY}),
    "oxa_stranger_1":    ("A B CI S CO VDD VSS", ["S", "CO"], {"S": SUM, "CO": "(A&B)|(A&D)|(B&CI)"}),
    "oxa_unported_1":    ("A B CI S VDD VSS", ["S", "CO"], {"S": SUM, "CO": CARRY}),
    "oxa_unfunction_1":  ("A B CI S CO VDD VSS", ["S", "CO"], {"S": SUM}),
    "oxa_noschematic_1": (None, ["S", "CO"], {"S": SUM, "CO": CARRY}),
    "oxa_badsettings_1": ("A B CI S CO VDD VSS", ["S", "CO"], "outputs = [\"S\", \"CO\"\n"),
    "oxa_nosettings_1":  ("A B CI S CO VDD VSS", ["S", "CO"], None),
    "oxa_unnamed_1":     ("A B CI S CO VDD VSS", ["S", "CO"], {"S": SUM, "CO": CARRY}),
}


def adder_folder(name, ports, outputs, functions):
    banner = "-" * 70
    files  = {}
    if ports is not None:
        subckt = "oxa_other_1" if name == "oxa_unnamed_1" else name
        files[f"{name}.spice"] = (f"* {banner}\n* {name}.spice  case of the block netlist generator\n* {banner}\n\n"
                                  f".subckt {subckt} {ports}\n.ends\n")
    if isinstance(functions, str):
        files[f"{name}.toml"] = functions
    elif functions is not None:
        quoted = ", ".join(f'"{output}"' for output in outputs)
        rows   = "".join(f'{output:<3}= "{text}"\n' for output, text in functions.items())
        files[f"{name}.toml"] = (f"# {banner}\n# {name}.toml  case of the block netlist generator\n# {banner}\n\n"
                                 f"outputs = [{quoted}]\n\n[function]\n{rows}")
    return files


# ----------------------------------------------------------------------
# cases
# ----------------------------------------------------------------------

def main():
    top_rail  = ROWS * ROW_HEIGHT
    upper_vdd = top_rail - ROW_HEIGHT
    other     = ("u_other", "case_dh", 0, 3 * ROW_HEIGHT, "N")
    kit_only  = [entry for entry in PLACED if entry[0] == "u_inv0"]
    stray     = ("VDD", ADDER - 2 * SITE_WIDTH, 0, ADDER - SITE_WIDTH)

    cases = {
        "rails_correct.def":    block("rails_correct", PLACED, rails()),
        "rails_shifted.def":    block("rails_shifted", moved("u_bit3", y=3 * ROW_HEIGHT), rails()),
        "rails_swapped.def":    block("rails_swapped", PLACED, rails(ground_even=False)),
        "rails_short_vss.def":  block("rails_short_vss", PLACED, rails(short=("VSS", top_rail))),
        "rails_short_vdd.def":  block("rails_short_vdd", PLACED, rails(short=("VDD", upper_vdd))),
        "rails_edge_vdd.def":   block("rails_edge_vdd", PLACED, rails(raised=("VDD", upper_vdd, RAIL_WIDTH // 2))),
        "rails_near_vdd.def":   block("rails_near_vdd", PLACED, rails(raised=("VDD", upper_vdd, RAIL_WIDTH // 2 - 5))),
        "rails_both.def":       block("rails_both", PLACED, rails(stray=stray)),
        "rails_rotated.def":    block("rails_rotated", moved("u_bit0", orient="W"), rails()),
        "rails_unplaced.def":   block("rails_unplaced", moved("u_bit1", orient=None), rails()),
        "rails_by_site.def":    block("rails_by_site", PLACED + [other], rails()),
        "rails_none.def":       block("rails_none", PLACED),
        "rails_no_double.def":  block("rails_no_double", kit_only, rails()),
        "kept_missing.def":     block("kept_missing", without("u_bit1"), rails()),
        "kept_master.def":      block("kept_master", moved("u_bit2", master="sg13g2_xor2_1"), rails()),
        "kept_kit_missing.def": block("kept_kit_missing", without("u_inv0"), rails()),
        "kept_escaped.def":     block("kept_escaped", moved("u_bit1", instance="u_bit\\[1\\]"), rails()),
        "rails_two.def":        block("rails_two", PLACED + [WIDE], rails()),
        "rails_two_shifted.def": block("rails_two_shifted", moved("u_bit3", y=3 * ROW_HEIGHT) + [WIDE], rails()),
        "rails_two_wide_off.def": block("rails_two_wide_off", PLACED + [WIDE_OFF], rails()),
        "kept_two_missing.def": block("kept_two_missing", without("u_bit1") + [WIDE], rails()),
        "kept_two_master.def":  block("kept_two_master", PLACED + [WIDE[:1] + ("oxa_fa18a_1",) + WIDE[2:]], rails()),
        "kept_two_swapped.def": block("kept_two_swapped", moved("u_bit2", master="oxa_case_dh") + [WIDE], rails()),
        "offsets_both.def":     offset_block("offsets_both", OFFSET_CELLS),
        "offsets_short_adder.def": offset_block("offsets_short_adder", offsets_without("u_offset004")),
        "offsets_short_wide.def":  offset_block("offsets_short_wide", offsets_without("u_wide_offset001")),
        "offsets_one_strap.def":   offset_block("offsets_one_strap", OFFSET_CELLS, straps=1),
        "offsets_no_cell.def":     offset_block("offsets_no_cell", []),
        "case_cells.lef":       CASE_CELLS,
        "top.v":                NETLIST,
        "top_no_oxa.v":         NO_OXA,
        "top_escaped.v":        NETLIST.replace("u_bit1 ", "\\u_bit[1]  "),
        "top_two.v":            NETLIST_TWO,
        "top_garbled.v":        NETLIST.replace(".CO_N(c_n[3]));", ".CO_N(c_n[3]))"),
    }

    # garbled: cut inside the second component
    text = cases["rails_correct.def"]
    cases["garbled.def"] = text[:text.index("+ PLACED ( 4800") + len("+ PLACED ( 48")] + "\n"

    for name, text in cases.items():
        (HERE / name).write_text(text)

    for name, entry in ADDER_FOLDERS.items():
        folder = HERE / "adders" / name
        folder.mkdir(parents=True, exist_ok=True)
        for file, text in adder_folder(name, *entry).items():
            (folder / file).write_text(text)


if __name__ == "__main__":
    main()
