# ----------------------------------------------------------------------
# test_swing.py  swing deck on its cases and two library schematics
# ----------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

from oxadderdeck.decks.swing import ERROR, FAIL, LISTINGS, PASS, RULES, main

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests/cases/swing"
LIBRARY  = ROOT / "cells"


def run(out, *cells, extracted=CASES / "extracted", settings=CASES / "cells", liberty=None):
    argv = [*cells, "--extracted", str(extracted), "--cells", str(settings), "--out", str(out)]
    if liberty:
        argv += ["--liberty", str(liberty)]
    return main(argv)


def report(out, cell):
    return json.loads((out / f"{cell}.json").read_text())


def found(out, cell):
    return {(item["rule"], item["net"], item["vector"]) for item in report(out, cell)["findings"]}


def weak(out, cell):
    return {(item["net"], item["level"], item["drops"]): item["vectors"]
            for item in report(out, cell)["weak"]}


def leaking(out, cell):
    return {(item["device"], item["gate"]): item["vectors"] for item in report(out, cell)["leaking"]}


def fights(out, cell):
    return {(item["net"], item["vector"]): (item["winner"]["level"], item["winner"]["drops"],
                                            item["loser"]["level"], item["loser"]["drops"], item["devices"])
            for item in report(out, cell)["fights"]}


def copy_case(tmp_path, cell, text=None, settings=None):
    """One case in folders of its own, its netlist or settings replaced where given."""
    extracted, cells = tmp_path / "extracted", tmp_path / "cells"
    extracted.mkdir(exist_ok=True)
    (cells / cell).mkdir(parents=True, exist_ok=True)
    source = (CASES / "extracted" / f"{cell}.spice").read_text()
    (extracted / f"{cell}.spice").write_text(source if text is None else text(source))
    toml = (CASES / "cells" / cell / f"{cell}.toml").read_text()
    (cells / cell / f"{cell}.toml").write_text(toml if settings is None else settings)
    return extracted, cells


# ----------------------------------------------------------------------
# pairs of cases, passing and just failing
# ----------------------------------------------------------------------

PAIRS = {
    # weak node one inverter before the pin, and on the pin
    "weak_inner":           set(),
    "weak_pin":             {("SW.pin", "Y", "1")},
    # one drop and two drops at an inverter's gate
    "gate_weak":            set(),
    "gate_doubly_weak":     {("SW.gate", "M", "11"), ("SW.gate", "Y", "11")},
    # transmission gates, and NMOS alone, onto the pin
    "tgate_mux":            set(),
    "nmos_mux":             {("SW.pin", "Y", vector) for vector in ("010", "101", "110", "111")},
    # series node driven to one level, and to both at 01
    "no_crowbar":           set(),
    "crowbar":              {("SW.both", "N", "01")},
    # float on a series node and on a gate
    "stack_node":           set(),
    "floating_gate":        {("SW.float", "N", "00"), ("SW.float", "N", "01"),
                             ("SW.gate", "Y", "00"), ("SW.gate", "Y", "01")},
    # one driver, and two drivers of opposite levels
    "one_driver":           set(),
    "two_drivers":          {("SW.both", "N", "011"), ("SW.both", "N", "101"),
                             ("SW.gate", "Y", "011"), ("SW.gate", "Y", "101")},
    # diode-connected NMOS before the pin, and on the pin
    "diode_inner":          set(),
    "diode_pin":            {("SW.pin", "Y", "0")},
    # writes against a keeper whose level has one drop more than the written one, as many drops
    # (a 1 through NMOS at 11), and fewer
    "write_tgate_weak_keeper": set(),
    "write_nmos_weak_keeper":  {("SW.both", "Q", "11"), ("SW.gate", "QN", "11"), ("SW.gate", "F", "11")},
    "jam":                     {(rule, net, vector) for vector in ("01", "11")
                                for rule, net in (("SW.both", "Q"), ("SW.gate", "QN"))},
    # a driven loop net whose feedback no value turns on
    "idle_feedback":           set(),
    # latch in hold, and a loop that holds neither value
    "latch_hold":           set(),
    "loop_no_hold":         {(rule, net, vector) for vector in ("00", "10")
                             for rule, net in (("SW.hold", "M"), ("SW.gate", "M"), ("SW.gate", "QN"))},
    # six loops that need stored values, and seven
    "six_latches":          set(),
    "seven_latches":        {("SW.loops", "Q7", "0"), ("SW.loops", "Q7", "1")},
    # the fixed 18A and 13A, and 13A with module 2's inputs swapped (13B)
    "fa18a":                set(),
    "fa13a":                set(),
    "fa13b":                {("SW.gate", "SUM", "111"), ("SW.gate", "S_N", "111")},
}


