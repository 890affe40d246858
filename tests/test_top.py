# ----------------------------------------------------------------------
# test_top.py  block netlist generator and its simulated sums
# ----------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "block"
ADDERS  = CASES / "adders"
TIMEOUT = 120
VECTORS = 512

spec     = importlib.util.spec_from_file_location("make_top", ROOT / "block" / "make_top.py")
make_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_top)

SERF   = make_top.Adder("oxa_fa18a_1", ("A", "B"), "CI", "S_N", "CO_N", True)
MIRROR = make_top.Adder("oxa_fa28_1", ("A", "B"), "CI", "S", "CO", False)
XOR    = make_top.Gate("oxa_casexor_1", ("A", "B"), "X")


def mirror_folder():
    # The mirror adder waits beside the sizing probe until it is drawn, then moves to cells/.
    for folder in (ROOT / "cells" / "oxa_fa28_1", ROOT / "benches" / "probes" / "oxa_fa28_1"):
        if folder.is_dir():
            return folder
    pytest.fail("no folder of oxa_fa28_1 in cells/ or benches/probes/")


# ----------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------

def bench(cells):
    """Testbench of every input vector, registered in and out, one miss count for each adder and
    each parity tree. A tree's inputs take the low eight bits of the vector."""
    adders  = [cell for cell in cells if isinstance(cell, make_top.Adder)]
    gates   = [cell for cell in cells if isinstance(cell, make_top.Gate)]
    outputs = [(make_top.prefix(adder) + "s", make_top.prefix(adder) + "co", adder.name) for adder in adders]
    trees   = [(make_top.prefix(gate) + "d", make_top.prefix(gate) + "parity", gate.name) for gate in gates]
    wires   = "".join(f"  wire [3:0] {s};\n  wire {co};\n" for s, co, name in outputs)
    wires  += "".join(f"  reg [7:0] {d};\n  wire {parity};\n" for d, parity, name in trees)
    ports   = "".join(f", .{s}({s}), .{co}({co})" for s, co, name in outputs)
    ports  += "".join(f", .{d}({d}), .{parity}({parity})" for d, parity, name in trees)
    names   = [name for *_, name in outputs + trees]
    counts  = "".join(f"  integer misses_{k};\n" for k in range(len(names)))
    zero    = "".join(f"    misses_{k} = 0;\n" for k in range(len(names)))
    drive   = "".join(f"    {d} = 0;\n" for d, parity, name in trees)
    apply   = "".join(f"      {d} = vector[7:0];\n" for d, parity, name in trees)
    checks  = "".join(
        f"      if ({{{co}, {s}}} !== want) begin\n"
        f"        misses_{k} = misses_{k} + 1;\n"
        f"        $display(\"miss {name} a=%0d b=%0d ci=%0d got %b want %b\", a, b, ci, {{{co}, {s}}}, want);\n"
        f"      end\n" for k, (s, co, name) in enumerate(outputs))
    checks += "".join(
        f"      if ({parity} !== ^{d}) begin\n"
        f"        misses_{k} = misses_{k} + 1;\n"
        f"        $display(\"miss {name} d=%b got %b\", {d}, {parity});\n"
        f"      end\n" for k, (d, parity, name) in enumerate(trees, len(outputs)))
    report  = "".join(f"    $display(\"misses {name} = %0d\", misses_{k});\n" for k, name in enumerate(names))
    return f"""\
`timescale 1ns/1ps
module bench;
  reg clk, rst_n, ci;
  reg [3:0] a, b;
  reg [4:0] want;
  integer vector;
{counts}{wires}
  oxa_block dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .ci(ci){ports});

  always #5 clk = ~clk;

  initial begin
    clk = 0;
    rst_n = 0;
    {{ci, b, a}} = 0;
{drive}{zero}    @(posedge clk);
    #1 rst_n = 1;
    for (vector = 0; vector < {VECTORS}; vector = vector + 1) begin
      {{ci, b, a}} = vector;
{apply}      want = a + b + ci;
      @(posedge clk);
      @(posedge clk);
      #1;
{checks}    end
    $display("vectors = %0d", vector);
{report}    $finish;
  end
endmodule
"""


