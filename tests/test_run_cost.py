from pathlib import Path

import pytest

from probe import Probe

ROOT = Path(__file__).resolve().parent.parent
FULL_ADDER = "cells/ilde_fa_1/ilde_fa_1.tcl"
PS = 1e-12

PROBE = Probe()
value = PROBE.value
fails = PROBE.fails

TRANSITIONS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
LOADS = [0.0005, 0.0013029, 0.0033953, 0.0088477, 0.0230561, 0.0600815, 0.1565651]


# decks

def kit(tmp_path):
    models = tmp_path / "sky130A" / "libs.tech" / "combined"
    models.mkdir(parents=True)
    (models / "sky130.lib.spice").write_text("* models\n")
    netlist = tmp_path / "ilde_fa_1.spice"
    netlist.write_text(".subckt ilde_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n")
    return f"set ::env(PDK_ROOT) {{{tmp_path}}}\n", netlist


@pytest.mark.parametrize("settings, options", [
    ("library", "reltol=1e-4 method=gear trtol=1 chgtol=1e-16"),
    ("reference", "reltol=1e-4 method=gear"),
])
def test_deck_options(tmp_path, settings, options):
    prefix, netlist = kit(tmp_path)
    lines = value(f"{prefix}join [char::header [description::read {FULL_ADDER}] {{{netlist}}}"
                  f" [library::corner tt_025C_1v80] {settings}] \\n").splitlines()
    assert [line for line in lines if line.startswith(".option")] == [f".option {options}"]


def test_deck_options_by_default_are_the_library_s(tmp_path):
    prefix, netlist = kit(tmp_path)
    lines = value(f"{prefix}join [char::header [description::read {FULL_ADDER}] {{{netlist}}}"
                  " [library::corner tt_025C_1v80]] \\n").splitlines()
    assert ".option reltol=1e-4 method=gear trtol=1 chgtol=1e-16" in lines


def test_unknown_settings_fail():
    fails("char::options fast", "options", "no step settings named fast")
    fails("char::timing 1e-11 5e-16 fast", "timing", "no step settings named fast")


def timing(slew, load, settings):
    return [float(word) for word in value(f"char::timing [expr {{{TRANSITIONS[slew]} * 1e-9}}]"
                                          f" [expr {{{LOADS[load]} * 1e-12}}] {settings}").split()]


def window(slew, load):
    return 50 * PS + TRANSITIONS[slew] * 1e-9 / 0.6 + 1.5e-9 + LOADS[load] * 1e-12 * 1.2e5


@pytest.mark.parametrize("slew, load", [(0, 0), (3, 2), (6, 6)])
def test_library_runs_keep_the_window_with_a_100_ps_step(slew, load):
    stop, step, largest = timing(slew, load, "library")
    assert stop == pytest.approx(window(slew, load), rel=1e-9, abs=0)
    assert largest == pytest.approx(100 * PS, rel=1e-9, abs=0)
    assert step == pytest.approx(max(0.5 * PS, min(5 * PS, TRANSITIONS[slew] * 1e-9 / 0.6 / 20)), rel=1e-9, abs=0)


# a fifth of the deck of e1f5c69: 0.5 ps to 5 ps printing step, largest step
# a twentieth of 20 ps and 8 ps a fF, within 0.5 ps and 20 ps
@pytest.mark.parametrize("slew, load, step, largest", [
    (0, 0, 10 / 0.6 / 20 * PS, 1.2 * PS),
    (6, 0, 1.2 * PS, 1.2 * PS),
    (6, 3, 4.539 * PS, 4.539 * PS),
    (6, 6, 5 * PS, 20 * PS),
])
def test_reference_runs_at_a_fifth_of_the_old_step(slew, load, step, largest):
    stop, found_step, found_largest = timing(slew, load, "reference")
    assert stop == pytest.approx(window(slew, load), rel=1e-9, abs=0)
    assert found_step == pytest.approx(step / 5, rel=1e-3, abs=0)
    assert found_largest == pytest.approx(largest / 5, rel=1e-3, abs=0)


def test_tran_line_of_a_run():
    lines = value(f"set run [char::make_run 7 B rise {{A 0 CIN 1}} 6 6]\n"
                  f"join [char::run_lines [description::read {FULL_ADDER}] $run 1.8] \\n").splitlines()
    tran = [line.split() for line in lines if line.startswith("tran ")]
    assert len(tran) == 1
    assert float(tran[0][4]) == pytest.approx(100 * PS, rel=1e-9, abs=0)
    assert float(tran[0][2]) == pytest.approx(window(6, 6), rel=1e-9, abs=0)