@pytest.mark.parametrize("cell", PAIRS)
def test_case_findings(tmp_path, cell):
    code = run(tmp_path, cell)
    assert found(tmp_path, cell) == PAIRS[cell]
    assert code == (FAIL if PAIRS[cell] else PASS)
    assert report(tmp_path, cell)["verdict"] == ("fail" if PAIRS[cell] else "pass")


def test_weak_node_is_listed_with_its_leaking_device(tmp_path):
    assert run(tmp_path, "weak_inner") == PASS
    assert weak(tmp_path, "weak_inner") == {("N", "1", 1): ["1"]}
    assert leaking(tmp_path, "weak_inner") == {("X4", "N"): ["1"]}
    assert report(tmp_path, "weak_inner")["vectors"]["1"]["Y"] == {"level": "0", "drops": 0}


def test_one_drop_and_two_drops_at_a_gate(tmp_path):
    assert run(tmp_path, "gate_weak", "gate_doubly_weak") == FAIL
    assert report(tmp_path, "gate_weak")["vectors"]["11"]["M"] == {"level": "1", "drops": 1}
    assert report(tmp_path, "gate_doubly_weak")["vectors"]["11"]["M"] == {"level": "1", "drops": 2}
    assert report(tmp_path, "gate_doubly_weak")["vectors"]["11"]["Y"] == {"level": "X", "drops": None}

    # N's weak 1 turns the PMOS that it gates off, and it leaks; M's weak 0 at 00 does the same to
    # the inverter's NMOS, while its doubly weak 1 at 11 leaves the inverter undetermined
    assert leaking(tmp_path, "gate_doubly_weak") == {("X5", "N"): ["10", "11"], ("X7", "M"): ["00"]}


def test_transmission_gate_passes_both_levels_strongly(tmp_path):
    assert run(tmp_path, "tgate_mux") == PASS
    levels = {vector: nets["Y"] for vector, nets in report(tmp_path, "tgate_mux")["vectors"].items()}
    assert len(levels) == 8
    assert all(level["drops"] == 0 for level in levels.values())
    assert levels["101"]["level"] == "1" and levels["010"]["level"] == "1" and levels["100"]["level"] == "0"


def test_parallel_paths_fewest_drops_in_both_orders(tmp_path):
    # M has a one-drop pull-up (gate A) and a two-drop one (gate N, a weak 1) in parallel
    assert run(tmp_path, "parallel_fewer_first", "parallel_more_first") == PASS
    for cell in ("parallel_fewer_first", "parallel_more_first"):
        assert report(tmp_path, cell)["vectors"]["1"]["M"] == {"level": "1", "drops": 1}, cell
        assert weak(tmp_path, cell) == {("N", "1", 1): ["1"], ("M", "1", 1): ["1"]}, cell


def test_series_node_may_float_but_not_be_driven_to_both_levels(tmp_path):
    assert run(tmp_path, "stack_node") == PASS
    result = report(tmp_path, "stack_node")
    assert result["judged"] == ["Y"]
    assert result["vectors"]["00"]["N"] == {"level": "Z", "drops": None}

    # judged still names the nets that reach a gate or a pin
    assert run(tmp_path, "crowbar") == FAIL
    result = report(tmp_path, "crowbar")
    assert result["judged"] == ["Y"]
    assert result["vectors"]["01"]["N"] == {"level": "both", "drops": None}
    assert result["findings"][0]["message"].startswith(
        "SW.both: N (sources and drains only) at vector 01 of A B is driven to both levels")


