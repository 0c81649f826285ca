import subprocess
from pathlib import Path

import pytest

from probe import Probe, output

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "clocked"
DESCRIPTION = "cells/ilde_dfa_1/ilde_dfa_1.tcl"
PS = 1e-12
FJ = 1e-15

PROBE = Probe(f"set description [description::read {DESCRIPTION}]\n")
value = PROBE.value
fails = PROBE.fails

# vector codes, A as the most significant bit: 001 makes SUM and COUT_N, 111
# makes SUM and COUT
VECTORS = {1: "A 0 A_N 1 B 0 B_N 1 CIN 1 CIN_N 0", 7: "A 1 A_N 0 B 1 B_N 0 CIN 1 CIN_N 0"}


def run(code, file, stop=800e-12, slew=0, load=0):
    return (f"[dict create id {code} file {file} code {code} vector {{{VECTORS[code]}}}"
            f" slew {slew} load {load} fall 400e-12 stop {stop}]")


def measured(case, code=1, file="run_0001.txt", stop=800e-12):
    return f"clocked::measure_run $description {{{CASES / case}}} {run(code, file, stop)} 1.8"


def near(hand):
    return pytest.approx(hand, rel=1e-9, abs=0)


def figures(script):
    return [float(word) for word in value(script).split()]


# vectors

def test_legal_vectors_of_the_cell():
    lines = value("join [clocked::vectors $description] \\n").splitlines()
    assert len(lines) == 8
    assert lines[1] == VECTORS[1] and lines[7] == VECTORS[7]


def test_each_vector_evaluates_one_rail_of_each_pair():
    for code, expected in ((1, "SUM 1 SUM_N 0 COUT 0 COUT_N 1"), (7, "SUM 1 SUM_N 0 COUT 1 COUT_N 0")):
        got = value(f"clocked::evaluates $description {{{VECTORS[code]}}}")
        assert got == expected


def test_one_run_a_vector_and_grid_point():
    assert value("llength [clocked::runs $description]") == "392"


def test_static_cell_has_no_vectors():
    static = Probe("set description [description::read cells/ilde_ha_1/ilde_ha_1.tcl]\n")
    static.fails("clocked::vectors $description", "vectors", "ilde_ha_1 has no legal pairs")


# one run

def test_run_of_vector_001():
    words = figures(f"set r [{measured('crossing')}]\n"
                    "list {*}[dict values [dict get $r outputs SUM rise]] {*}[dict values [dict get $r outputs SUM fall]]"
                    " {*}[dict values [dict get $r outputs COUT_N rise]] [dict get $r pin rise] [dict get $r pin fall]"
                    " [dict get $r held SUM_N] [dict get $r held COUT]")
    # CLK crosses 0.9 V at 55 ps and 405 ps. SUM crosses its levels on
    # straight edges from 130 to 170 ps and 460 to 480 ps.
    assert words[0:3] == [near(95 * PS), near(24 * PS), near((5 * 1.8 - 2 * 0.5 * 1.8 * 1.8) / 2 * FJ)]
    assert words[3:6] == [near(65 * PS), near(12 * PS), near(6 * 1.8 / 2 * FJ)]
    assert words[6:8] == [near(70 * PS), near(30 * PS)]
    assert words[9:11] == [near(0.1 * 1.8 * FJ), near(0.15 * 1.8 * FJ)]
    assert words[11:13] == [near(0.05), 0.0]


def test_run_of_a_vector_missing_from_the_folder_fails(tmp_path):
    fails(f"clocked::measure_run $description {{{tmp_path}}} {run(1, 'run_0001.txt')} 1.8",
          "read_wrdata", "no such file")


def test_run_without_an_output_fails():
    fails(measured("missing"), "vector", "no vector v(cout_n)")


def test_run_with_a_garbled_field_fails():
    fails(measured("garbled"), "read_wrdata", "'1.8o' is not a number")


def test_run_whose_output_does_not_evaluate_fails():
    fails(measured("no_evaluation"), "settled", "v(sum) ends at 0.0000000000e+00 V")


def test_run_that_ends_just_past_its_stop_passes():
    assert value(f"dict get [{measured('crossing', stop=800e-12 * (1 + 0.5e-9))}] id") == "1"


def test_run_that_ends_just_short_of_its_stop_fails():
    fails(measured("crossing", stop=800e-12 * (1 + 2e-9)), "measure_run", "short of")


def test_clock_pin_that_takes_a_little_charge_on_its_rise_passes():
    assert figures(f"dict get [{measured('pin_takes')}] pin rise")[0] == near(0.5 * 1e-9 * 10 * PS * 1.8)


def test_clock_pin_that_gives_charge_on_its_rise_fails():
    fails(measured("pin_gives"), "measure_run", "the clock pin's energy on its rise is -9e-21 J")


# the largest over vectors

