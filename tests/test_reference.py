import hashlib
from pathlib import Path

import pytest

from probe import Probe

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reference"
REFERENCE = CASES / "ilde_fa_1_B_tt_025C_1v80"
LIBERTY = ROOT / "lib" / "ilde__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "ilde_fa_1.spice"
FULL_ADDER = "cells/ilde_fa_1/ilde_fa_1.tcl"
VDD = 1.8

PROBE = Probe(f"source {{{ROOT / 'characterise' / 'reference.tcl'}}}\n")
value = PROBE.value
fails = PROBE.fails

TRANSITIONS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
LOADS = [0.0005, 0.0013029, 0.0033953, 0.0088477, 0.0230561, 0.0600815, 0.1565651]


# the committed reference against the committed Liberty

def test_liberty_holds_the_reference():
    report = value(f"join [reference::report [reference::check {{{REFERENCE / 'tables.tcl'}}}"
                   f" {{{LIBERTY}}} {{{NETLIST}}}]] \\n")
    assert [line.split(":")[0] for line in report.splitlines()] == ["delay", "transition", "energy"]


def test_reference_tables_come_from_its_runs():
    text = value(f"set r [reference::read_reference {{{REFERENCE / 'tables.tcl'}}}]\n"
                 f"set t [reference::tables [char::read_results {{{REFERENCE / 'runs'}}}] {VDD}]\n"
                 "set out {}\n"
                 "foreach figure {delay transition energy} {\n"
                 "    dict for {key table} [dict get $r tables $figure] {\n"
                 "        set made [lmap row [dict get $t $figure $key] {lmap v $row {format %.6g $v}}]\n"
                 "        lappend out [expr {$made eq $table}]\n"
                 "    }\n"
                 "}\n"
                 "list [dict get $r runs] [dict get $r command] [llength $out] [lsort -unique $out]")
    assert text == "392 {make reference} 16 1"


# tables of made-up runs: two side states of one input edge whose delay and
# transition cross, the state with the larger delay having the smaller
# transition

def run_line(number, edge, state, slew, load, delay, transition, energy, charge):
    out_edge = edge
    return (f"run {{id {number} file run_{number:04d}.txt pin B edge {edge} state {{{state}}}"
            f" slew {slew} load {load} outputs {{SUM {{sense positive edge {out_edge}"
            f" delay {delay}e-12 transition {transition}e-12 energy {energy}e-15}}}}"
            f" energy {energy}e-15 charge {charge}e-15}}")


STATES = {
    "A 0 CIN 0": lambda slew, load: (100 + slew, 40, 3.0, 2.0),
    "A 1 CIN 1": lambda slew, load: (90 + 4 * slew, 50 - load, 2.5 + 0.2 * load, 2.5 - 0.1 * slew),
}


def write_runs(folder, order, skip=None):
    folder.mkdir(parents=True)
    lines = ["# written by tests/test_reference.py in the form of char::write_results", "# 98 transient runs in 1 s"]
    number = 0
    for state in order:
        for slew in range(7):
            for load in range(7):
                number += 1
                if (state, slew, load) == skip:
                    continue
                lines.append(run_line(number, "rise", state, slew, load, *STATES[state](slew, load)))
    (folder / "results.tcl").write_text("\n".join(lines) + "\n")
    return folder


def made_tables(folder):
    return value(f"set t [reference::tables [char::read_results {{{folder}}}] {VDD}]\n"
                 "join [list [dict get $t delay {SUM positive rise}] [dict get $t transition {SUM positive rise}]"
                 " [dict get $t energy {SUM rise}] [dict get $t capacitance rise]] \\n").splitlines()


def numbers(line):
    return [[float(word) for word in row.strip("{}").split()] for row in line.split("} {")]


@pytest.mark.parametrize("order", [list(STATES), list(STATES)[::-1]], ids=["binary", "reversed"])
def test_reference_tables_take_each_figure_from_its_largest_state(tmp_path, order):
    delay, transition, energy, capacitance = map(numbers, made_tables(write_runs(tmp_path / "runs", order)))
    low, high = STATES["A 0 CIN 0"], STATES["A 1 CIN 1"]
    for slew in range(7):
        for load in range(7):
            figures = [max(a, b) for a, b in zip(low(slew, load), high(slew, load))]
            assert delay[slew][load] == pytest.approx(figures[0] * 1e-3, rel=1e-9, abs=0)
            assert transition[slew][load] == pytest.approx(figures[1] * 1e-3, rel=1e-9, abs=0)
            assert energy[slew][load] == pytest.approx(figures[2] * 1e-3, rel=1e-9, abs=0)
            assert capacitance[slew][load] == pytest.approx(figures[3] / VDD * 1e-3, rel=1e-9, abs=0)

    # the delay comes from one state at slew 0 and the other at slew 6, and
    # the transition from the state with the smaller delay
    assert delay[0][0] == pytest.approx(0.100, rel=1e-9, abs=0)
    assert delay[6][0] == pytest.approx(0.114, rel=1e-9, abs=0)
    assert transition[0][0] == pytest.approx(0.050, rel=1e-9, abs=0)