def test_diode_gives_a_weak_level(tmp_path):
    assert run(tmp_path, "diode_inner") == PASS
    assert weak(tmp_path, "diode_inner") == {("N2", "1", 1): ["0"]}
    assert report(tmp_path, "diode_inner")["vectors"]["1"]["N2"] == {"level": "0", "drops": 0}


def test_latch_in_hold_holds_each_stored_value(tmp_path):
    assert run(tmp_path, "latch_hold") == PASS
    result = report(tmp_path, "latch_hold")
    assert sorted(result["stored"]) == ["00", "10"]
    for vector in ("00", "10"):
        cases = result["stored"][vector]
        assert [case["values"] for case in cases] == [{"M": "0"}, {"M": "1"}]
        assert all(case["holds"] and case["settled"] for case in cases)
        assert [case["levels"]["QN"]["level"] for case in cases] == ["1", "0"]
    assert result["vectors"]["01"]["QN"] == {"level": "1", "drops": 0}
    assert result["vectors"]["11"]["QN"] == {"level": "0", "drops": 0}


def test_loop_that_holds_nothing_does_not_settle_and_fails(tmp_path):
    assert run(tmp_path, "loop_no_hold") == FAIL
    result = report(tmp_path, "loop_no_hold")
    assert result["unsettled"] == ["00", "10"]
    assert all(not case["holds"] for vector in ("00", "10") for case in result["stored"][vector])


def swapped(net):
    return {"P": "Q", "Q": "P"}.get(net, net)


@pytest.mark.parametrize("pair, code", [(("restore_QP", "restore_PQ"), FAIL),
                                         (("restore_weak_QP", "restore_weak_PQ"), PASS),
                                         (("write_differential_PQ", "write_differential_QP"), FAIL)])
def test_loop_nets_give_one_verdict_in_either_name_order(tmp_path, pair, code):
    # Q of the first case is P of the second. Nets that an input reaches are given values before
    # the other loop nets, the more strongly driven first, so the two reports differ only in the
    # names.
    first, second = pair
    assert run(tmp_path, first) == run(tmp_path, second) == code
    assert {(rule, swapped(net), bits) for rule, net, bits in found(tmp_path, first)} == \
        found(tmp_path, second)
    assert {(swapped(net), bits): fight for (net, bits), fight in fights(tmp_path, first).items()} == \
        fights(tmp_path, second)

    # A latch in hold stores its values on the first net by name, so the cases of a vector are
    # compared as a whole.
    def outcomes(result, bits, names):
        cases = [case["levels"] for case in result["stored"].get(bits, [])] or [result["vectors"][bits]]
        return sorted(json.dumps({names(net): level for net, level in levels.items()}, sort_keys=True)
                      for levels in cases)

    one, other = report(tmp_path, first), report(tmp_path, second)
    for bits in one["vectors"]:
        assert outcomes(one, bits, swapped) == outcomes(other, bits, str), bits


def test_restorer_as_strong_as_the_driver_is_driven_to_both_levels(tmp_path):
    # The PMOS restorer passes a strong 1 against the strong 0 of Q's own inverter, and the weak
    # one passes a 1 of 1 drop, which loses.
    assert run(tmp_path, "restore_QP", "restore_weak_QP") == FAIL
    assert found(tmp_path, "restore_QP") == {("SW.both", "Q", "1"), ("SW.gate", "P", "1"),
                                             ("SW.gate", "Y", "1")}
    assert report(tmp_path, "restore_QP")["fights"] == []
    assert report(tmp_path, "restore_QP")["vectors"]["1"]["Q"] == {"level": "both", "drops": None}
    assert fights(tmp_path, "restore_weak_QP") == {("Q", "1"): ("0", 0, "1", 1, ["X4"])}
    assert report(tmp_path, "restore_weak_QP")["vectors"]["1"]["Y"] == {"level": "0", "drops": 0}


@pytest.mark.xfail(strict=True, reason="the rule counts drops and not widths, so the strong 1 of the 0.3 um "
                                       "restorer ties the strong 0 of the 1 um NMOS and Q is driven to both "
                                       "levels, although the restorer is sized to lose")