def simulate(tmp_path, text, cells, models="adder_models.v", gates="gate_models.v"):
    """Vector count and the misses of each adder and parity tree from Icarus Verilog."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    (tmp_path / "top.v").write_text(text)
    (tmp_path / "bench.v").write_text(bench(cells))
    compiled = subprocess.run(["iverilog", "-g2005", "-Wall", "-s", "bench", "-o", tmp_path / "bench.vvp",
                               tmp_path / "bench.v", tmp_path / "top.v", CASES / "kit_models.v", CASES / models,
                               CASES / gates],
                              capture_output=True, text=True, timeout=TIMEOUT)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", tmp_path / "bench.vvp"], capture_output=True, text=True, timeout=TIMEOUT)
    assert run.returncode == 0, run.stdout + run.stderr
    vectors = re.findall(r"^vectors = (\d+)$", run.stdout, re.M)
    misses  = dict(re.findall(r"^misses (\S+) = (\d+)$", run.stdout, re.M))
    assert len(vectors) == 1 and set(misses) == {cell.name for cell in cells}, run.stdout
    return int(vectors[0]), {name: int(count) for name, count in misses.items()}


def test_two_adders_add_every_vector(tmp_path):
    text = make_top.netlist([SERF, MIRROR])
    assert simulate(tmp_path, text, [SERF, MIRROR]) == (VECTORS, {"oxa_fa18a_1": 0, "oxa_fa28_1": 0})


def test_committed_block_adds_every_vector(tmp_path):
    text  = (ROOT / "block" / "top.v").read_text()
    cells = make_top.library_cells()
    assert simulate(tmp_path, text, cells) == (VECTORS, {cell.name: 0 for cell in cells})


def test_parity_tree_gives_the_parity_of_every_input(tmp_path):
    cells = [SERF, XOR]
    assert simulate(tmp_path, make_top.netlist(cells, lef=case_lef(tmp_path)), cells) == \
        (VECTORS, {"oxa_fa18a_1": 0, "oxa_casexor_1": 0})


def test_parity_tree_of_a_wrong_gate_model_misses(tmp_path):
    # an XNOR2 tree of three levels gives the inverted parity
    cells = [SERF, XOR]
    vectors, misses = simulate(tmp_path, make_top.netlist(cells, lef=case_lef(tmp_path)), cells,
                               gates="gate_models_xnor.v")
    assert vectors == VECTORS and misses == {"oxa_fa18a_1": 0, "oxa_casexor_1": VECTORS}


@pytest.mark.parametrize("models, wrong", [("adder_models_swapped.v", "oxa_fa28_1"),
                                           ("adder_models_true.v", "oxa_fa18a_1")])
def test_wrong_adder_model_misses(tmp_path, models, wrong):
    vectors, misses = simulate(tmp_path, make_top.netlist([SERF, MIRROR]), [SERF, MIRROR], models)
    assert vectors == VECTORS
    assert misses[wrong] > 0
    assert all(count == 0 for name, count in misses.items() if name != wrong)


@pytest.mark.parametrize("described", [SERF._replace(inverted=False), MIRROR._replace(inverted=True)])
def test_wrong_polarity_in_the_list_misses(tmp_path, described):
    # the cell's model is right, and the netlist is written for the other polarity
    adders = [described]
    vectors, misses = simulate(tmp_path, make_top.netlist(adders), adders)
    assert vectors == VECTORS and misses[described.name] > 0


# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------

def test_reference_part_keeps_its_names():
    # the names that the floorplan, the report and the block's document give the first adder
    inputs   = [f"u_{bus}_reg{i}" for i in range(4) for bus in ("a", "b")] + ["u_ci_reg"]
    ripple   = ["u_bit0", "u_inv_s0", "u_inv_a1", "u_inv_b1", "u_bit1",
                "u_bit2", "u_inv_s2", "u_inv_a3", "u_inv_b3", "u_bit3"]
    outputs  = [f"u_s_reg{i}" for i in range(4)] + ["u_co_reg"]
    feeds    = ["u_feed_a_reg", "u_feed_b_reg", "u_feed_ci_reg"]
    offsets  = [f"u_offset{k:03d}" for k in range(make_top.offset_count(make_top.macros()["oxa_fa18a_1"].width))]
    others   = tuple(f"u_{make_top.prefix(cell)}" for cell in make_top.library_cells() if make_top.prefix(cell))
    for text in (make_top.netlist([SERF, MIRROR]), (ROOT / "block" / "top.v").read_text()):
        names = re.findall(r"^  (?:oxa|sg13g2)_\w+ (u_\w+) \(", text, re.M)
        assert [name for name in names if not name.startswith(others + ("u_fa28_",))] == \
            inputs + ripple + outputs + feeds + offsets


def test_second_adder_has_its_own_ripple_registers_and_offset_row():
    text = make_top.netlist([SERF, MIRROR]).splitlines()
    ripple = [line for line in text if re.match(r"^  oxa_fa28_1 u_fa28_bit\d ", line)]
    offset = [line for line in text if re.match(r"^  oxa_fa28_1 u_fa28_offset\d{3} ", line)]
    assert ripple == [
        "  oxa_fa28_1 u_fa28_bit0 (.A(fa28_a_q0), .B(fa28_b_q0), .CI(fa28_ci_q), .S(fa28_s_d0), .CO(fa28_carry1));",
        "  oxa_fa28_1 u_fa28_bit1 (.A(fa28_a_q1), .B(fa28_b_q1), .CI(fa28_carry1), .S(fa28_s_d1), .CO(fa28_carry2));",
        "  oxa_fa28_1 u_fa28_bit2 (.A(fa28_a_q2), .B(fa28_b_q2), .CI(fa28_carry2), .S(fa28_s_d2), .CO(fa28_carry3));",
        "  oxa_fa28_1 u_fa28_bit3 (.A(fa28_a_q3), .B(fa28_b_q3), .CI(fa28_carry3), .S(fa28_s_d3), .CO(fa28_co_d));"]
    assert len(offset) == make_top.offset_count(make_top.macros()["oxa_fa28_1"].width)
    assert offset[0] == "  oxa_fa28_1 u_fa28_offset000 (.A(feed_a), .B(feed_b), .CI(feed_ci), .S(), .CO());"
    registers = [line.split()[1] for line in text if line.startswith("  sg13g2_dfrbpq_1 u_fa28_")]
    assert registers == [f"u_fa28_{bus}_reg{i}" for i in range(4) for bus in ("a", "b")] + ["u_fa28_ci_reg"] + \
                        [f"u_fa28_s_reg{i}" for i in range(4)] + ["u_fa28_co_reg"]
    assert not any("sg13g2_inv_1 u_fa28_" in line for line in text)


# ----------------------------------------------------------------------
# parity tree
# ----------------------------------------------------------------------

CASE_XOR = """\
MACRO oxa_casexor_1
  CLASS CORE ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END oxa_casexor_1
