import re
import subprocess
from pathlib import Path

import pytest

from probe import Probe, output

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
LIBERTY = ROOT / "characterise" / "liberty.tcl"
LEF = CASES / "cells.lef"
HALF_ADDER = "cells/ilde_ha_1/ilde_ha_1.tcl"
CORNER = "tt_025C_1v80"
VDD = 1.8
PS = 1e-12
NS = 1e-9

# the grid of characterise/library.tcl
TRANSITIONS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
LOADS = [0.0005, 0.0013029, 0.0033953, 0.0088477, 0.0230561, 0.0600815, 0.1565651]
MAX_TRANSITION = 1.5 * NS
SPECIFY_POINT = (2, 2)
CORNER_POINTS = [(0, 0), (0, 6), (6, 0), (6, 6)]

PROBE = Probe(f"source {{{LIBERTY}}}\n")
value = PROBE.value
fails = PROBE.fails


def tcl_table(table):
    return "{" + " ".join("{" + " ".join(f"{number:.9g}" for number in row) + "}" for row in table) + "}"


def read_table(text):
    rows = [[float(word) for word in row.split()] for row in text.splitlines()]
    assert len(rows) == 7 and all(len(row) == 7 for row in rows), text
    return rows


def test_probe_grid_is_the_library_grid():
    lines = value("join [list $library::transitions $library::loads $library::max_transition"
                  " $library::specify_point] \\n").splitlines()
    assert [float(word) for word in lines[0].split()] == TRANSITIONS
    assert [float(word) for word in lines[1].split()] == LOADS
    assert float(lines[2]) * NS == MAX_TRANSITION
    assert tuple(int(word) for word in lines[3].split()) == SPECIFY_POINT


# max_capacitance

def flat(level):
    return [[level] * 7 for _ in range(7)]


def with_row(table, row, values):
    table = [list(line) for line in table]
    table[row] = values
    return table


def max_capacitance(*tables):
    return float(value("liberty::max_capacitance [list " + " ".join(tcl_table(table) for table in tables) + "]"))


def between(index, before, after):
    return LOADS[index - 1] + (MAX_TRANSITION - before) / (after - before) * (LOADS[index] - LOADS[index - 1])


# one row passes 1.5 ns between loads 3 and 4, the other between loads 1 and 2
CROSS_LATE = [0.2 * NS, 0.4 * NS, 0.7 * NS, 1.1 * NS, 1.9 * NS, 2.8 * NS, 4.0 * NS]
CROSS_EARLY = [0.6 * NS, 1.2 * NS, 1.7 * NS, 2.3 * NS, 3.1 * NS, 4.0 * NS, 5.0 * NS]
LATE = between(4, 1.1 * NS, 1.9 * NS)
EARLY = between(2, 1.2 * NS, 1.7 * NS)


def test_max_capacitance_interpolates_between_two_loads():
    table = with_row(flat(0.1 * NS), 4, CROSS_LATE)
    assert max_capacitance(table) == pytest.approx(LATE, rel=1e-9, abs=0)
    assert LOADS[3] < LATE < LOADS[4]


def test_max_capacitance_is_the_last_load_when_never_reached():
    table = with_row(flat(0.1 * NS), 6, [0.5 * NS, 0.8 * NS, 1.0 * NS, 1.2 * NS, 1.3 * NS, 1.4 * NS, 1.49 * NS])
    assert max_capacitance(table) == LOADS[-1]


def test_max_capacitance_is_the_first_load_when_already_past():
    table = with_row(flat(0.1 * NS), 6, [1.6 * NS, 2.0 * NS, 2.5 * NS, 3.0 * NS, 3.5 * NS, 4.0 * NS, 4.5 * NS])
    assert max_capacitance(table) == LOADS[0]


def test_max_capacitance_at_a_load_that_reaches_the_limit_exactly():
    table = with_row(flat(0.1 * NS), 0, [0.5 * NS, 0.9 * NS, 1.5 * NS, 2.0 * NS, 2.5 * NS, 3.0 * NS, 3.5 * NS])
    assert max_capacitance(table) == pytest.approx(LOADS[2], rel=1e-12, abs=0)


@pytest.mark.parametrize("upper, lower", [(CROSS_LATE, CROSS_EARLY), (CROSS_EARLY, CROSS_LATE)],
                         ids=["late-row-first", "early-row-first"])