def test_narrow_restorer_loses_to_the_inverter(tmp_path):
    assert run(tmp_path, "restore_QP") == PASS


def test_fight_through_undetermined_devices_is_not_resolved(tmp_path):
    # At 01 P is written a strong 0 and Q a weak 1. With a 1 held on P, Q is driven to both
    # levels, so the 1 that X6 passes back to P has no drop count.
    assert run(tmp_path, "write_differential_PQ") == FAIL
    assert found(tmp_path, "write_differential_PQ") == {
        ("SW.both", "P", "01"), ("SW.gate", "Q", "01"), ("SW.gate", "Y", "01"),
        ("SW.both", "Q", "11"), ("SW.gate", "P", "11"), ("SW.gate", "Y", "11")}
    message = next(finding["message"] for finding in report(tmp_path, "write_differential_PQ")["findings"]
                   if finding["rule"] == "SW.both" and finding["vector"] == "01")
    assert message == ("SW.both: P (gate) at vector 01 of D WE is driven to both levels, the driven strong 0 "
                       "(0 drops) against the loop's 1 of undetermined drops through X6; limit a loop level "
                       "of more drops than the driven level")


@pytest.mark.xfail(strict=True, reason="the rule counts drops and not widths, and it leaves a fight "
                                       "unresolved where the loop's level passes an undetermined device, "
                                       "although the two sides of the write flip the latch together")
def test_differential_write_flips_the_latch(tmp_path):
    assert run(tmp_path, "write_differential_PQ") == PASS


def test_feedback_that_no_value_turns_on_is_no_fight(tmp_path):
    # G is a 1 whenever N is determined, so X8 can't pass the 1 that N does not hold
    assert run(tmp_path, "idle_feedback") == PASS
    result = report(tmp_path, "idle_feedback")
    assert result["fights"] == [] and result["stored"] == {}
    assert result["vectors"]["1"]["N"] == {"level": "0", "drops": 0}


def test_write_wins_only_over_a_weaker_keeper(tmp_path):
    assert run(tmp_path, "write_tgate_weak_keeper", "write_nmos_weak_keeper", "jam") == FAIL

    # the written 0 and the written 1 each win over the keeper's level of 1 drop
    assert fights(tmp_path, "write_tgate_weak_keeper") == {("Q", "01"): ("0", 0, "1", 1, ["X8"]),
                                                          ("Q", "11"): ("1", 0, "0", 1, ["X9"])}
    levels = report(tmp_path, "write_tgate_weak_keeper")["vectors"]
    assert levels["01"]["QN"] == {"level": "1", "drops": 0}
    assert levels["11"]["QN"] == {"level": "0", "drops": 0}

    # the 1 passed by the NMOS has as many drops as the keeper's 0, so only the written 0 wins
    assert fights(tmp_path, "write_nmos_weak_keeper") == {("Q", "01"): ("0", 0, "1", 1, ["X8"])}
    levels = report(tmp_path, "write_nmos_weak_keeper")["vectors"]
    assert levels["11"]["Q"] == {"level": "both", "drops": None}
    message = next(finding["message"] for finding in report(tmp_path, "write_nmos_weak_keeper")["findings"]
                   if finding["rule"] == "SW.both")
    assert message == ("SW.both: Q (gate) at vector 11 of D WE is driven to both levels, the driven weak 1 "
                       "(1 drop) against the loop's weak 0 (1 drop) through X9; limit a loop level of more "
                       "drops than the driven level")

    # full inverters keep a strong level, which no write through X0 beats
    assert report(tmp_path, "jam")["fights"] == []
    assert report(tmp_path, "jam")["stored"]["00"][0]["holds"]


