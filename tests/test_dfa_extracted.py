from pathlib import Path

from bench import Bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dfa_study"
EXTRACTED = Bench(ROOT / "benches" / "dfa_extracted.tcl", CASES)


def test_schematic_view_is_the_hand_written_cdl():
    assert EXTRACTED.value("dfa_extracted::netlist schematic") == str(ROOT / "cells" / "ilde_dfa_1" / "ilde_dfa_1.cdl")


def test_missing_extracted_netlist_fails():
    EXTRACTED.fails("set dfa_extracted::extracted /nonexistent/ilde_dfa_1.spice\n"
                    "dfa_extracted::netlist extracted", "run `make extract` first")


def test_unknown_view_fails():
    EXTRACTED.fails("dfa_extracted::netlist layout", "no view layout")


def test_change_in_both_orders():
    assert EXTRACTED.value("dfa_extracted::change 100.0 110.0") == "+10.0"
    assert EXTRACTED.value("dfa_extracted::change 110.0 100.0") == "-9.1"


def test_change_from_zero_fails():
    EXTRACTED.fails("dfa_extracted::change 0 1", "no relative change")


def test_missing_results_fail():
    EXTRACTED.fails("set dfa_extracted::runs /nonexistent\n"
                    "dfa_extracted::stored tt_025C_1v80 extracted", "/nonexistent")


def test_summary_needs_eight_cycles():
    EXTRACTED.fails("dfa_extracted::summary {commit x view extracted netlist x leakage {} "
                    "cycles {{cycle 1 code 0}}}", "1 cycles stored where there are 8")


def test_bad_command_line_fails():
    EXTRACTED.fails("dfa_extracted::main {run}", "usage")
    EXTRACTED.fails("dfa_extracted::main {report extra}", "usage")
    EXTRACTED.fails("dfa_extracted::main {draw}", "usage")