def test_max_capacitance_takes_the_smaller_load_of_two_rows(upper, lower):
    table = with_row(with_row(flat(0.1 * NS), 1, upper), 5, lower)
    assert max_capacitance(table) == pytest.approx(EARLY, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", ["late-first", "early-first"])
def test_max_capacitance_takes_the_smaller_load_of_two_tables(order):
    late = with_row(flat(0.1 * NS), 4, CROSS_LATE)
    early = with_row(flat(0.1 * NS), 2, CROSS_EARLY)
    tables = (late, early) if order == "late-first" else (early, late)
    assert max_capacitance(*tables) == pytest.approx(EARLY, rel=1e-9, abs=0)


# maximum

MAXIMUM_A = [[(row * 7 + column) * 1e-15 for column in range(7)] for row in range(7)]
MAXIMUM_B = [[(48 - row * 7 - column) * 1e-15 + 0.5e-15 for column in range(7)] for row in range(7)]


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_maximum_is_elementwise(order):
    first, second = (MAXIMUM_A, MAXIMUM_B) if order == "ab" else (MAXIMUM_B, MAXIMUM_A)
    table = read_table(value(f"join [liberty::maximum {tcl_table(first)} {tcl_table(second)}] \\n"))
    hand = [[max(a, b) for a, b in zip(row_a, row_b)] for row_a, row_b in zip(MAXIMUM_A, MAXIMUM_B)]
    assert table == [[pytest.approx(number, rel=1e-9, abs=0) for number in row] for row in hand]

    # the upper left comes from B and the lower right from A
    assert table[0][0] == pytest.approx(48.5e-15, rel=1e-9, abs=0)
    assert table[6][6] == pytest.approx(48e-15, rel=1e-9, abs=0)


# the per-point merge of side states: each figure takes its own largest
# value at every point, so the delay, transition and energy of one point may
# come from different states

def crossing_tables(sign):
    """Tables of one state in s: with u = slew - load + 0.5, delay 100 + 3u ps,
    transition 50 - 2u ps and energy 5 - 0.2u fJ for sign 1, the opposite for
    sign -1, so the state with the larger delay has the smaller transition
    and draws less at every point."""
    u = [[sign * (slew - load + 0.5) for load in range(7)] for slew in range(7)]
    return {"delay": [[(100 + 3 * x) * PS for x in row] for row in u],
            "transition": [[(50 - 2 * x) * PS for x in row] for row in u],
            "energy": [[(5 - 0.2 * x) * 1e-15 for x in row] for row in u]}


def tcl_figures(figures):
    return "{" + " ".join(f"{name} {tcl_table(figures[name])}" for name in ("delay", "transition", "energy")) + "}"


def largest_points(*candidates):
    lines = value("set merged [liberty::largest_points [list " + " ".join(tcl_figures(c) for c in candidates) +
                  "]]\njoin [list [dict keys $merged] {*}[dict get $merged delay] {*}[dict get $merged transition]"
                  " {*}[dict get $merged energy]] \\n").splitlines()
    assert lines[0].split() == ["delay", "transition", "energy"]
    return {name: read_table("\n".join(lines[1 + 7 * index:8 + 7 * index]))
            for index, name in enumerate(("delay", "transition", "energy"))}


def exact(table):
    return [[pytest.approx(number, rel=1e-9, abs=0) for number in row] for row in table]


@pytest.mark.parametrize("order", ["slower-first", "slower-second"])
def test_merge_takes_each_figure_from_its_own_largest_state(order):
    slower, faster = crossing_tables(1), crossing_tables(-1)
    merged = largest_points(*((slower, faster) if order == "slower-first" else (faster, slower)))
    u = [[abs(slew - load + 0.5) for load in range(7)] for slew in range(7)]
    assert merged["delay"] == exact([[(100 + 3 * x) * PS for x in row] for row in u])
    assert merged["transition"] == exact([[(50 + 2 * x) * PS for x in row] for row in u])
    assert merged["energy"] == exact([[(5 + 0.2 * x) * 1e-15 for x in row] for row in u])

    # at (5, 0), u = 5.5: the delay of the state that is slower there, and
    # the transition and energy of the other one
    assert merged["delay"][5][0] == pytest.approx(116.5 * PS, rel=1e-9, abs=0)
    assert merged["transition"][5][0] == pytest.approx(61 * PS, rel=1e-9, abs=0)
    assert merged["energy"][5][0] == pytest.approx(6.1e-15, rel=1e-9, abs=0)

    # at (0, 6), u = -5.5: the other way round
    assert merged["delay"][0][6] == pytest.approx(116.5 * PS, rel=1e-9, abs=0)
    assert merged["transition"][0][6] == pytest.approx(61 * PS, rel=1e-9, abs=0)


# three states, each the largest in one figure only, everywhere
THREE = [
    {"delay": flat(90 * PS), "transition": flat(40 * PS), "energy": flat(3e-15)},
    {"delay": flat(80 * PS), "transition": flat(45 * PS), "energy": flat(2e-15)},
    {"delay": flat(70 * PS), "transition": flat(35 * PS), "energy": flat(4e-15)},
]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)], ids=["012", "210", "120"])
def test_merge_of_three_states_may_take_three_states(order):
    merged = largest_points(*(THREE[index] for index in order))
    assert merged == {"delay": exact(flat(90 * PS)), "transition": exact(flat(45 * PS)),
                      "energy": exact(flat(4e-15))}


def test_merge_of_one_state_is_that_state():
    state = crossing_tables(1)
    assert largest_points(state) == {name: exact(table) for name, table in state.items()}


# tables

def tcl_state(state):
    return " ".join(f"{name} {bit}" for name, bit in state.items())


def run_text(number, pin, edge, state, slew, load, outputs, energy, charge):
    figures = " ".join(f"{name} {{sense {sense} edge {out_edge} delay {delay:.9g} transition {transition:.9g}"
                       f" energy {share:.9g}}}"
                       for name, (sense, out_edge, delay, transition, share) in outputs.items())
    return (f"id {number} file run_{number:04d}.txt pin {pin} edge {edge} state {{{tcl_state(state)}}}"
            f" slew {slew} load {load} outputs {{{figures}}} energy {energy:.9g} charge {charge:.9g}")


# A of a half adder rising with B low makes SUM rise; delay in ps is
# 100 + 10 x transition index + load index, so every point differs
def sweep_point(slew, load, state=None, edge="rise"):
    state = state or {"B": 0}
    offset = 500 * state["B"] + (0 if edge == "rise" else 300)
    delay = (100 + offset + 10 * slew + load) * PS
    transition = (30 + offset + 5 * slew + 2 * load) * PS
    energy = (1 + 0.1 * slew + 0.01 * load) * 1e-15
    outputs = {"SUM": ("positive", edge, delay, transition, energy)}
    if state["B"] == 1:
        outputs = {"SUM": ("negative", "fall", delay, transition, energy / 2),
                   "COUT": ("positive", "rise", delay, transition, energy / 2)}
    return outputs, energy


def sweep_runs(skip=(), twice=(), partial=()):
    runs = []
    for state, edge in (({"B": 1}, "rise"), ({"B": 0}, "rise"), ({"B": 0}, "fall")):
        for slew in range(7):
            for load in range(7):
                point = (slew, load)
                if state["B"] == 0 and edge == "rise" and point in skip:
                    continue
                outputs, energy = sweep_point(slew, load, state, edge)
                if state["B"] == 1 and point in partial:
                    del outputs["COUT"]
                copies = 2 if state["B"] == 0 and edge == "rise" and point in twice else 1
                for _ in range(copies):
                    runs.append(run_text(len(runs) + 1, "A", edge, state, slew, load, outputs, energy, 2e-15))
    return "{" + "} {".join(runs) + "}"


def tables_script(runs, state="B 0", edge="rise"):
    return f"set tables [liberty::tables {{{runs}}} {edge} {{{state}}} A.sweep]\n"