def test_seven_loop_nets_are_not_evaluated(tmp_path):
    assert run(tmp_path, "six_latches", "seven_latches") == FAIL
    cases = report(tmp_path, "six_latches")["stored"]["1"]
    assert len(cases) == 64 and all(case["holds"] for case in cases)
    assert cases[-1]["values"] == {f"Q{k}": "1" for k in range(1, 7)}

    result = report(tmp_path, "seven_latches")
    assert result["stored"] == {} and len(result["findings"]) == 2
    assert result["findings"][0]["message"] == ("SW.loops: vector 0 of A has more than 6 loop nets to give "
                                                "values (Q1 Q2 Q3 Q4 Q5 Q6 Q7); not evaluated")
    assert result["vectors"]["0"]["Q7"] == {"level": "X", "drops": None}


def test_six_inputs_give_64_vectors(tmp_path):
    assert run(tmp_path, "six_inputs") == PASS
    result = report(tmp_path, "six_inputs")
    assert result["inputs"] == ["A", "B", "C", "D", "E", "F"]
    assert len(result["vectors"]) == 64
    assert result["vectors"]["111111"]["Y"] == {"level": "0", "drops": 0}
    assert result["vectors"]["111110"]["Y"] == {"level": "1", "drops": 0}


def test_three_state_output_is_not_judged_while_disabled(tmp_path):
    assert run(tmp_path, "three_state") == FAIL
    assert found(tmp_path, "three_state") == {("SW.float", "Y", "00"), ("SW.float", "Y", "10")}
    assert run(tmp_path, "three_state", liberty=CASES / "three_state.lib") == PASS
    assert report(tmp_path, "three_state")["three_state"] == {"Y": "!EN"}


# ----------------------------------------------------------------------
# adders
# ----------------------------------------------------------------------

def test_paper_serf_adder_fails(tmp_path):
    # MID is a weak 1 at A = B = 1, so the mux passes A with two drops
    assert run(tmp_path, "paper_fa18a") == FAIL
    assert found(tmp_path, "paper_fa18a") == {
        ("SW.pin", "COUT", "010"), ("SW.pin", "COUT", "100"), ("SW.pin", "COUT", "110"),
        ("SW.pin", "COUT", "111"), ("SW.pin", "SUM", "001"), ("SW.pin", "SUM", "111"),
        ("SW.gate", "COUT", "110"), ("SW.gate", "COUT", "111")}
    assert report(tmp_path, "paper_fa18a")["vectors"]["110"]["COUT"] == {"level": "1", "drops": 2}


def test_library_adder_with_the_paper_carry_mux_fails(tmp_path):
    assert run(tmp_path, "fa18a_mid_mux") == FAIL
    assert found(tmp_path, "fa18a_mid_mux") == {("SW.gate", "CARRY", "110"), ("SW.gate", "CARRY", "111"),
                                                ("SW.gate", "CO_N", "110"), ("SW.gate", "CO_N", "111")}
    assert report(tmp_path, "fa18a_mid_mux")["vectors"]["111"]["CARRY"] == {"level": "1", "drops": 2}


def test_loop_net_that_an_input_drives_keeps_the_value_that_holds(tmp_path):
    # MID gates XN5, which joins CI through SUM and XN4 back to MID. At 011 XN2 drives MID to a
    # strong 0, and a 1 at MID would turn XN5 on against it with 1 drop, so only 0 holds and
    # nothing is stored.
    assert run(tmp_path, "fa18a") == PASS
    result = report(tmp_path, "fa18a")
    assert result["stored"] == {} and result["unsettled"] == []
    assert fights(tmp_path, "fa18a") == {("MID", bits): ("0", 0, "1", 1, ["XN4", "XN5"])
                                         for bits in ("011", "101")}
    assert result["vectors"]["011"]["MID"] == {"level": "0", "drops": 0}
    assert result["vectors"]["011"]["SUM"] == {"level": "0", "drops": 0}
    assert result["vectors"]["111"]["SUM"] == {"level": "1", "drops": 1}


def test_swapped_13a_fails_on_sum_at_111(tmp_path):
    assert run(tmp_path, "fa13a", "fa13b") == FAIL
    assert report(tmp_path, "fa13b")["vectors"]["111"]["SUM"] == {"level": "1", "drops": 2}
    assert report(tmp_path, "fa13a")["vectors"]["111"]["SUM"] == {"level": "1", "drops": 1}