def test_reference_tables_of_a_state_short_of_a_point_fail(tmp_path):
    folder = write_runs(tmp_path / "runs", list(STATES), skip=("A 1 CIN 1", 3, 4))
    fails(f"reference::tables [char::read_results {{{folder}}}] {VDD}", "tables",
          "SUM positive rise in rise A 1 CIN 1 has 48 grid points, not 49")


def test_reference_tables_of_no_runs_fail():
    fails(f"reference::tables {{}} {VDD}", "tables", "no runs to make tables of")


# check of a made-up Liberty against a made-up reference

ARCS = [("SUM", "positive"), ("SUM", "negative"), ("COUT", "positive")]


def base(figure, slew, load):
    if figure == "energy":
        return 0.01 + 0.005 * slew + 0.001 * load
    return 0.05 + 0.1 * slew + 0.01 * load


def base_tables():
    tables = {}
    for output, sense in ARCS:
        for edge in ("rise", "fall"):
            for figure in ("delay", "transition"):
                tables[(figure, (output, sense, edge))] = [[base(figure, s, c) for c in range(7)] for s in range(7)]
    for output in ("SUM", "COUT"):
        for edge in ("rise", "fall"):
            tables[("energy", (output, edge))] = [[base("energy", s, c) for c in range(7)] for s in range(7)]
    return tables


def tcl_table(table):
    return "{" + " ".join("{" + " ".join(f"{value:.6g}" for value in row) + "}" for row in table) + "}"


def reference_text(tables, digest, skip_line=None, extra=()):
    lines = ["# written by tests/test_reference.py in the form of reference::write",
             "command {make reference}", "cell case_fa", "pin B", "corner tt_025C_1v80",
             f"netlist {digest}", "runs 392", "settings {options {reltol=1e-4 method=gear} share 0.2}"]
    for (figure, key), table in tables.items():
        lines.append(f"{figure} {{{' '.join(key)}}} {tcl_table(table)}")
    lines = [line for line in lines if skip_line is None or not line.startswith(skip_line)]
    return "\n".join(lines + list(extra)) + "\n"


def liberty_values(name, table):
    rows = ", \\\n                    ".join('"' + ", ".join(f"{value:.6g}" for value in row) + '"' for row in table)
    index_1 = ", ".join(str(value) for value in TRANSITIONS)
    index_2 = ", ".join(str(value) for value in LOADS)
    return [f"                {name} (\"delay_7x7\") {{",
            f"                    index_1(\"{index_1}\");",
            f"                    index_2(\"{index_2}\");",
            f"                    values({rows});",
            "                }"]


def liberty_text(tables, drop=(), add=()):
    lines = ['/* written by tests/test_reference.py in the form of characterise/liberty.tcl */',
             'library ("case") {', '    cell ("case_fa") {', '        /* tt_025C_1v80: 1 transient runs */',
             '        area : 1;', '        pin ("B") {', '            direction : "input";', '        }']
    for output in ("SUM", "COUT"):
        lines += [f'        pin ("{output}") {{', '            direction : "output";']
        for related in ("A", "B"):
            lines += ["            internal_power () {", f'                related_pin : "{related}";']
            for edge in ("rise", "fall"):
                lines += liberty_values(f"{edge}_power", tables[("energy", (output, edge))])
            lines.append("            }")
        for arc_output, sense in ARCS + list(add):
            if arc_output != output or (output, sense) in drop:
                continue
            for related in ("A", "B"):
                lines += ["            timing () {", f'                related_pin : "{related}";',
                          f'                timing_sense : "{sense}_unate";', '                timing_type : "combinational";',
                          "                /* largest of each figure */"]
                for edge in ("rise", "fall"):
                    key = (output, sense, edge)
                    lines += liberty_values(f"cell_{edge}", tables.get(("delay", key), tables[("delay", (output, "positive", edge))]))
                    lines += liberty_values(f"{edge}_transition",
                                            tables.get(("transition", key), tables[("transition", (output, "positive", edge))]))
                lines.append("            }")
        lines.append("        }")
    lines += ["    }", "}"]
    return "\n".join(lines) + "\n"


def netlist(tmp_path, text="* a netlist\n"):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path, hashlib.sha256(text.encode()).hexdigest()


def check(tmp_path, reference, liberty, netlist_path):
    (tmp_path / "tables.tcl").write_text(reference)
    (tmp_path / "case.lib").write_text(liberty)
    return (f"reference::check {{{tmp_path / 'tables.tcl'}}} {{{tmp_path / 'case.lib'}}}"
            f" {{{netlist_path}}}")