def test_tables_are_rows_of_transition_by_columns_of_load():
    lines = value(tables_script(sweep_runs()) +
                  "join [list [dict keys $tables] [dict keys [dict get $tables SUM]]"
                  " {*}[dict get $tables SUM delay]] \\n").splitlines()
    assert lines[0] == "SUM"
    assert lines[1].split() == ["delay", "transition", "energy"]
    delay = read_table("\n".join(lines[2:]))
    hand = [[(100 + 10 * slew + load) * PS for load in range(7)] for slew in range(7)]
    assert delay == [[pytest.approx(number, rel=1e-9, abs=0) for number in row] for row in hand]

    # two points placed by hand, transition 1 with load 4 and transition 4 with load 1
    assert delay[1][4] == pytest.approx(114 * PS, rel=1e-9, abs=0)
    assert delay[4][1] == pytest.approx(141 * PS, rel=1e-9, abs=0)


def test_tables_of_transition_and_energy():
    lines = value(tables_script(sweep_runs()) +
                  "join [concat [dict get $tables SUM transition] [dict get $tables SUM energy]] \\n").splitlines()
    transition = read_table("\n".join(lines[:7]))
    energy = read_table("\n".join(lines[7:]))
    assert transition[6][0] == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert transition[0][6] == pytest.approx(42 * PS, rel=1e-9, abs=0)
    assert energy[3][5] == pytest.approx(1.35e-15, rel=1e-9, abs=0)


def test_tables_of_a_state_with_two_outputs():
    lines = value(tables_script(sweep_runs(), "B 1") +
                  "join [list [dict keys $tables] [lindex [dict get $tables COUT delay] 2 3]] \\n").splitlines()
    assert lines[0].split() == ["SUM", "COUT"]
    assert float(lines[1]) == pytest.approx(623 * PS, rel=1e-9, abs=0)


def test_tables_with_a_missing_point_fail():
    fails(tables_script(sweep_runs(skip={(3, 5)})), "tables", "A.sweep: no run of rise B 0 at point 3 5")


def test_tables_with_a_point_run_twice_fail():
    fails(tables_script(sweep_runs(twice={(2, 2)})), "tables", "A.sweep: two runs of rise B 0 at point 2 2")


def test_tables_of_an_output_that_switches_at_some_points_fail():
    fails(tables_script(sweep_runs(partial={(0, 0), (6, 6)}), "B 1"), "tables",
          "A.sweep: COUT switches at only 47 points of rise B 1")


# liberty reader

LIBERTY_TOKEN = re.compile(r'/\*(?P<comment>.*?)\*/|"(?P<string>[^"]*)"|(?P<mark>[(){};:,])|(?P<word>[^\s(){};:,"]+)',
                           re.S)


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []
        self.comments = []

    def all(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.arguments == [name])]

    def one(self, kind, name=None):
        found = self.all(kind, name)
        assert len(found) == 1, f"{len(found)} groups {kind} {name or ''} in {self.kind} {self.arguments}"
        return found[0]

    def table(self, kind):
        rows = self.one(kind).complex["values"][0]
        return [[float(word) for word in row.split(",")] for row in rows]


def liberty_tokens(text):
    text = text.replace("\\\n", " ")
    for match in LIBERTY_TOKEN.finditer(text):
        kind = match.lastgroup
        yield kind, match[kind]


def read_liberty(text):
    tokens = list(liberty_tokens(text))
    position = 0

    def take():
        nonlocal position
        assert position < len(tokens), "Liberty text ends inside a group"
        position += 1
        return tokens[position - 1]

    def body(group, outermost=False):
        while not (outermost and position == len(tokens)):
            kind, word = take()
            if kind == "comment":
                group.comments.append(word.strip())
                continue
            if (kind, word) == ("mark", "}") and not outermost:
                return group
            assert kind == "word", f"unexpected {word!r} in {group.kind}"
            mark = take()[1]
            if mark == ":":
                words = []
                while (token := take()) != ("mark", ";"):
                    words.append(token[1])
                group.attributes[word] = " ".join(words)
                continue
            assert mark == "(", f"unexpected {mark!r} after {word}"
            arguments = []
            while (token := take()) != ("mark", ")"):
                if token[0] != "mark":
                    arguments.append(token[1])
            after = take()[1]
            if after == "{":
                group.groups.append(body(Group(word, arguments)))
            else:
                assert after == ";", f"unexpected {after!r} after {word} ({arguments})"
                group.complex.setdefault(word, []).append(arguments)
        return group

    top = body(Group("file", []), outermost=True)
    assert len(top.groups) == 1 and not top.attributes and not top.complex, "more than one library group"
    return top.groups[0]