def test_library_xor2(tmp_path):
    assert run(tmp_path, "oxa_xor2_1", extracted=LIBRARY / "oxa_xor2_1", settings=LIBRARY) == PASS
    result = report(tmp_path, "oxa_xor2_1")
    assert result["inputs"] == ["A", "B"] and result["outputs"] == ["X"]
    assert result["judged"] == ["X", "XN"]
    assert weak(tmp_path, "oxa_xor2_1") == {("XN", "0", 1): ["01"], ("XN", "1", 1): ["11"]}

    # XP3 and XN3 form the restoring inverter
    assert leaking(tmp_path, "oxa_xor2_1") == {("XP3", "XN"): ["11"], ("XN3", "XN"): ["01"]}


def test_library_9b(tmp_path):
    assert run(tmp_path, "oxa_fa9b_1", extracted=LIBRARY / "oxa_fa9b_1", settings=LIBRARY) == PASS
    result = report(tmp_path, "oxa_fa9b_1")
    assert result["judged"] == ["CARRY", "CO_N", "MID", "MID_N", "SUM", "S_N"]

    # D is doubly weak at 111 but reaches only the PMOS source of module 2, which CI = 1 holds off
    assert weak(tmp_path, "oxa_fa9b_1")[("D", "1", 2)] == ["111"]
    assert weak(tmp_path, "oxa_fa9b_1")[("MID", "1", 1)] == ["110", "111"]
    assert leaking(tmp_path, "oxa_fa9b_1")[("XP4", "MID")] == ["110", "111"]
    assert all(result["vectors"][vector][pin]["drops"] == 0 for vector in result["vectors"]
               for pin in ("S_N", "CO_N"))


# ----------------------------------------------------------------------
# inputs that can't be read
# ----------------------------------------------------------------------

INVERTER = ".subckt nokit_inv A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n" \
           "X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends nokit_inv\n"