"""


def case_lef(tmp_path):
    """The library's LEF with the case XOR2 added."""
    path = tmp_path / "cells.lef"
    path.write_text((ROOT / "lef" / "oxa_cells.lef").read_text() + CASE_XOR)
    return path


def connections(text):
    """Master and pin-to-net map of every instance of a netlist."""
    found = {}
    for master, name, pins in re.findall(r"^  (\w+) (u_\w+) \((.*)\);$", text, re.M):
        found[name] = (master, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins)))
    return found


def test_parity_tree_is_seven_xor2_in_three_levels_between_registers(tmp_path):
    text  = make_top.netlist([SERF, XOR], lef=case_lef(tmp_path))
    cells = connections(text)
    tree  = {name: pins for name, (master, pins) in cells.items()
             if master == "oxa_casexor_1" and "offset" not in name}
    assert sorted(tree) == [f"u_casexor_level{level}_{j}" for level, width in enumerate((4, 2, 1))
                            for j in range(width)]

    # every level takes the outputs of the one below, each net once
    registers = {f"u_casexor_d_reg{i}": f"casexor_d_q{i}" for i in range(8)}
    below     = [registers[f"u_casexor_d_reg{i}"] for i in range(8)]
    for level, width in enumerate((4, 2, 1)):
        taken = [tree[f"u_casexor_level{level}_{j}"] for j in range(width)]
        assert [net for pins in taken for net in (pins["A"], pins["B"])] == below
        below = [pins["X"] for pins in taken]
    assert below == ["casexor_parity_d"]

    # registers on the one clock, the inputs from the ports and the parity to its port
    for i in range(8):
        assert cells[f"u_casexor_d_reg{i}"] == ("sg13g2_dfrbpq_1", {
            "D": f"casexor_d[{i}]", "CLK": "clk", "RESET_B": "rst_n", "Q": f"casexor_d_q{i}"})
    assert cells["u_casexor_parity_reg"] == ("sg13g2_dfrbpq_1", {
        "D": "casexor_parity_d", "CLK": "clk", "RESET_B": "rst_n", "Q": "casexor_parity"})
    assert "module oxa_block (clk, rst_n, a, b, ci, casexor_d, s, co, casexor_parity);" in text
    assert "  input [7:0] casexor_d;\n" in text and "  output casexor_parity;\n" in text