# specify delays that a cell group gives: the largest cell_rise and cell_fall
# entry at the specify point among the timing groups of each related pin
def specify_from_liberty(cell):
    row, column = SPECIFY_POINT
    delays = {}
    for pin in cell.all("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for timing in pin.all("timing"):
            related = timing.attributes["related_pin"]
            for edge in ("rise", "fall"):
                entry = timing.table(f"cell_{edge}")[row][column]
                key = (related, pin.arguments[0], edge)
                delays[key] = max(delays.get(key, entry), entry)
    return delays


def specify_pairs(delays):
    return {(pin, output): (delays[(pin, output, "rise")], delays[(pin, output, "fall")])
            for pin, output, edge in delays}


# run folders of the test cells

CELLS = {
    "case_inv": (["A"], lambda bits: 1 - bits["A"]),
    "case_xor3": (["A", "B", "C"], lambda bits: bits["A"] ^ bits["B"] ^ bits["C"]),
}
PIN_OFFSET = {"A": 0, "B": 5, "C": 10}

# delay in ps at the first grid point of the state that is swept, by sense
# and output edge
INVERTER_DELAYS = {("negative", "rise"): 30, ("negative", "fall"): 20}
POSITIVE_RISE_SLOWER = {("positive", "rise"): 100, ("negative", "rise"): 80,
                        ("positive", "fall"): 70, ("negative", "fall"): 90}
NEGATIVE_RISE_SLOWER = {("positive", "rise"): 80, ("negative", "rise"): 100,
                        ("positive", "fall"): 90, ("negative", "fall"): 70}
ENERGY = {"positive": 2e-15, "negative": 3e-15}
SEARCH_SECONDS = 12.5
SWEEP_SECONDS = 40.25


def side_states(inputs, pin):
    others = [name for name in inputs if name != pin]
    return [{name: (code >> (len(others) - 1 - index)) & 1 for index, name in enumerate(others)}
            for code in range(1 << len(others))]


def sense(function, pin, state):
    low, high = function({**state, pin: 0}), function({**state, pin: 1})
    if low == high:
        return None
    return "positive" if high else "negative"


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


# the state whose last other input is high is 20 ps slower, 3 ps slower on
# its edge and draws a quarter more, at every grid point, so it is the only
# state swept
def last_high(state):
    return list(state.values())[-1] if state else 0


def slower_state(pin, state, others, sense_name, out_edge, slew, load, delays):
    slow = last_high(state)
    delay = (delays[(sense_name, out_edge)] + PIN_OFFSET[pin] + 20 * slow + 10 * slew + load) * PS
    transition = (20 + 3 * slow + 5 * slew + 2 * load) * PS
    energy = ENERGY[sense_name] * (1 + 0.1 * slew + 0.01 * load) * (1 + 0.25 * slow)
    return delay, transition, energy


# the two states of each sense cross: with u = slew - load + 0.5, one has
# 3u ps more delay, 2u ps less transition and a share of 0.05u less energy
# than the middle, and the other the opposite, so at every point the slower
# state has the faster edge and draws less. The first state of the sense in
# binary order is the slower one where u > 0 with "first-slower", the second
# with "second-slower". Both states win a figure at a corner point.
def crossing(order):
    def figures(pin, state, others, sense_name, out_edge, slew, load, delays):
        first = others.index(state) == 0
        sign = 1 if first == (order == "first-slower") else -1
        u = sign * (slew - load + 0.5)
        delay = (delays[(sense_name, out_edge)] + PIN_OFFSET[pin] + 10 * slew + load + 3 * u) * PS
        transition = (30 + 5 * slew + 2 * load - 2 * u) * PS
        energy = ENERGY[sense_name] * (1 + 0.1 * slew + 0.01 * load) * (1 - 0.05 * u)
        return delay, transition, energy
    return figures


# the largest of each figure over the two crossing states, by hand
def crossing_largest(pin, sense_name, out_edge, slew, load, delays):
    u = abs(slew - load + 0.5)
    delay = (delays[(sense_name, out_edge)] + PIN_OFFSET[pin] + 10 * slew + load + 3 * u) * PS
    transition = (30 + 5 * slew + 2 * load + 2 * u) * PS
    energy = ENERGY[sense_name] * (1 + 0.1 * slew + 0.01 * load) * (1 + 0.05 * u)
    return delay, transition, energy


# charge of the input source at the first grid point: a rising input draws
# the most in the last side state, a falling one in the first
def first_charge(edge, index):
    return (2.0 + 0.2 * index) * 1e-15 if edge == "rise" else -(3.0 - 0.2 * index) * 1e-15


def write_results(folder, runs, seconds, count_line=True):
    folder.mkdir(parents=True)
    lines = ["# written by tests/test_liberty.py in the form of char::write_results"]
    if count_line:
        lines.append(f"# {len(runs)} transient runs in {seconds} s")
    lines += [f"run {{{run}}}" for run in runs]
    (folder / "results.tcl").write_text("\n".join(lines) + "\n")


def leakage_lines(inputs):
    lines = ["# written by tests/test_liberty.py: leakage power in W of each input state"]
    for code in range(1 << len(inputs)):
        state = {name: (code >> (len(inputs) - 1 - index)) & 1 for index, name in enumerate(inputs)}
        lines.append(f"state {{{tcl_state(state)}}} {(1 + 0.25 * code) * 1e-9:.9g}")
    return lines


# run folders as char.tcl writes them: the search at the four corner points
# of every edge and state, and the sweep at the other 45 points of the states
# that swept(state) names, which must be those that char::sweep_states picks
def make_root(parent, cell, delays, count_line=True, figures=slower_state,
              swept=lambda state: last_high(state) == 1):
    inputs, function = CELLS[cell]
    root = parent / cell
    for pin in inputs:
        search = []
        sweep = []
        for edge in ("rise", "fall"):
            states = side_states(inputs, pin)
            for index, state in enumerate(states):
                sense_name = sense(function, pin, state)
                out_edge = edge if sense_name == "positive" else opposite(edge)
                others = [other for other in states if sense(function, pin, other) == sense_name]
                for slew in range(7):
                    for load in range(7):
                        corner = (slew, load) in CORNER_POINTS
                        if not corner and not (swept(state) or not state):
                            continue
                        delay, transition, energy = figures(pin, state, others, sense_name, out_edge,
                                                            slew, load, delays)
                        outputs = {"Y": (sense_name, out_edge, delay, transition, energy)}
                        if corner:
                            charge = first_charge(edge, index) if (slew, load) == (0, 0) else \
                                (9e-15 if edge == "rise" else -9e-15)
                            search.append(run_text(len(search) + 1, pin, edge, state, slew, load, outputs,
                                                   energy, charge))
                        else:
                            sweep.append(run_text(len(sweep) + 1, pin, edge, state, slew, load, outputs,
                                                  energy, 2e-15))
        write_results(root / f"{pin}.search", search, SEARCH_SECONDS, count_line)
        write_results(root / f"{pin}.sweep", sweep, SWEEP_SECONDS)

    (root / "leakage").mkdir()
    (root / "leakage" / "results.tcl").write_text("\n".join(leakage_lines(inputs)) + "\n")
    return root


def description(cell):
    return CASES / cell / f"{cell}.tcl"


def characterise(root, cell):
    return subprocess.run(["tclsh", str(LIBERTY), "cell", str(description(cell)), str(LEF), CORNER, str(root)],
                          cwd=ROOT, capture_output=True, text=True)


def cell_group(root, cell):
    result = characterise(root, cell)
    assert result.returncode == 0, output(result)
    text = (root / "cell.lib").read_text()
    library = read_liberty(f'library ("wrap") {{\n{text}}}\n')
    return library.one("cell", cell), result.stdout


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    root = make_root(tmp_path_factory.mktemp("char"), "case_inv", INVERTER_DELAYS)
    cell, stdout = cell_group(root, "case_inv")
    return root, cell, stdout


def test_cell_area_from_the_lef(inverter):
    assert float(inverter[1].attributes["area"]) == pytest.approx(1.38 * 5.1, rel=1e-9, abs=0)


def test_cell_leakage_is_the_mean_of_its_states_in_nanowatts(inverter):
    cell = inverter[1]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(1.125, rel=1e-9, abs=0)
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
    assert states == {"!A": pytest.approx(1.0, rel=1e-9, abs=0), "A": pytest.approx(1.25, rel=1e-9, abs=0)}


def test_cell_run_count_and_time(inverter):
    root, cell, stdout = inverter

    # 2 edges at 4 corner points in the search and at the other 45 points in
    # the sweep
    assert cell.comments == ["tt_025C_1v80: 98 transient runs"]
    assert stdout.strip() == f"time: characterise case_inv {CORNER} 98 transients 53 s"


def test_pin_capacitance_is_charge_over_swing_at_the_first_point(inverter):
    pin = inverter[1].one("pin", "A")
    rise, fall = 2.0e-15 / VDD * 1e12, 3.0e-15 / VDD * 1e12
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(rise, rel=1e-5, abs=0)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(fall, rel=1e-5, abs=0)
    assert float(pin.attributes["capacitance"]) == pytest.approx((rise + fall) / 2, rel=1e-5, abs=0)


def test_inverter_delay_tables_in_nanoseconds(inverter):
    pin = inverter[1].one("pin", "Y")
    assert pin.attributes["function"] == "!(A)"
    timing = pin.one("timing")
    assert timing.attributes["related_pin"] == "A"
    assert timing.attributes["timing_sense"] == "negative_unate"

    # Y rises 30 ps and falls 20 ps after A at the first point
    rise, fall = timing.table("cell_rise"), timing.table("cell_fall")
    assert rise[1][4] == pytest.approx(0.044, rel=1e-6, abs=0)
    assert rise[4][1] == pytest.approx(0.071, rel=1e-6, abs=0)
    assert fall[6][6] == pytest.approx(0.086, rel=1e-6, abs=0)
    assert timing.table("rise_transition")[2][5] == pytest.approx(0.040, rel=1e-6, abs=0)


# the grid is the kit's fa_1 grid to 7 digits, and the tables must be indexed
# at the points that were simulated
def test_table_index_is_the_simulated_grid(inverter):
    table = inverter[1].one("pin", "Y").one("timing").one("cell_rise")
    assert [float(word) for word in table.complex["index_1"][0][0].split(",")] == TRANSITIONS
    assert [float(word) for word in table.complex["index_2"][0][0].split(",")] == LOADS


def test_inverter_power_and_max_capacitance(inverter):
    pin = inverter[1].one("pin", "Y")
    power = pin.one("internal_power")
    assert power.table("rise_power")[3][5] == pytest.approx(3e-15 * 1.35 * 1e12, rel=1e-6, abs=0)

    # no output transition of the case reaches 1.5 ns
    assert float(pin.attributes["max_capacitance"]) == pytest.approx(LOADS[-1], rel=1e-6, abs=0)


@pytest.fixture(scope="module", params=["positive-rise-slower", "negative-rise-slower"])
def xor3(request, tmp_path_factory):
    delays = POSITIVE_RISE_SLOWER if request.param == "positive-rise-slower" else NEGATIVE_RISE_SLOWER
    parent = tmp_path_factory.mktemp("char")
    root = make_root(parent, "case_xor3", delays)
    cell, _ = cell_group(root, "case_xor3")
    return root, cell, delays


def test_area_of_the_first_macro_in_the_lef(xor3):
    assert float(xor3[1].attributes["area"]) == pytest.approx(5.52 * 5.1, rel=1e-9, abs=0)


def test_non_unate_arc_has_a_timing_group_of_each_sense(xor3):
    pin = xor3[1].one("pin", "Y")
    assert pin.attributes["function"] == "(A^B^C)"
    senses = [(timing.attributes["related_pin"], timing.attributes["timing_sense"]) for timing in pin.all("timing")]
    assert sorted(senses) == sorted((name, f"{sense}_unate")
                                    for name in "ABC" for sense in ("positive", "negative"))


def test_timing_groups_name_the_side_state_swept(xor3):
    pin = xor3[1].one("pin", "Y")
    comments = {}
    for timing in pin.all("timing"):
        comments[(timing.attributes["related_pin"], timing.attributes["timing_sense"])] = timing.comments

    # the slower state has its last other input high
    hand = {("A", "positive"): "B&C", ("A", "negative"): "!B&C",
            ("B", "positive"): "A&C", ("B", "negative"): "!A&C",
            ("C", "positive"): "A&B", ("C", "negative"): "!A&B"}
    for (name, sense_name), when in hand.items():
        assert comments[(name, f"{sense_name}_unate")] == [f"side state {when}"] * 2


def test_pin_capacitance_takes_the_largest_side_state(xor3):
    pin = xor3[1].one("pin", "B")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(2.6e-15 / VDD * 1e12, rel=1e-5, abs=0)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(3.0e-15 / VDD * 1e12, rel=1e-5, abs=0)


def test_internal_power_takes_the_larger_sense(xor3):
    groups = {group.attributes["related_pin"]: group for group in xor3[1].one("pin", "Y").all("internal_power")}
    assert sorted(groups) == ["A", "B", "C"]
    assert groups["C"].table("fall_power")[6][0] == pytest.approx(3e-15 * 1.6 * 1.25 * 1e12, rel=1e-6, abs=0)


def read_specify(root):
    lines = (root / "specify.tcl").read_text().splitlines()
    delays = {}
    for line in lines[1:]:
        pin, output_pin, rise, fall = line.split()
        delays[(pin, output_pin)] = (float(rise), float(fall))
    return lines[0], delays


def test_specify_is_the_slower_sense_at_the_specify_point(xor3):
    root, cell, delays = xor3
    header, specify = read_specify(root)
    assert header == ("# written by characterise/liberty.tcl: delays in ns at transition 0.0531329 ns"
                      " and load 0.0033953 pF")
    row, column = SPECIFY_POINT
    hand = {}
    for pin in "ABC":
        rise = max(delays[(sense_name, "rise")] for sense_name in ("positive", "negative"))
        fall = max(delays[(sense_name, "fall")] for sense_name in ("positive", "negative"))
        hand[(pin, "Y")] = tuple(pytest.approx((base + PIN_OFFSET[pin] + 20 + 10 * row + column) * PS / NS,
                                               rel=1e-6, abs=0) for base in (rise, fall))
    assert specify == hand

    # and the same entries in the cell's own tables
    assert specify == specify_pairs(specify_from_liberty(cell))


# the specify point moved off the diagonal, so that a row taken for a column
# gives other figures: transition index 1 and load index 4
OFF_DIAGONAL = (1, 4)


def test_specify_at_a_point_off_the_diagonal(tmp_path):
    root = make_root(tmp_path, "case_xor3", POSITIVE_RISE_SLOWER)
    row, column = OFF_DIAGONAL
    value(f"set library::specify_point {{{row} {column}}}\n{cell_call(root, 'case_xor3')}")
    header, specify = read_specify(root)
    assert header == (f"# written by characterise/liberty.tcl: delays in ns at transition {TRANSITIONS[row]} ns"
                      f" and load {LOADS[column]} pF")
    hand = {}
    for pin in "ABC":
        rise = max(POSITIVE_RISE_SLOWER[(sense_name, "rise")] for sense_name in ("positive", "negative"))
        fall = max(POSITIVE_RISE_SLOWER[(sense_name, "fall")] for sense_name in ("positive", "negative"))
        hand[(pin, "Y")] = tuple(pytest.approx((base + PIN_OFFSET[pin] + 20 + 10 * row + column) * PS / NS,
                                               rel=1e-6, abs=0) for base in (rise, fall))
    assert specify == hand


def test_model_names_a_specify_point_off_the_diagonal():
    row, column = OFF_DIAGONAL
    model = value(f"source {{{WRITER}}}\n"
                  f"set library::specify_point {{{row} {column}}}\n"
                  f"model {HALF_ADDER} [description::read {HALF_ADDER}] {{{{A SUM 0.0612 0.0587}}}} specify.tcl")
    assert f"    // Liberty's delays at {TRANSITIONS[row]} ns and {LOADS[column]} pF, the slower sense" \
        in model.splitlines()


# two crossing side states of every sense swept and merged into the tables

@pytest.fixture(scope="module", params=["first-slower", "second-slower"])
def crossing_xor3(request, tmp_path_factory):
    parent = tmp_path_factory.mktemp("char")
    root = make_root(parent, "case_xor3", POSITIVE_RISE_SLOWER, figures=crossing(request.param),
                     swept=lambda state: True)
    cell, _ = cell_group(root, "case_xor3")
    return root, cell


def test_crossing_states_are_both_swept(crossing_xor3):
    pin = crossing_xor3[1].one("pin", "Y")
    comments = {(timing.attributes["related_pin"], timing.attributes["timing_sense"]): timing.comments
                for timing in pin.all("timing")}
    hand = {("A", "positive"): "!B&!C, B&C", ("A", "negative"): "!B&C, B&!C",
            ("B", "positive"): "!A&!C, A&C", ("B", "negative"): "!A&C, A&!C",
            ("C", "positive"): "!A&!B, A&B", ("C", "negative"): "!A&B, A&!B"}
    for (name, sense_name), states in hand.items():
        assert comments[(name, f"{sense_name}_unate")] == \
            [f"largest figure of each point over side states {states}"] * 2


def test_crossing_states_give_the_largest_delay_and_transition_of_each_point(crossing_xor3):
    pin = crossing_xor3[1].one("pin", "Y")
    for timing in pin.all("timing"):
        related = timing.attributes["related_pin"]
        sense_name = timing.attributes["timing_sense"].removesuffix("_unate")
        for out_edge in ("rise", "fall"):
            figures = [[crossing_largest(related, sense_name, out_edge, slew, load, POSITIVE_RISE_SLOWER)
                        for load in range(7)] for slew in range(7)]
            delay = [[point[0] / NS for point in row] for row in figures]
            transition = [[point[1] / NS for point in row] for row in figures]
            assert timing.table(f"cell_{out_edge}") == [[pytest.approx(x, rel=1e-5, abs=0) for x in row]
                                                         for row in delay], (related, sense_name, out_edge)
            assert timing.table(f"{out_edge}_transition") == [[pytest.approx(x, rel=1e-5, abs=0) for x in row]
                                                               for row in transition], (related, sense_name, out_edge)


def test_crossing_states_give_the_largest_energy_of_each_point(crossing_xor3):
    pin = crossing_xor3[1].one("pin", "Y")
    for power in pin.all("internal_power"):
        related = power.attributes["related_pin"]
        for out_edge in ("rise", "fall"):
            # the negative sense draws more than the positive at every point
            hand = [[crossing_largest(related, "negative", out_edge, slew, load, POSITIVE_RISE_SLOWER)[2] * 1e12
                     for load in range(7)] for slew in range(7)]
            assert power.table(f"{out_edge}_power") == [[pytest.approx(x, rel=1e-5, abs=0) for x in row]
                                                        for row in hand], (related, out_edge)


# at (5, 0) of A to Y rising, positive: 100 + 50 + 0 + 3 x 5.5 ps of delay
# from the state that is slower there and 30 + 25 + 0 + 2 x 5.5 ps of
# transition from the other
def test_crossing_states_at_one_point_by_hand(crossing_xor3):
    pin = crossing_xor3[1].one("pin", "Y")
    timing = [group for group in pin.all("timing") if group.attributes["related_pin"] == "A"
              and group.attributes["timing_sense"] == "positive_unate"][0]
    assert timing.table("cell_rise")[5][0] == pytest.approx(0.1665, rel=1e-6, abs=0)
    assert timing.table("rise_transition")[5][0] == pytest.approx(0.066, rel=1e-6, abs=0)


# failing inputs of a cell

def cell_call(root, cell):
    return f"liberty::cell {{{description(cell)}}} {{{LEF}}} {CORNER} {{{root}}}"


def test_garbled_leakage_line_fails(tmp_path):
    root = make_root(tmp_path, "case_inv", INVERTER_DELAYS)
    path = root / "leakage" / "results.tcl"
    path.write_text(path.read_text().replace("state {A 1}", "state {A 1"))
    fails(cell_call(root, "case_inv"), "cell", "leakage/results.tcl: not a leakage line: state {A 1")


def test_leakage_power_that_is_no_number_fails(tmp_path):
    root = make_root(tmp_path, "case_inv", INVERTER_DELAYS)
    path = root / "leakage" / "results.tcl"
    path.write_text(path.read_text().replace("1.25e-09", "high"))
    fails(cell_call(root, "case_inv"), "cell", "not a leakage line: state {A 1} high")


def test_leakage_with_a_state_short_fails(tmp_path):
    root = make_root(tmp_path, "case_xor3", POSITIVE_RISE_SLOWER)
    path = root / "leakage" / "results.tcl"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    fails(cell_call(root, "case_xor3"), "cell", "leakage/results.tcl: 7 states where 3 inputs make 8")


def test_missing_sweep_folder_fails(tmp_path):
    root = make_root(tmp_path, "case_xor3", POSITIVE_RISE_SLOWER)
    (root / "B.sweep" / "results.tcl").unlink()
    (root / "B.sweep").rmdir()
    fails(cell_call(root, "case_xor3"), "read_results", "B.sweep/results.tcl: no such file")


def test_results_without_the_run_count_line_fail(tmp_path):
    root = make_root(tmp_path, "case_inv", INVERTER_DELAYS, count_line=False)
    fails(cell_call(root, "case_inv"), "read_time", "A.search/results.tcl: no line of transient runs and time")


def test_command_line_reports_a_failure(tmp_path):
    root = make_root(tmp_path, "case_inv", INVERTER_DELAYS)
    (root / "leakage" / "results.tcl").unlink()
    result = characterise(root, "case_inv")
    assert result.returncode == 1, output(result)
    assert result.stderr.startswith("liberty.tcl: cannot read "), output(result)
    assert result.stderr.strip().endswith("leakage/results.tcl: no such file"), output(result)
    assert not (root / "cell.lib").exists()
    assert not (root / "specify.tcl").exists()


# library

def header_attributes(library):
    return {name: library.attributes[name] for name in (
        "time_unit", "leakage_power_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "default_operating_conditions")}


@pytest.fixture(scope="module")
def library_text(inverter, tmp_path_factory):
    parent = tmp_path_factory.mktemp("library")
    root = make_root(parent, "case_xor3", POSITIVE_RISE_SLOWER)
    assert characterise(root, "case_xor3").returncode == 0
    path = parent / "ilde__ss_100C_1v80.lib"
    value(f"liberty::library ss_100C_1v80 {{{path}}} [list {{{inverter[0]}}} {{{root}}}]")
    return path.read_text()


def test_library_header_has_the_kit_units_and_thresholds(library_text):
    library = read_liberty(library_text)
    assert library.kind == "library" and library.arguments == ["ilde__ss_100C_1v80"]
    assert header_attributes(library) == {
        "time_unit": "1ns", "leakage_power_unit": "1nW",
        "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
        "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
        "default_operating_conditions": "ss_100C_1v80"}
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]


# the whole header of a corner whose supply is not 1.8 V, attribute by attribute
@pytest.mark.parametrize("corner, vdd, temperature", [("ss_100C_1v80", "1.8", "100"), ("ff_n40C_1v95", "1.95", "-40")])
def test_library_header_as_written(corner, vdd, temperature):
    text = value(f"join [liberty::header [library::corner {corner}]] \\n") + "\n}\n"
    library = read_liberty(text)
    assert library.arguments == [f"ilde__{corner}"]
    assert library.attributes == {
        "delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
        "leakage_power_unit": "1nW", "pulling_resistance_unit": "1kohm",
        "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
        "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
        "slew_derate_from_library": "1", "default_max_transition": "1.5",
        "default_input_pin_cap": "0", "default_output_pin_cap": "0", "default_inout_pin_cap": "0",
        "default_fanout_load": "1", "default_cell_leakage_power": "0", "default_leakage_power_density": "0",
        "nom_process": "1", "nom_temperature": temperature, "nom_voltage": vdd,
        "default_operating_conditions": corner}
    assert library.complex == {"technology": [["cmos"]], "capacitive_load_unit": [["1", "pf"]],
                               "voltage_map": [["VPWR", vdd], ["VPB", vdd], ["VGND", "0"], ["VNB", "0"]]}
    conditions = library.one("operating_conditions", corner)
    assert conditions.attributes == {"process": "1", "temperature": temperature, "voltage": vdd}


def test_library_operating_conditions_from_the_corner_name(library_text):
    library = read_liberty(library_text)
    conditions = library.one("operating_conditions", "ss_100C_1v80")
    assert float(conditions.attributes["temperature"]) == 100
    assert float(conditions.attributes["voltage"]) == pytest.approx(1.8, abs=1e-9)
    assert float(library.attributes["nom_temperature"]) == 100
    assert float(library.attributes["nom_voltage"]) == pytest.approx(1.8, abs=1e-9)


def test_library_holds_the_cells_in_order(library_text):
    library = read_liberty(library_text)
    assert [cell.arguments[0] for cell in library.all("cell")] == ["case_inv", "case_xor3"]
    assert library_text.splitlines()[0].startswith("/* generated by characterise/liberty.tcl")


def test_library_of_a_root_without_a_cell_group_fails(tmp_path):
    (tmp_path / "case_inv").mkdir()
    fails(f"liberty::library {CORNER} {{{tmp_path / 'out.lib'}}} [list {{{tmp_path / 'case_inv'}}}]",
          "library", "case_inv/cell.lib: no such file")
    assert not (tmp_path / "out.lib").exists()


def test_library_of_an_unknown_corner_fails(tmp_path):
    fails(f"liberty::library nokit {{{tmp_path / 'out.lib'}}} [list {{{tmp_path}}}]", "corner",
          "nokit is not a corner name")


# Verilog models with specify delays

WRITER = ROOT / "characterise" / "verilog.tcl"
SPECIFY_HEADER = "# written by tests/test_liberty.py in the form of characterise/liberty.tcl: delays in ns"
GOOD_SPECIFY = ["A SUM 0.0612 0.0587", "A COUT 0.0451 0.0398", "B SUM 0.0655 0.0601", "B COUT 0.0472 0.0413"]


def write_models(tmp_path, specify_lines, cells=(HALF_ADDER,)):
    timing = tmp_path / "char"
    for cell, lines in specify_lines.items():
        (timing / cell).mkdir(parents=True)
        (timing / cell / "specify.tcl").write_text("\n".join([SPECIFY_HEADER, *lines]) + "\n")
    out = tmp_path / "out"
    result = subprocess.run(["tclsh", str(WRITER), "-specify", str(timing), str(out), *cells], cwd=ROOT,
                            capture_output=True, text=True)
    return result, timing, out


def test_model_with_specify_delays(tmp_path):
    result, timing, out = write_models(tmp_path, {"ilde_ha_1": GOOD_SPECIFY})
    assert result.returncode == 0, output(result)
    lines = (out / "ilde_ha_1.v").read_text().splitlines()
    assert lines[0] == (f"// generated by characterise/verilog.tcl from {HALF_ADDER} and"
                        f" {timing / 'ilde_ha_1' / 'specify.tcl'}; do not edit")
    start = lines.index("    specify")
    end = lines.index("    endspecify")
    assert lines[start + 1:end] == ["        (A => SUM) = (0.0612, 0.0587);",
                                    "        (A => COUT) = (0.0451, 0.0398);",
                                    "        (B => SUM) = (0.0655, 0.0601);",
                                    "        (B => COUT) = (0.0472, 0.0413);"]
    assert lines.index("endmodule") > end


def model_specify(path):
    found = re.findall(r"^\s*\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", path.read_text(), re.M)
    delays = {(pin, output_pin): (float(rise), float(fall)) for pin, output_pin, rise, fall in found}
    assert len(delays) == len(found), f"{path.name} repeats a path"
    return delays


def test_specify_written_by_liberty_reads_into_a_model(tmp_path):
    root = make_root(tmp_path / "char", "case_xor3", NEGATIVE_RISE_SLOWER)
    assert characterise(root, "case_xor3").returncode == 0
    out = tmp_path / "out"
    result = subprocess.run(["tclsh", str(WRITER), "-specify", str(tmp_path / "char"), str(out),
                             str(description("case_xor3"))], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, output(result)
    _, specify = read_specify(root)
    assert model_specify(out / "case_xor3.v") == specify


BAD_SPECIFY = [
    ("unknown-pin", "X SUM 0.05 0.05", ":3: X is not an input"),
    ("output-as-input", "SUM COUT 0.05 0.05", ":3: SUM is not an input"),
    ("input-as-output", "A B 0.05 0.05", ":3: B is not an output"),
    ("not-a-number", "A SUM fast 0.05", ":3: 'fast' is no delay"),
    ("zero-delay", "A SUM 0.05 0", ":3: '0' is no delay"),
    ("three-fields", "A SUM 0.05", ":3: expected PIN OUTPUT RISE FALL"),
]


@pytest.mark.parametrize("line, message", [row[1:] for row in BAD_SPECIFY], ids=[row[0] for row in BAD_SPECIFY])
def test_bad_specify_file_writes_no_model(tmp_path, line, message):
    result, timing, out = write_models(tmp_path, {"ilde_ha_1": [GOOD_SPECIFY[0], line, *GOOD_SPECIFY[1:]]})
    assert result.returncode == 1, output(result)
    assert result.stderr == f"verilog: {timing / 'ilde_ha_1' / 'specify.tcl'}{message}\n", output(result)
    assert list(out.glob("*")) == []


def test_missing_specify_file_writes_no_model(tmp_path):
    result, timing, out = write_models(tmp_path, {})
    assert result.returncode == 1, output(result)
    assert result.stderr == f"verilog: cannot read {timing / 'ilde_ha_1' / 'specify.tcl'}: no such file\n", \
        output(result)
    assert list(out.glob("*")) == []


# every specify file must be read before any model is written, as the
# descriptions are, so that a failed run leaves no mix of models
def test_bad_specify_file_of_one_cell_writes_no_model_of_another(tmp_path):
    result, timing, out = write_models(tmp_path, {"ilde_ha_1": GOOD_SPECIFY, "ilde_fa_1": ["A SUM 0 0"]},
                                       cells=(HALF_ADDER, "cells/ilde_fa_1/ilde_fa_1.tcl"))
    assert result.returncode == 1, output(result)
    assert "ilde_fa_1/specify.tcl:2: '0' is no delay" in result.stderr, output(result)
    assert list(out.glob("*")) == []


# committed views

COMMITTED_LIBRARY = ROOT / "lib" / "ilde__tt_025C_1v80.lib"


@pytest.mark.parametrize("cell", ["ilde_ha_1", "ilde_fa_1"])
def test_committed_specify_delays_are_liberty_entries(cell):
    model = ROOT / "verilog" / f"{cell}.v"
    assert COMMITTED_LIBRARY.is_file(), f"{COMMITTED_LIBRARY.relative_to(ROOT)} is not in the tree"
    assert model.is_file(), f"{model.relative_to(ROOT)} is not in the tree"
    specify = model_specify(model)
    assert specify, f"{model.name} has no specify delays"
    library = read_liberty(COMMITTED_LIBRARY.read_text())
    hand = specify_pairs(specify_from_liberty(library.one("cell", cell)))
    assert hand, f"no timing groups of {cell}"
    assert specify == hand