# search runs and the count of a folder

def result(number, edge, state, slew, load, delay):
    return (f"{{id {number} file run_{number:04d}.txt pin B edge {edge} state {{{state}}} slew {slew} load {load}"
            f" outputs {{SUM {{sense positive edge {edge} delay {delay}e-12 transition 30e-12 energy 1e-15}}}}"
            f" energy 1e-15 charge 2e-15}}")


CORNER_POINTS = [(0, 0), (0, 6), (6, 0), (6, 6)]


def search():
    runs = []
    for edge in ("rise", "fall"):
        for state in ("A 0 CIN 0", "A 1 CIN 1"):
            for slew, load in CORNER_POINTS:
                runs.append(result(len(runs) + 1, edge, state, slew, load, 100 + len(runs)))
    return "list " + " ".join(runs)


def test_count_of_a_folder_leaves_out_copies(tmp_path):
    lines = value(f"char::write_results {{{tmp_path}}} [{search()}] 3.5 12\n"
                  f"list [char::read_time {{{tmp_path}}}] [llength [char::read_results {{{tmp_path}}}]]")
    assert lines == "{12 3.5} 16"


def test_count_of_a_folder_without_copies_is_its_runs(tmp_path):
    lines = value(f"char::write_results {{{tmp_path}}} [{search()}] 3.5\n"
                  f"char::read_time {{{tmp_path}}}")
    assert lines == "16 3.5"


# classes of side states

SHARE = 0.001


def class_result(number, edge, state, slew, load, delay, transition=30.0, energy=1.0, sense="positive"):
    out_edge = edge if sense == "positive" else ("fall" if edge == "rise" else "rise")
    return (f"{{id {number} file run_{number:04d}.txt pin X1 edge {edge} state {{{state}}} slew {slew} load {load}"
            f" outputs {{SUM {{sense {sense} edge {out_edge} delay {delay!r}e-12 transition {transition!r}e-12"
            f" energy {energy!r}e-15}}}} energy 1e-15 charge 2e-15}}")


# search runs of X1 in three side states that give the second stage the same
# inputs; figures by state as (delay, transition, energy) at each corner point
def class_search(figures, edges=("rise",), skip=None, senses=None):
    runs = []
    for edge in edges:
        for state, values in figures.items():
            for index, (slew, load) in enumerate(CORNER_POINTS):
                if (edge, state, (slew, load)) == skip:
                    continue
                delay, transition, energy = values[index]
                sense = (senses or {}).get(state, "positive")
                runs.append(class_result(len(runs) + 1, edge, state, slew, load, delay, transition, energy, sense))
    return "list " + " ".join(runs)


BASE = [(100.0, 30.0, 2.0), (400.0, 900.0, 3.0), (150.0, 40.0, 2.5), (500.0, 950.0, 3.5)]


def scaled(factor, figure=None, point=None):
    return [tuple(value * factor if (figure in (None, index) and point in (None, number)) else value
                  for index, value in enumerate(values)) for number, values in enumerate(BASE)]


def classes(search):
    return dict(line.split(" -> ") for line in value(
        f"set c [char::classes [{search}] {SHARE}]\n"
        "join [lmap {pair representative} $c {string cat $pair { -> } $representative}] \\n").splitlines())


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_states_within_a_tenth_of_a_percent_are_one_class_through_the_larger(order):
    figures = {"X2 0 X3 0 X4 1 CIN 0": BASE, "X2 0 X3 1 X4 0 CIN 0": scaled(1.00099),
               "X2 1 X3 1 X4 1 CIN 0": scaled(1.0003)}
    if order == "larger last":
        figures = dict(reversed(figures.items()))
    found = classes(class_search(figures))
    assert set(found.values()) == {"rise {X2 0 X3 1 X4 0 CIN 0}"}
    assert len(found) == 3


@pytest.mark.parametrize("figure", [0, 1, 2], ids=["delay", "transition", "energy"])
@pytest.mark.parametrize("point", [0, 3])
def test_states_just_past_a_tenth_of_a_percent_are_two_classes(figure, point):
    figures = {"X2 0 X3 0 X4 1 CIN 0": BASE, "X2 0 X3 1 X4 0 CIN 0": scaled(1.001002, figure, point)}
    found = classes(class_search(figures))
    assert found == {"rise {X2 0 X3 0 X4 1 CIN 0}": "rise {X2 0 X3 0 X4 1 CIN 0}",
                     "rise {X2 0 X3 1 X4 0 CIN 0}": "rise {X2 0 X3 1 X4 0 CIN 0}"}


