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

# oxa_case_dh, 7.2 um wide, on the rails beside u_bit3 and one row off; oxa_case_sh is a
# single-height master of the offset cases
WIDE     = ("u_wide", "oxa_case_dh", 0, 4 * ROW_HEIGHT, "N")
WIDE_OFF = ("u_wide", "oxa_case_dh", 0, 3 * ROW_HEIGHT, "N")

# oxa_case_sh in each orientation on a row of the matching rails: VSS below in rows 0 and 2,
# VDD below in rows 1 and 3
SHORT = [
    ("u_short0", "oxa_case_sh", 2 * ADDER,      0,              "N"),
    ("u_short1", "oxa_case_sh", 2 * ADDER,      ROW_HEIGHT,     "FS"),
    ("u_short2", "oxa_case_sh", 0,              2 * ROW_HEIGHT, "FN"),
    ("u_short3", "oxa_case_sh", 0,              3 * ROW_HEIGHT, "S"),
]


def short(name, orient):
    return [entry[:4] + (orient,) if entry[0] == name else entry for entry in SHORT]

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
  OBS
    LAYER Metal2 ;
      RECT 0.86 0.8 1.06 6.76 ;
  END
END oxa_case_dh

MACRO oxa_case_sh
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 1.2 0.54 2.2 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.38 1.2 1.58 2.2 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.86 0.6 1.06 3.18 ;
  END
END oxa_case_sh

MACRO oxa_case_tall
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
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
END oxa_case_tall

MACRO oxa_case_low
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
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
    END
  END VSS
END oxa_case_low

MACRO oxa_case_nosite
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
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
    END
  END VSS
END oxa_case_nosite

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


def header(name, width, height):
    return [
        "# generated by tests/cases/block/make_cases.py; not edited by hand",
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {name} ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {width} {height} ) ;",
    ]


def block(name, placed, wires=None):
    lines = header(name, WIDTH, HEIGHT)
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

# VDD straps every OFFSET_PITCH sites from OFFSET_FIRST and VSS straps half a pitch on, each
# with a stack on every rail of its net, in a row OFFSET_PERIODS pitches long
OFFSET_PITCH   = 61
OFFSET_PERIODS = 12
OFFSET_FIRST   = 1000
STRAP_WIDTH    = 2200
PAD            = 1840
WIDE_PAD       = 2000
PAD_SPACING    = 210
DOUBLE_HEIGHT  = 2 * ROW_HEIGHT
PERIOD         = OFFSET_PITCH * SITE_WIDTH
OFFSET_COLUMNS = OFFSET_PERIODS * OFFSET_PITCH + 20

# width of each master and whether it is double height
OFFSET_MASTERS = {"oxa_fa18a_1": (4800, True), "oxa_case_dh": (7200, True), "oxa_case_sh": (1920, False)}
PREFIXES       = {"oxa_fa18a_1": "u_offset", "oxa_case_dh": "u_wide_offset", "oxa_case_sh": "u_short_offset"}