def worst(tmp_path, liberty_tables, reference_tables=None):
    path, digest = netlist(tmp_path)
    script = check(tmp_path, reference_text(reference_tables or base_tables(), digest),
                   liberty_text(liberty_tables), path)
    lines = value(f"join [lmap {{figure entry}} [{script}] {{list $figure {{*}}$entry}}] \\n").splitlines()
    return {line.split()[0]: line for line in lines}


def test_equal_tables_pass(tmp_path):
    found = worst(tmp_path, base_tables())
    assert sorted(found) == ["delay", "energy", "transition"]
    assert all(float(line.split()[1]) == 0 for line in found.values())


# entry moved by a factor, or by an offset in ns or pJ; the share governs at
# (6, 6) and the floor at (0, 0)
BOUNDS = [
    ("delay", ("SUM", "negative", "fall"), (6, 6), 1.0101, 0, False),
    ("delay", ("SUM", "negative", "fall"), (6, 6), 1.0099, 0, True),
    ("delay", ("SUM", "negative", "fall"), (6, 6), 0.9899, 0, False),
    ("delay", ("COUT", "positive", "rise"), (0, 0), 1, 0.00101, False),
    ("delay", ("COUT", "positive", "rise"), (0, 0), 1, 0.00099, True),
    ("delay", ("COUT", "positive", "rise"), (0, 0), 1, -0.00101, False),
    ("transition", ("SUM", "positive", "rise"), (6, 6), 1.0101, 0, False),
    ("transition", ("SUM", "positive", "rise"), (6, 6), 0.9901, 0, True),
    ("transition", ("SUM", "positive", "rise"), (0, 0), 1, 0.00101, False),
    ("transition", ("SUM", "positive", "rise"), (0, 0), 1, -0.00099, True),
    ("energy", ("SUM", "fall"), (6, 6), 1.0301, 0, False),
    ("energy", ("SUM", "fall"), (6, 6), 1.0299, 0, True),
    ("energy", ("SUM", "fall"), (6, 6), 0.9699, 0, False),
    ("energy", ("COUT", "rise"), (0, 0), 1, 0.00051, False),
    ("energy", ("COUT", "rise"), (0, 0), 1, 0.00049, True),
    ("energy", ("COUT", "rise"), (0, 0), 1, -0.00051, False),
]


@pytest.mark.parametrize("figure, key, point, factor, offset, passes", BOUNDS,
                         ids=[f"{row[0]}-{row[2][0]}{row[2][1]}-{row[3]}-{row[4]}" for row in BOUNDS])
def test_entry_at_its_bound(tmp_path, figure, key, point, factor, offset, passes):
    tables = base_tables()
    slew, load = point
    moved = [row[:] for row in tables[(figure, key)]]
    moved[slew][load] = moved[slew][load] * factor + offset
    tables[(figure, key)] = moved
    path, digest = netlist(tmp_path)
    script = check(tmp_path, reference_text(base_tables(), digest), liberty_text(tables), path)
    if passes:
        value(script)
    else:
        fails(script, "check", f"entries outside the reference's bounds: 1; the worst, {figure} of {' '.join(key)}"
                               f" from B at ({slew}, {load})")


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_worst_difference_in_either_order(tmp_path, order):
    tables = base_tables()
    key = ("SUM", "positive", "fall")
    moved = [row[:] for row in tables[("delay", key)]]
    small, large = ((2, 2), (5, 5)) if order == "small first" else ((5, 5), (2, 2))
    moved[small[0]][small[1]] *= 1.004
    moved[large[0]][large[1]] *= 1.008
    tables[("delay", key)] = moved
    found = worst(tmp_path, tables)
    words = found["delay"].split()
    assert float(words[1]) == pytest.approx(0.008, rel=1e-3, abs=0)
    assert words[5:7] == [str(large[0]), str(large[1])]


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_worst_failure_in_either_order(tmp_path, order):
    tables = base_tables()
    key = ("COUT", "positive", "fall")
    moved = [row[:] for row in tables[("transition", key)]]
    first, second = ((1, 1), (4, 4))
    moved[first[0]][first[1]] *= 0.97 if order == "short first" else 1.05
    moved[second[0]][second[1]] *= 1.05 if order == "short first" else 0.97
    tables[("transition", key)] = moved
    path, digest = netlist(tmp_path)
    point = second if order == "short first" else first
    fails(check(tmp_path, reference_text(base_tables(), digest), liberty_text(tables), path), "check",
          f"entries outside the reference's bounds: 2; the worst, transition of COUT positive fall from B at"
          f" ({point[0]}, {point[1]})")


def test_netlist_other_than_the_reference_s_asks_for_a_new_one(tmp_path):
    path, digest = netlist(tmp_path)
    path.write_text("* a netlist, redrawn\n")
    fails(check(tmp_path, reference_text(base_tables(), digest), liberty_text(base_tables()), path),
          "check", "run make reference to make it again")