def test_states_of_other_senses_are_two_classes():
    figures = {"X2 0 X3 0 X4 1 CIN 0": BASE, "X2 0 X3 1 X4 0 CIN 0": BASE}
    found = classes(class_search(figures, senses={"X2 0 X3 1 X4 0 CIN 0": "negative"}))
    assert len(set(found.values())) == 2


def test_edges_are_never_one_class():
    found = classes(class_search({"X2 0 X3 0 X4 1 CIN 0": BASE}, edges=("rise", "fall")))
    assert found == {"rise {X2 0 X3 0 X4 1 CIN 0}": "rise {X2 0 X3 0 X4 1 CIN 0}",
                     "fall {X2 0 X3 0 X4 1 CIN 0}": "fall {X2 0 X3 0 X4 1 CIN 0}"}


def test_state_that_agrees_with_one_member_only_starts_a_class():
    # the third agrees with the second but not with the first
    figures = {"X2 0 X3 0 X4 1 CIN 0": BASE, "X2 0 X3 1 X4 0 CIN 0": scaled(1.0008),
               "X2 1 X3 1 X4 1 CIN 0": scaled(1.0016)}
    found = classes(class_search(figures))
    assert found["rise {X2 1 X3 1 X4 1 CIN 0}"] == "rise {X2 1 X3 1 X4 1 CIN 0}"
    assert found["rise {X2 0 X3 0 X4 1 CIN 0}"] == "rise {X2 0 X3 1 X4 0 CIN 0}"


def test_state_short_of_a_corner_point_fails():
    figures = {"X2 0 X3 0 X4 1 CIN 0": BASE, "X2 0 X3 1 X4 0 CIN 0": BASE}
    fails(f"char::classes [{class_search(figures, skip=('rise', 'X2 0 X3 1 X4 0 CIN 0', (6, 0)))}] {SHARE}",
          "classes", "side state X2 0 X3 1 X4 0 CIN 0 of rise has no search run at point 6 0")


def class_sweep(states):
    lines = ["set runs {}", "set id 0"]
    for state in states:
        lines.append("foreach {slew load} {0 1 3 3 6 6} {"
                     f" lappend runs [char::make_run [incr id] X1 rise {{{state}}} $slew $load] }}")
    return "\n".join(lines) + "\n"


MEMBER = "X2 0 X3 0 X4 1 CIN 0"
LEADER = "X2 0 X3 1 X4 0 CIN 0"


def test_members_are_swept_through_their_representative():
    search = class_search({MEMBER: BASE, LEADER: scaled(1.0005)})
    lines = value(class_sweep([MEMBER]) +
                  f"lassign [char::through_classes $runs [char::classes [{search}] {SHARE}]] fresh copies\n"
                  "join [list {*}[lmap run $fresh {list [dict get $run id] [dict get $run state] [dict get $run slew]"
                  " [dict get $run load]}] --- {*}[lmap copy $copies {list [dict get [lindex $copy 0] id]"
                  " [lindex $copy 1]}]] \\n").splitlines()
    assert lines == [f"4 {{{LEADER}}} 0 1", f"5 {{{LEADER}}} 3 3", f"6 {{{LEADER}}} 6 6", "---",
                     f"1 {{rise {{{LEADER}}}}}", f"2 {{rise {{{LEADER}}}}}", f"3 {{rise {{{LEADER}}}}}"]


def test_representative_swept_itself_is_run_once():
    search = class_search({MEMBER: BASE, LEADER: scaled(1.0005)})
    lines = value(class_sweep([MEMBER, LEADER]) +
                  f"lassign [char::through_classes $runs [char::classes [{search}] {SHARE}]] fresh copies\n"
                  "list [lmap run $fresh {dict get $run id}] [llength $copies]")
    assert lines == "{4 5 6} 3"


