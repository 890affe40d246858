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
        "case_cells.lef":       CASE_CELLS,
        "top.v":                NETLIST,
        "top_no_oxa.v":         NO_OXA,
        "top_escaped.v":        NETLIST.replace("u_bit1 ", "\\u_bit[1]  "),
        "top_garbled.v":        NETLIST.replace(".CO_N(c_n[3]));", ".CO_N(c_n[3]))"),
    }

    # garbled: cut inside the second component
    text = cases["rails_correct.def"]
    cases["garbled.def"] = text[:text.index("+ PLACED ( 4800") + len("+ PLACED ( 48")] + "\n"

    for name, text in cases.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