# each garbled netlist, and the start of the deck's message about it
GARBLED = {
    "unparsed line":   (lambda text: text.replace(".ends", "this line is no spice\n.ends"), ""),
    "unknown control": (lambda text: text.replace(".ends", ".probe v(N)\n.ends"),
                        "statement not understood: .probe"),
    "param":           (lambda text: text.replace(".ends", ".param width=1u\n.ends"),
                        "statement not understood: .param"),
    "global":          (lambda text: text.replace(".ends", ".global NG\n.ends"),
                        "statement not understood: .global"),
    "include":         (lambda text: text.replace(".ends", ".include nokit.spice\n.ends"),
                        "statement not understood: .include"),
    "lib":             (lambda text: text.replace(".ends", ".lib nokit.lib tt\n.ends"),
                        "statement not understood: .lib"),
    "model":           (lambda text: text.replace(".ends", ".model nokit_nmos nmos\n.ends"),
                        "statement not understood: .model"),
    "resistor":        (lambda text: text.replace(".ends", "R1 N Y 1k\n.ends"),
                        "R1 is no sg13_lv_nmos or sg13_lv_pmos"),
    "other model":     (lambda text: text.replace(".ends", "X9 N A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends"),
                        "X9 calls subcircuit SG13_HV_NMOS"),
    "subcircuit call": (lambda text: INVERTER + text.replace(".ends", "X9 N Y VDD VSS nokit_inv\n.ends"),
                        "X9 calls subcircuit NOKIT_INV, which is no sg13_lv_nmos or sg13_lv_pmos"),
    "three terminals": (lambda text: text.replace(".ends", "X9 N A VSS sg13_lv_nmos w=1u l=1u\n.ends"),
                        "X9: 3 nets"),
    "no VDD port":     (lambda text: text.replace("A Y VDD VSS", "A Y VSS"), "has no port VDD"),
    "other name":      (lambda text: text.replace("weak_inner", "nokit_cell"), "no subcircuit weak_inner"),
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_netlist_is_an_error(tmp_path, capsys, kind):
    change, said = GARBLED[kind]
    extracted, cells = copy_case(tmp_path, "weak_inner", text=change)
    assert run(tmp_path / "out", "weak_inner", extracted=extracted, settings=cells) == ERROR
    assert not (tmp_path / "out" / "weak_inner.json").exists()
    line = capsys.readouterr().out
    assert line.startswith("swing: weak_inner ERROR ") and said in line, line


@pytest.mark.parametrize("settings", [
    "height = \"single\"\n",
    "outputs = \"Y\"\n",
    "outputs = [\"Q\"]\n",
    "outputs = [\"Y\"\n",
    "outputs = [\"Y\"]\nfunction = \"!A\"\n",
])
def test_bad_settings_are_an_error(tmp_path, settings):
    extracted, cells = copy_case(tmp_path, "weak_inner", settings=settings)
    assert run(tmp_path / "out", "weak_inner", extracted=extracted, settings=cells) == ERROR


def test_outputs_must_be_the_function_tables_pins(tmp_path, capsys):
    # two outputs with the function table, and each left out of outputs or of the table in turn
    def settings(outputs, pins):
        table = "".join(f'{pin} = "A"\n' for pin in pins)
        return f"outputs = [{', '.join(repr(pin) for pin in outputs)}]\n\n[function]\n{table}"

    change = lambda text: text.replace(".ends", "X6 Z N VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                                                "X7 Z N VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends") \
                              .replace("A Y VDD VSS", "A Y Z VDD VSS")
    extracted, cells = copy_case(tmp_path, "weak_inner", text=change, settings=settings("YZ", "zy"))
    assert run(tmp_path / "out", "weak_inner", extracted=extracted, settings=cells) == PASS
    assert report(tmp_path / "out", "weak_inner")["inputs"] == ["A"]

    for outputs, pins in (("Y", "YZ"), ("Z", "YZ"), ("YZ", "Y"), ("YZ", "Z"), ("YZ", "")):
        copy_case(tmp_path, "weak_inner", text=change, settings=settings(outputs, pins))
        capsys.readouterr()
        assert run(tmp_path / "out", "weak_inner", extracted=extracted, settings=cells) == ERROR, \
            (outputs, pins)
        assert "differ from the pins of the function table" in capsys.readouterr().out


def test_missing_files_and_seven_inputs_are_errors(tmp_path, capsys):
    extracted, cells = copy_case(tmp_path, "weak_inner")
    (cells / "weak_inner" / "weak_inner.toml").unlink()
    assert run(tmp_path / "out", "weak_inner", extracted=extracted, settings=cells) == ERROR
    assert run(tmp_path / "out", "weak_inner", extracted=tmp_path / "none") == ERROR
    assert run(tmp_path / "out", "seven_inputs") == ERROR
    assert "7 inputs" in capsys.readouterr().out


def test_stale_report_of_an_unreadable_cell_is_removed(tmp_path):
    (tmp_path / "seven_inputs.json").write_text("{}")
    (tmp_path / "seven_inputs.lyrdb").write_text("")
    assert run(tmp_path, "seven_inputs") == ERROR
    assert not (tmp_path / "seven_inputs.json").exists() and not (tmp_path / "seven_inputs.lyrdb").exists()


def test_worst_exit_wins_and_every_cell_is_reported(tmp_path, capsys):
    assert run(tmp_path, "weak_inner", "seven_inputs", "weak_pin") == ERROR
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("swing:")]
    assert [line.split()[1] for line in lines] == ["weak_inner", "seven_inputs", "weak_pin"]
    assert [line.split()[2] for line in lines] == ["PASS", "ERROR", "FAIL"]
    assert run(tmp_path, "weak_pin", "weak_inner") == FAIL


# ----------------------------------------------------------------------
# reports and entry points
# ----------------------------------------------------------------------

def test_marker_database_has_one_category_a_clause(tmp_path):
    assert run(tmp_path, "gate_doubly_weak") == FAIL
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "gate_doubly_weak.lyrdb"))
    names = {category.name() for category in database.each_category()}
    assert names == set(RULES) | set(LISTINGS) == set(RULES) | {"SW.weak", "SW.leak", "SW.fight"}
    texts = {}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        texts.setdefault(rule, []).extend(value.string() for value in item.each_value())
    assert len(texts["SW.gate"]) == 2
    message = next(text for text in texts["SW.gate"] if text.startswith("SW.gate: M "))
    assert "vector 11" in message and "2 drops" in message
    assert len(texts["SW.leak"]) == 2 and len(texts["SW.weak"]) == 3