def test_tree_takes_the_gate_inputs_in_the_cell_order(tmp_path):
    # an XOR2 whose .subckt line gives B first
    gate = make_top.read_cell(ADDERS / "oxa_casexorba_1")
    assert gate == make_top.Gate("oxa_casexorba_1", ("B", "A"), "X")
    lef  = tmp_path / "cells.lef"
    lef.write_text(case_lef(tmp_path).read_text() + CASE_XOR.replace("oxa_casexor_1", "oxa_casexorba_1"))
    cells = connections(make_top.netlist([SERF, gate], lef=lef))
    assert cells["u_casexorba_level0_0"][1] == {"B": "casexorba_d_q0", "A": "casexorba_d_q1",
                                                 "X": "casexorba_level0_0"}


def test_library_with_an_xor2_folder_gets_a_tree(tmp_path):
    folders = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / "oxa_fa18a_1", folders / "oxa_fa18a_1")
    shutil.copytree(ADDERS / "oxa_casexor_1", folders / "oxa_casexor_1")
    assert make_top.library_cells(folders) == [SERF, XOR]
    text = make_top.netlist(make_top.library_cells(folders), lef=case_lef(tmp_path))
    assert len(re.findall(r"^  oxa_casexor_1 u_casexor_level\d_\d ", text, re.M)) == 7


def test_block_without_an_adder_fails(tmp_path):
    with pytest.raises(make_top.MakeTopError, match="no adder for the block"):
        make_top.netlist([XOR], lef=case_lef(tmp_path))


# ----------------------------------------------------------------------
# offset cells
# ----------------------------------------------------------------------

CONFIG = """\
export STRAP_SITES         = {pitch}
export STRAP_OFFSET        = 13.6
export STACK_PAD           = 1.84
export STACK_SPACING       = 0.21
"""

SINGLE = """\
MACRO oxa_fa1s_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END oxa_fa1s_1
"""


def config(tmp_path, pitch=41, text=CONFIG):
    path = tmp_path / "config.mk"
    path.write_text(text.format(pitch=pitch))
    return path


@pytest.mark.parametrize("pitch", [41, 79])
def test_offset_counts_by_hand(tmp_path, pitch):
    # A cell W wide comes within 0.21 um of a 1.84 um pad at about (W + 1.84 + 0.42) / 0.48 site
    # offsets of each net's straps, 15 for 4.80 um (14.7) and 18 for 6.24 um (17.7), and the
    # straps' half-site phase gives 9 and 9 for 1.92 um (8.7). Each offset is taken in both x
    # orientations, a single-height master's in rows of both orientations too, with one cell
    # clear of every pad.
    counts = [make_top.offset_count(width, config(tmp_path, pitch), site=480) for width in (4800, 6240, 1920)]
    assert counts == [61, 73, 37]
    assert make_top.offset_count(1920, config(tmp_path, pitch), site=480, single=True) == 73