def test_copies_carry_the_member_s_id_and_state():
    search = class_search({MEMBER: BASE, LEADER: scaled(1.0005)})
    lines = value(class_sweep([MEMBER]) +
                  f"lassign [char::through_classes $runs [char::classes [{search}] {SHARE}]] fresh copies\n"
                  "set measured [lmap run $fresh {dict merge $run [dict create outputs"
                  " [list SUM [list delay [dict get $run id]]]]}]\n"
                  "join [lmap r [char::copy_results $measured $copies] {list [dict get $r id] [dict get $r state]"
                  " [dict get $r through] [dict get $r outputs SUM delay]}] \\n").splitlines()
    assert lines == [f"1 {{{MEMBER}}} {{{LEADER}}} 4", f"2 {{{MEMBER}}} {{{LEADER}}} 5",
                     f"3 {{{MEMBER}}} {{{LEADER}}} 6"]


def test_copy_without_its_representative_s_run_fails():
    search = class_search({MEMBER: BASE, LEADER: scaled(1.0005)})
    fails(class_sweep([MEMBER]) +
          f"lassign [char::through_classes $runs [char::classes [{search}] {SHARE}]] fresh copies\n"
          "char::copy_results [lrange $fresh 0 1] $copies",
          "copy_results", f"no run of rise {LEADER} at point 6 6 to stand for {MEMBER}")


def test_sweep_of_a_state_without_search_runs_fails():
    search = class_search({MEMBER: BASE})
    fails(class_sweep([LEADER]) + f"char::through_classes $runs [char::classes [{search}] {SHARE}]",
          "through_classes", f"side state {LEADER} of X1 rise has no search runs")


# counts under the largest-figure rule

COUNT = Probe(f"source {{{ROOT / 'characterise' / 'count.tcl'}}}\n")

LOW = "X2 0 X3 0 X4 0 CIN 0"
HIGH = "X2 1 X3 1 X4 1 CIN 0"
NEVER = "X2 0 X3 1 X4 1 CIN 0"


def swept(figures):
    return COUNT.value(f"join [count::swept [{class_search(figures)}]] \\n").splitlines()


@pytest.mark.parametrize("order", ["binary", "reversed"])
def test_states_largest_at_some_point_are_swept(order):
    # HIGH has the larger delay at the last point only; NEVER is below both
    figures = {LOW: [(100.0, 30.0, 2.0), (400.0, 900.0, 3.0), (150.0, 40.0, 2.5), (500.0, 950.0, 3.5)],
               HIGH: [(90.0, 30.0, 2.0), (390.0, 900.0, 3.0), (140.0, 40.0, 2.5), (501.0, 950.0, 3.5)],
               NEVER: [(80.0, 20.0, 1.0), (300.0, 800.0, 2.0), (130.0, 30.0, 2.0), (400.0, 900.0, 3.0)]}
    if order == "reversed":
        figures = dict(reversed(figures.items()))
    assert sorted(swept(figures)) == sorted([f"rise {{{LOW}}}", f"rise {{{HIGH}}}"])


@pytest.mark.parametrize("figure", [1, 2], ids=["transition", "energy"])
def test_state_largest_in_one_figure_at_one_point_is_swept(figure):
    low = BASE
    high = [tuple(value - 1 for value in values) for values in BASE]
    high[2] = tuple(value + 1 if index == figure else value - 1 for index, value in enumerate(BASE[2]))
    assert sorted(swept({LOW: low, HIGH: high})) == sorted([f"rise {{{LOW}}}", f"rise {{{HIGH}}}"])


def test_equal_states_sweep_the_first():
    assert swept({LOW: BASE, HIGH: BASE}) == [f"rise {{{LOW}}}"]


def test_pin_count_through_classes():
    # LOW and HIGH agree within 0.1% and are one class, LOW largest in energy
    # at the first point and HIGH elsewhere; NEVER is largest in transition at
    # the first point and is a class of its own
    figures = {LOW: scaled(1.0008, 2, 0), HIGH: scaled(1.0005),
               NEVER: [(50.0, 31.0, 1.0)] + [(values[0] / 2, values[1], values[2]) for values in BASE[1:]]}
    line = COUNT.value(f"set c [count::pin [{class_search(figures)}] {SHARE}]\n"
                       "lmap key {search pairs swept sweep classes classed_sweep} {dict get $c $key}")
    assert line == "12 3 3 135 2 90"


def test_count_of_a_state_short_of_a_corner_point_fails():
    search = class_search({LOW: BASE, HIGH: BASE}, skip=("rise", HIGH, (0, 6)))
    COUNT.fails(f"count::swept [{search}]", "swept", f"side state {HIGH} of rise has no search run at point 0 6")