def test_marker_database_lists_each_fight(tmp_path):
    assert run(tmp_path, "write_tgate_weak_keeper") == PASS
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "write_tgate_weak_keeper.lyrdb"))
    texts = [value.string() for item in database.each_item()
             if database.category_by_id(item.category_id()).name() == "SW.fight"
             for value in item.each_value()]
    assert texts == ["SW.fight: Q at vector 01 of D WE is resolved to the driven strong 0 (0 drops) over the "
                     "loop's weak 1 (1 drop) through X8",
                     "SW.fight: Q at vector 11 of D WE is resolved to the driven strong 1 (0 drops) over the "
                     "loop's weak 0 (1 drop) through X9"]


def test_each_clause_gives_its_own_limit(tmp_path):
    assert run(tmp_path, "floating_gate", "two_drivers", "crowbar") == FAIL
    messages = {(finding["rule"], finding["net"], finding["vector"]): finding["message"]
                for cell in ("floating_gate", "two_drivers", "crowbar")
                for finding in report(tmp_path, cell)["findings"]}
    assert messages[("SW.float", "N", "00")] == ("SW.float: N (gate) at vector 00 of A B is floating (Z, no "
                                                "drop count); limit a level from a supply or an input")
    assert messages[("SW.gate", "Y", "00")] == ("SW.gate: Y (pin) at vector 00 of A B is undetermined (X, no "
                                               "drop count); limit a determined level of 1 drop")
    assert messages[("SW.both", "N", "011")] == ("SW.both: N (gate) at vector 011 of A B S is driven to both "
                                                "levels (no drop count); limit one level")
    assert messages[("SW.both", "N", "01")].endswith("; limit one level")


def test_json_keys(tmp_path):
    run(tmp_path, "weak_pin")
    result = report(tmp_path, "weak_pin")
    assert list(result)[:11] == ["cell", "netlist", "inputs", "outputs", "verdict", "judged", "vectors",
                                 "weak", "leaking", "fights", "findings"]
    assert result["netlist"] == "tests/cases/swing/extracted/weak_pin.spice"
    assert result["vectors"]["0"] == {"A": {"level": "0", "drops": 0}, "Y": {"level": "0", "drops": 0},
                                      "AN": {"level": "1", "drops": 0}}
    finding = result["findings"][0]
    assert {key: finding[key] for key in ("rule", "net", "vector", "drops")} == \
        {"rule": "SW.pin", "net": "Y", "vector": "1", "drops": 1}
    assert finding["message"].startswith("SW.pin: output Y at vector 1 of A is a weak 1 (1 drop)")


def test_module_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "oxadderdeck.decks.swing", "oxa_xor2_1",
                             "--extracted", str(LIBRARY / "oxa_xor2_1"), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == PASS, result.stdout + result.stderr
    assert result.stdout.startswith("swing: oxa_xor2_1 PASS 4 vectors, 0 findings")


def test_module_command_prints_each_finding(tmp_path):
    result = subprocess.run([sys.executable, "-m", "oxadderdeck.decks.swing", "weak_pin",
                             "--extracted", str(CASES / "extracted"), "--cells", str(CASES / "cells"),
                             "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == FAIL, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("swing: weak_pin FAIL")
    assert lines[1].startswith("    SW.pin: output Y at vector 1 of A is a weak 1")


def test_klayout_command(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    result = subprocess.run([klayout, "-b", "-r", "oxadderdeck/decks/swing.py", "-rd", "cell=weak_pin",
                             "-rd", f"extracted={CASES / 'extracted'}", "-rd", f"cells={CASES / 'cells'}",
                             "-rd", f"out={tmp_path}"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == FAIL, result.stdout + result.stderr
    assert report(tmp_path, "weak_pin")["findings"][0]["rule"] == "SW.pin"