def test_cell_near_a_pad_at_every_offset_fails(tmp_path):
    # at 19 sites the two nets' windows of a 4.80 um cell (15 and 15 offsets) cover the pitch
    with pytest.raises(make_top.MakeTopError, match="at every one of the 19 site offsets"):
        make_top.offset_count(4800, config(tmp_path, 19), site=480)


@pytest.mark.parametrize("site, count", [("CoreSite", 73), ("DoubleHeightSite", 37)])
def test_single_height_master_takes_both_row_orientations(tmp_path, site, count):
    # 18 offsets near a pad: in both x orientations, and for a single-height master in rows of
    # both orientations as well, with one cell clear
    lef = tmp_path / "cells.lef"
    lef.write_text((ROOT / "lef" / "oxa_cells.lef").read_text() + SINGLE.replace("CoreSite", site))
    gate = XOR._replace(name="oxa_fa1s_1")
    text = make_top.netlist([SERF, gate], lef=lef, config=config(tmp_path))
    assert len(re.findall(r"^  oxa_fa1s_1 u_fa1s_offset\d{3} \(\.A\(feed_a\), \.B\(feed_b\), \.X\(\)\);$",
                          text, re.M)) == count


@pytest.mark.parametrize("change, message", [
    (("  SITE CoreSite ;\n", ""),                             "gives a SIZE and 0 SITE lines"),
    (("  SITE CoreSite ;\n", "  SITE CoreSite ;\n" * 2),     "gives a SIZE and 2 SITE lines"),
    (("  SIZE 1.92 BY 3.78 ;\n", ""),                         "gives no SIZE and 1 SITE lines"),
    (("CoreSite", "sg13g2_ioSite"),                          "SITE sg13g2_ioSite, and the block has rows of"),
])
def test_macro_without_one_known_site_fails(tmp_path, change, message):
    lef = tmp_path / "cells.lef"
    lef.write_text((ROOT / "lef" / "oxa_cells.lef").read_text() + SINGLE.replace(*change))
    with pytest.raises(make_top.MakeTopError, match=f"oxa_fa1s_1: .*{message}"):
        make_top.netlist([SERF, XOR._replace(name="oxa_fa1s_1")], lef=lef, config=config(tmp_path))


def test_adder_without_a_macro_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(SINGLE)
    with pytest.raises(make_top.MakeTopError, match="oxa_fa28_1: no MACRO in"):
        make_top.netlist([MIRROR], lef=lef, config=config(tmp_path))
    with pytest.raises(make_top.MakeTopError, match="LEF not found"):
        make_top.netlist([MIRROR], lef=tmp_path / "absent.lef", config=config(tmp_path))


@pytest.mark.parametrize("text, count", [(CONFIG.replace("export STACK_PAD           = 1.84\n", ""), 0),
                                         (CONFIG + "export STACK_PAD = 2.0\n", 2)])
def test_setting_missing_or_given_twice_fails(tmp_path, text, count):
    with pytest.raises(make_top.MakeTopError, match=f"sets STACK_PAD {count} times"):
        make_top.offset_count(4800, config(tmp_path, text=text), site=480)


def test_one_prefix_twice_fails():
    with pytest.raises(make_top.MakeTopError, match="one name prefix twice"):
        make_top.netlist([MIRROR, MIRROR._replace(name="oxa_fa28_2")])


def test_no_adder_fails():
    with pytest.raises(make_top.MakeTopError, match="no adder"):
        make_top.netlist([])


# ----------------------------------------------------------------------
# cells
# ----------------------------------------------------------------------

def test_cells_are_read_from_their_settings_and_schematics():
    assert make_top.read_cell(ROOT / "cells" / "oxa_fa18a_1") == SERF
    assert make_top.read_cell(mirror_folder()) == MIRROR
    assert make_top.read_cell(ADDERS / "oxa_casexor_1") == XOR