def test_missing_netlist_fails(tmp_path):
    _, digest = netlist(tmp_path)
    fails(check(tmp_path, reference_text(base_tables(), digest), liberty_text(base_tables()), tmp_path / "none.spice"),
          "digest", "none.spice: no such file")


def test_liberty_without_an_arc_of_the_reference_fails(tmp_path):
    path, digest = netlist(tmp_path)
    fails(check(tmp_path, reference_text(base_tables(), digest), liberty_text(base_tables(), drop=[("SUM", "negative")]),
                path), "compare", "no delay table of SUM negative rise")


def test_liberty_with_an_arc_the_reference_lacks_fails(tmp_path):
    path, digest = netlist(tmp_path)
    fails(check(tmp_path, reference_text(base_tables(), digest), liberty_text(base_tables(), add=[("COUT", "negative")]),
                path), "compare", "a delay table of COUT negative rise that the reference does not hold")


def test_missing_liberty_fails(tmp_path):
    path, digest = netlist(tmp_path)
    (tmp_path / "tables.tcl").write_text(reference_text(base_tables(), digest))
    fails(f"reference::check {{{tmp_path / 'tables.tcl'}}} {{{tmp_path / 'none.lib'}}} {{{path}}}",
          "liberty_tables", "none.lib: no such file")


@pytest.mark.parametrize("cut, message", [
    (lambda text: text[:text.rindex("}")], "the text ends inside a group"),
    (lambda text: text.replace('values("0.05', 'values("x0.05'), "'x0.05' in cell_rise is not a number"),
    (lambda text: text.replace('related_pin : "B";', 'related_pin : "B;', 1), "cannot read"),
], ids=["truncated", "word", "quote"])
def test_garbled_liberty_fails(tmp_path, cut, message):
    path, digest = netlist(tmp_path)
    script = check(tmp_path, reference_text(base_tables(), digest), cut(liberty_text(base_tables())), path)
    result = PROBE.run(script)
    assert result.returncode == 1
    assert message in result.stderr


def garbled(tables, digest, case):
    text = reference_text(tables, digest)
    if case == "number":
        return text.replace("{{0.05 ", "{{0.05x ", 1)
    if case == "rows":
        return text.replace("{{0.05 0.06 0.07 0.08 0.09 0.1 0.11} ", "{", 1)
    if case == "columns":
        return text.replace("{0.05 0.06 0.07 0.08 0.09 0.1 0.11}", "{0.05 0.06 0.07 0.08 0.09 0.1}", 1)
    if case == "unknown":
        return reference_text(tables, digest, extra=["slope {SUM rise} {}"])
    if case == "twice":
        first = text.splitlines()[8]
        return text + first + "\n"
    if case == "no netlist":
        return reference_text(tables, digest, skip_line="netlist")
    if case == "no energy":
        return reference_text(tables, digest, skip_line="energy")
    if case == "digest":
        return text.replace(digest, digest[:-1])
    if case == "brace":
        return text.replace("cell case_fa", "cell {case_fa", 1)
    raise AssertionError(case)


GARBLED = [
    ("number", "'0.05x' is not a number"),
    ("rows", "6 rows, not 7"),
    ("columns", "a row of 6 entries, not 7"),
    ("unknown", "unknown line slope"),
    ("twice", "a second delay table of SUM positive rise"),
    ("no netlist", "no netlist line"),
    ("no energy", "no energy table"),
    ("digest", "the netlist digest is no sha256"),
    ("brace", "not a reference line"),
]


@pytest.mark.parametrize("case, message", GARBLED, ids=[row[0] for row in GARBLED])
def test_garbled_reference_fails(tmp_path, case, message):
    path, digest = netlist(tmp_path)
    fails(check(tmp_path, garbled(base_tables(), digest, case), liberty_text(base_tables()), path),
          "read_reference", message)


def test_missing_reference_fails(tmp_path):
    path, _ = netlist(tmp_path)
    (tmp_path / "case.lib").write_text(liberty_text(base_tables()))
    fails(f"reference::check {{{tmp_path / 'none.tcl'}}} {{{tmp_path / 'case.lib'}}} {{{path}}}",
          "read_reference", "none.tcl: no such file")


def test_reference_of_fewer_runs_than_the_pin_has_fails(tmp_path):
    folder = write_runs(tmp_path / "runs", list(STATES))
    path, _ = netlist(tmp_path)
    fails(f"reference::main [list tables {FULL_ADDER} {{{path}}} tt_025C_1v80 B {{{folder}}} {{make reference}}"
          f" {{{tmp_path / 'tables.tcl'}}}]", "main", "holds 98 runs, not the 392 of every edge and side state of B")