def pad_gap(left, right, centre, pad):
    """Distance from a cell spanning left to right to the nearest copy of a pad centred at centre."""
    gaps = []
    for copy in (centre - PERIOD, centre, centre + PERIOD):
        gaps.append(max(copy - pad // 2 - right, left - copy - pad // 2))
    return min(gaps)


def near_sites(width, vss_pad=PAD):
    """Site offsets from the VDD straps at which a cell comes nearer than the spacing to a pad.
    Rows start at x=0, so offset k puts the cell's left edge at the k-th site past a strap."""
    first = -(-OFFSET_FIRST // SITE_WIDTH) * SITE_WIDTH - OFFSET_FIRST
    near = []
    for k in range(OFFSET_PITCH):
        left = first + k * SITE_WIDTH
        gaps = [pad_gap(left, left + width, 0, PAD), pad_gap(left, left + width, PERIOD // 2, vss_pad)]
        if min(gaps) < PAD_SPACING:
            near.append(k)
    return near


def offset_cells(master, near, clear):
    """(offset, mirrored, flipped) of each cell of a master: near offsets plain, then mirrored, for
    a single-height master again flipped about x, then clear."""
    flips = (False, True) if not OFFSET_MASTERS[master][1] else (False,)
    return [(k, mirrored, flipped) for flipped in flips for mirrored in (False, True) for k in near] + \
        [(k, False, False) for k in clear]


def offset_places(master, wanted, first_row):
    """Placed cells, one a strap pitch along a row and OFFSET_PERIODS - 1 to a row, in the order
    wanted. Cells of double-height masters take double-height rows, the others single rows, the
    flipped ones in the FS rows (odd) and the others in the N rows (even)."""
    width, double = OFFSET_MASTERS[master]
    height = DOUBLE_HEIGHT if double else ROW_HEIGHT
    start  = -(-OFFSET_FIRST // SITE_WIDTH) * SITE_WIDTH
    placed = []
    for flipped in (False, True):
        group = [(j, k, mirrored) for j, (k, mirrored, flip) in enumerate(wanted) if flip == flipped]
        for n, (j, k, mirrored) in enumerate(group):
            if double:
                row    = first_row + n // (OFFSET_PERIODS - 1)
                orient = "FN" if mirrored else "N"
            else:
                row    = first_row + 2 * (n // (OFFSET_PERIODS - 1)) + int(flipped)
                orient = {(0, False): "N", (1, False): "FS", (0, True): "FN", (1, True): "S"}[(row % 2, mirrored)]
            placed.append((f"{PREFIXES[master]}{j:03d}", master,
                           start + k * SITE_WIDTH + (n % (OFFSET_PERIODS - 1)) * PERIOD, row * height, orient))
    return sorted(placed)


def offset_rows(master, wanted):
    counts = [sum(1 for *_, flipped in wanted if flipped == flip) for flip in (False, True)]
    rows   = [-(-count // (OFFSET_PERIODS - 1)) for count in counts]
    return rows[0] if OFFSET_MASTERS[master][1] else 2 * max(rows)


def offset_block(name, placed, double=True, straps=OFFSET_PERIODS + 1, vss=True, vss_pad=PAD, first_vdd=0):
    """Rows, placed cells, and TopMetal1 straps of VDD and VSS with their stacks, the VDD straps
    from index first_vdd. A single-height block has rows of alternating orientation."""
    width  = OFFSET_COLUMNS * SITE_WIDTH
    height = max((y for *_, y, _ in placed), default=0) + DOUBLE_HEIGHT
    rows   = height // (DOUBLE_HEIGHT if double else ROW_HEIGHT)
    lines  = header(name, width, height)
    vias   = [("case_stack", PAD)] + ([("case_stack_wide", WIDE_PAD)] if vss_pad != PAD else [])
    lines.append(f"VIAS {len(vias)} ;")
    for via, pad in vias:
        lines.append(f"  - {via} + RECT Metal1 ( -965 -220 ) ( 965 220 ) + RECT Via1 ( -95 -95 ) ( 95 95 ) "
                     f"+ RECT Metal2 ( {-pad // 2} -145 ) ( {pad // 2} 145 ) ;")
    lines.append("END VIAS")
    for k in range(rows):
        if double:
            lines.append(f"ROW DH_{k} DoubleHeightSite 0 {k * DOUBLE_HEIGHT} N DO {OFFSET_COLUMNS} BY 1 "
                         f"STEP {SITE_WIDTH} 0 ;")
        else:
            orient = "N" if k % 2 == 0 else "FS"
            lines.append(f"ROW ROW_{k} CoreSite 0 {k * ROW_HEIGHT} {orient} DO {OFFSET_COLUMNS} BY 1 "
                         f"STEP {SITE_WIDTH} 0 ;")
    lines.append(f"COMPONENTS {len(placed)} ;")
    lines += [f"  - {instance} {master} + PLACED ( {x} {y} ) {orient} ;" for instance, master, x, y, orient in placed]
    lines.append("END COMPONENTS")

    # VSS rails on the even row boundaries and VDD on the odd ones
    boundaries = height // ROW_HEIGHT + 1
    nets = [("VDD", "POWER", 0, "case_stack", 1, first_vdd)]
    if vss:
        nets.append(("VSS", "GROUND", PERIOD // 2, "case_stack" if vss_pad == PAD else "case_stack_wide", 0, 0))
    lines.append(f"SPECIALNETS {len(nets)} ;")
    for net, use, shift, via, parity, first in nets:
        shapes = [f"TopMetal1 {STRAP_WIDTH} + SHAPE STRIPE ( {OFFSET_FIRST + shift + k * PERIOD} 0 ) "
                  f"( {OFFSET_FIRST + shift + k * PERIOD} {height} )" for k in range(first, straps)]
        shapes += [f"Metal1 0 ( {OFFSET_FIRST + shift + k * PERIOD} {b * ROW_HEIGHT} ) {via}"
                   for k in range(first, straps) for b in range(boundaries) if b % 2 == parity]
        lines += [f"  - {net} ( * {net} ) + USE {use}", f"    + ROUTED {shapes[0]}"]
        lines += [f"      NEW {shape}" for shape in shapes[1:]]
        lines[-1] += " ;"
    lines.append("END SPECIALNETS")
    lines.append("END DESIGN")
    return "\n".join(lines) + "\n"


def offset_case(name, changes=None, masters=("oxa_fa18a_1", "oxa_case_dh"), vss_pad=PAD, **options):
    """A block with every master at exactly its near offsets in both orientations and one clear
    offset, with changes (master: function of its wanted list) applied before placing."""
    placed, row = [], 0
    for master in masters:
        near   = near_sites(OFFSET_MASTERS[master][0])
        clear  = [k for k in range(OFFSET_PITCH) if k not in near]
        wanted = offset_cells(master, near, clear[len(clear) // 2:len(clear) // 2 + 1])
        if changes and master in changes:
            wanted = changes[master](wanted, near, clear)
        placed += offset_places(master, wanted, row)
        row    += offset_rows(master, wanted)
    double = all(OFFSET_MASTERS[master][1] for master in masters)
    return offset_block(name, placed, double=double, vss_pad=vss_pad, **options)


# ----------------------------------------------------------------------
# adder folders of the netlist generator
# ----------------------------------------------------------------------

SUM   = "A^B^CI"
CARRY = "(A&B)|(A&CI)|(B&CI)"

# name: .subckt ports (None for no schematic), outputs, functions (None for no settings, a
# string for garbled settings); oxa_casexor_1 and oxa_casexorba_1 are XOR2 masters, the second
# with its inputs in the other order and the function written out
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
    "oxa_casexor_1":     ("A B X VDD VSS", ["X"], {"X": "A^B"}),
    "oxa_casexorba_1":   ("B A X VDD VSS", ["X"], {"X": "(A&!B)|(!A&B)"}),
    "oxa_xnor_1":        ("A B X VDD VSS", ["X"], {"X": "!(A^B)"}),
    "oxa_and2_1":        ("A B X VDD VSS", ["X"], {"X": "A&B"}),
    "oxa_xorgarbled_1":  ("A B X VDD VSS", ["X"], {"X": "A^"}),
    "oxa_xorstranger_1": ("A B X VDD VSS", ["X"], {"X": "A^C"}),
    "oxa_inv_1":         ("A Y VDD VSS", ["Y"], {"Y": "!A"}),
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
        "rails_single.def":     block("rails_single", PLACED + SHORT, rails()),
        "rails_single_r0.def":  block("rails_single_r0", PLACED + short("u_short1", "N"), rails()),
        "rails_single_r180.def": block("rails_single_r180", PLACED + short("u_short2", "S"), rails()),
        "rails_single_tall.def": block("rails_single_tall",
                                       PLACED + [("u_tall", "oxa_case_tall", 2 * ADDER, 0, "N")], rails()),
        "rails_double_low.def": block("rails_double_low",
                                      PLACED + [("u_low", "oxa_case_low", 2 * ADDER, 0, "N")], rails()),
        "rails_no_site.def":    block("rails_no_site",
                                      PLACED + [("u_nosite", "oxa_case_nosite", 2 * ADDER, 0, "N")], rails()),
        "rails_no_single.def":  block("rails_no_single", without("u_inv0"), rails()),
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
        "offsets_exact.def":    offset_case("offsets_exact"),
        "offsets_lacking.def":  offset_case("offsets_lacking", {
            "oxa_fa18a_1": lambda wanted, near, clear: [cell for cell in wanted if cell != (near[3], True, False)]}),
        "offsets_doubled.def":  offset_case("offsets_doubled", {
            "oxa_case_dh": lambda wanted, near, clear: wanted + [(near[0], False, False)]}),
        "offsets_two_clear.def": offset_case("offsets_two_clear", {
            "oxa_fa18a_1": lambda wanted, near, clear: wanted + [(clear[0], True, False)]}),
        "offsets_no_clear.def": offset_case("offsets_no_clear", {
            "oxa_case_dh": lambda wanted, near, clear: wanted[:-1]}),
        "offsets_wide_pad.def": offset_case("offsets_wide_pad", vss_pad=WIDE_PAD),
        "offsets_single.def":   offset_case("offsets_single", masters=("oxa_case_sh",)),
        "offsets_single_lacking.def": offset_case("offsets_single_lacking", {
            "oxa_case_sh": lambda wanted, near, clear: [cell for cell in wanted if cell != (near[-1], False, False)]},
            masters=("oxa_case_sh",)),
        "offsets_single_lacking_flipped.def": offset_case("offsets_single_lacking_flipped", {
            "oxa_case_sh": lambda wanted, near, clear: [cell for cell in wanted if cell != (near[2], True, True)]},
            masters=("oxa_case_sh",)),
        "offsets_single_doubled.def": offset_case("offsets_single_doubled", {
            "oxa_case_sh": lambda wanted, near, clear: wanted + [(near[0], False, True)]},
            masters=("oxa_case_sh",)),
        "offsets_single_two_clear.def": offset_case("offsets_single_two_clear", {
            "oxa_case_sh": lambda wanted, near, clear: wanted + [(clear[0], False, True)]},
            masters=("oxa_case_sh",)),
        "offsets_single_one_row.def": offset_case("offsets_single_one_row", {
            "oxa_case_sh": lambda wanted, near, clear: [(k, mirrored, False) for k, mirrored, _ in wanted]},
            masters=("oxa_case_sh",)),
        "offsets_first_vdd.def": offset_case("offsets_first_vdd", first_vdd=1),
        "offsets_last_straps.def": offset_case("offsets_last_straps", straps=OFFSET_PERIODS - 1),
        "offsets_single_first_vdd.def": offset_case("offsets_single_first_vdd", masters=("oxa_case_sh",),
                                                    first_vdd=1),
        "offsets_one_strap.def": offset_case("offsets_one_strap", straps=1),
        "offsets_no_vss.def":   offset_case("offsets_no_vss", vss=False),
        "offsets_no_cell.def":  offset_block("offsets_no_cell", [("u_bit0", "oxa_fa18a_1", 0, 0, "N")]),
        "offsets_kit.def":      offset_block("offsets_kit", [("u_offset000", "sg13g2_inv_1", 0, 0, "N")]),
        "offsets_no_site.def":  offset_block("offsets_no_site", [("u_offset000", "oxa_case_nosite", 0, 0, "N"),
                                                                 ("u_bit0", "oxa_fa18a_1", 960, 0, "N")]),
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