def test_list_follows_the_cell_folders():
    folders = sorted(folder.name for folder in (ROOT / "cells").iterdir() if folder.is_dir())
    assert sorted(cell.name for cell in make_top.library_cells()) == folders


def test_reference_cell_comes_first(tmp_path):
    shutil.copytree(mirror_folder(), tmp_path / "oxa_fa28_1")
    shutil.copytree(ROOT / "cells" / "oxa_fa18a_1", tmp_path / "oxa_fa18a_1")
    shutil.copytree(ADDERS / "oxa_casexor_1", tmp_path / "oxa_casexor_1")
    (tmp_path / "oxa_fa13a_1").mkdir()
    for suffix in ("toml", "spice"):
        text = (mirror_folder() / f"oxa_fa28_1.{suffix}").read_text()
        (tmp_path / "oxa_fa13a_1" / f"oxa_fa13a_1.{suffix}").write_text(text.replace("oxa_fa28_1", "oxa_fa13a_1"))
    assert [cell.name for cell in make_top.library_cells(tmp_path)] == \
        ["oxa_fa18a_1", "oxa_casexor_1", "oxa_fa13a_1", "oxa_fa28_1"]


def test_empty_or_absent_cell_folder_fails(tmp_path):
    with pytest.raises(make_top.MakeTopError, match="no cell folder"):
        make_top.library_cells(tmp_path)
    with pytest.raises(make_top.MakeTopError, match="no cell folder"):
        make_top.library_cells(tmp_path / "absent")


def test_cell_the_block_cannot_use_stops_the_library(tmp_path):
    # beside a full adder and an XOR2, a two-input AND is named, not left out
    for name in ("oxa_casexor_1", "oxa_and2_1"):
        shutil.copytree(ADDERS / name, tmp_path / name)
    shutil.copytree(ROOT / "cells" / "oxa_fa18a_1", tmp_path / "oxa_fa18a_1")
    with pytest.raises(make_top.MakeTopError, match=r"^oxa_and2_1: X = A&B is no XOR of A and B"):
        make_top.library_cells(tmp_path)


@pytest.mark.parametrize("name, message", [
    ("oxa_half_1",        "2 inputs and 2 outputs; the block takes a full adder \\(3 and 2\\) or an XOR2 "
                          "\\(2 and 1\\)"),
    ("oxa_inv_1",         "1 inputs and 1 outputs; the block takes a full adder"),
    ("oxa_andor_1",       r"CO = \(A&B\)\|CI is neither the sum nor the carry"),
    ("oxa_twosums_1",     r"outputs \['S', 'CO'\] do not give one sum and one carry"),
    ("oxa_mixed_1",       "sum and carry of opposite polarity"),
    ("oxa_garbled_1",     "S: function 'A\\^\\^B\\^CI'"),
    ("oxa_stranger_1",    r"function of CO names \['D'\], which are no inputs"),
    ("oxa_unported_1",    r"ports \['CO'\] are not on the .subckt line"),
    ("oxa_unnamed_1",     "no .subckt oxa_unnamed_1"),
    ("oxa_unfunction_1",  r"settings give outputs \['S', 'CO'\] and functions for \['S'\]"),
    ("oxa_noschematic_1", "schematic not found"),
    ("oxa_badsettings_1", "settings unreadable"),
    ("oxa_nosettings_1",  "settings not found"),
    ("oxa_xnor_1",        r"X = !\(A\^B\) is no XOR of A and B, and the block takes no other two-input cell"),
    ("oxa_and2_1",        "X = A&B is no XOR of A and B"),
    ("oxa_xorgarbled_1",  "X: function 'A\\^': ends where an operand is expected"),
    ("oxa_xorstranger_1", r"function of X names \['C'\], which are no inputs"),
])
def test_cell_that_is_no_full_adder_or_xor2_fails(name, message):
    with pytest.raises(make_top.MakeTopError, match=f"^{name}: .*{message}"):
        make_top.read_cell(ADDERS / name)