SLOW = f"[{measured('crossing', 1, 'run_0001.txt')}]"
FAST = f"[{measured('crossing', 7, 'run_0007.txt')}]"


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)], ids=["001-first", "111-first"])
def test_each_figure_takes_the_largest_vector(order):
    script = (f"set t [clocked::largest [list {order[0]} {order[1]}]]\n"
              "set out {}\n"
              "foreach edge {rise fall} { foreach figure {delay transition energy} {"
              " lappend out [dict get $t arcs SUM $edge $figure {0 0}] [dict get $t arcs SUM $edge winners $figure {0 0}] } }\n"
              "lappend out [dict get $t pin rise {0 0}] [dict get $t pin fall {0 0}]\n"
              "set out")
    words = figures(script)
    # 001: rise 95 ps, 24 ps, 2.88 fJ; fall 65 ps, 12 ps, 5.4 fJ
    # 111: rise 85 ps, 48 ps, 7.38 fJ; fall 55 ps, 36 ps, 2.7 fJ
    assert words[0:6] == [near(95 * PS), 1, near(48 * PS), 7, near((10 * 1.8 - 2 * 0.5 * 1.8 * 1.8) / 2 * FJ), 7]
    assert words[6:12] == [near(65 * PS), 1, near(36 * PS), 7, near(6 * 1.8 / 2 * FJ), 1]
    # the pin: 001 takes 0.1 fC and gives back 0.15 fC, 111 the other way
    assert words[12:14] == [near(0.15 * 1.8 * FJ), near(0.15 * 1.8 * FJ)]


def test_outputs_of_one_vector_only_come_from_it():
    words = value(f"set t [clocked::largest [list {SLOW} {FAST}]]\n"
                  "list [dict get $t arcs COUT_N rise winners delay {0 0}] [dict get $t arcs COUT rise winners delay {0 0}]").split()
    assert words == ["1", "7"]


# every vector at every point

def complete(drop=None, twice=None):
    return ("set results {}\n"
            "for {set code 0} {$code < 8} {incr code} { for {set s 0} {$s < 7} {incr s} { for {set l 0} {$l < 7} {incr l} {"
            " lappend results [dict create id 0 code $code slew $s load $l] } } }\n"
            + (f"set results [lreplace $results {drop} {drop}]\n" if drop is not None else "")
            + (f"lappend results [lindex $results {twice}]\n" if twice is not None else "")
            + "clocked::complete $description $results")


def test_every_vector_at_every_point_is_complete():
    assert value(complete() + "\nexpr 1") == "1"


def test_vector_missing_at_a_point_fails():
    fails(complete(drop=7 * 49 + 48), "complete", "vector 7 has no run at point 6 6")


def test_vector_twice_at_a_point_fails():
    fails(complete(twice=0), "complete", "vector 0 has two runs at point 0 0")


# make rules

def rules(*arguments):
    return subprocess.run(["tclsh", "characterise/rules.tcl", *arguments, "tt_025C_1v80",
                           "cells/ilde_ha_1/ilde_ha_1.tcl", DESCRIPTION], cwd=ROOT, capture_output=True, text=True)


def test_rules_run_no_clock_arcs_by_default():
    result = rules()
    assert result.returncode == 0, output(result)
    assert "CHAR_CLOCK = \n" in result.stdout and "char.tcl clock" not in result.stdout, result.stdout


def test_rules_with_clock_arcs_write_one_folder_a_dynamic_cell_and_corner():
    result = rules("-clock", "1")
    assert result.returncode == 0, output(result)
    folder = "build/char/tt_025C_1v80/ilde_dfa_1"
    assert f"CHAR_CLOCK = {folder}/clock/results.tcl\n" in result.stdout, result.stdout
    assert (f"\t$(TCLSH) characterise/char.tcl clock {DESCRIPTION} build/extracted/ilde_dfa_1.spice"
            f" tt_025C_1v80 {folder}\n") in result.stdout, result.stdout
    assert "CHAR_CELLS = ilde_ha_1\n" in result.stdout, result.stdout


def test_rules_refuse_another_clock_value():
    result = rules("-clock", "yes")
    assert result.returncode == 2 and "-clock takes 0 or 1" in result.stderr, output(result)


# windows: wrdata prints ten digits, so a sample within a billionth of an end counts

def last_time(to):
    return float(value(f"set w [measure::read_wrdata {{{CASES / 'crossing' / 'run_0001.txt'}}}]\n"
                       f"lindex [measure::vector [clocked::window $w 0 {to!r}] time] end"))


def test_window_takes_a_sample_just_past_its_end():
    assert last_time(400e-12 * (1 - 0.5e-9)) == 400e-12


def test_window_leaves_out_a_sample_further_past_its_end():
    assert last_time(400e-12 * (1 - 2e-9)) == 200e-12


def test_window_of_one_sample_fails():
    fails(f"clocked::window [measure::read_wrdata {{{CASES / 'crossing' / 'run_0001.txt'}}}] 400e-12 401e-12",
          "window", "fewer than two samples from 400e-12 to 401e-12 s")
