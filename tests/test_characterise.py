from pathlib import Path

import pytest

from probe import Probe, output

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
HALF_ADDER = "cells/ilde_ha_1/ilde_ha_1.tcl"
FULL_ADDER = "cells/ilde_fa_1/ilde_fa_1.tcl"
VDD = 1.8
PS = 1e-12

# The stored waveforms are straight between their points, so interpolation is
# exact. Their last samples lie about 3 fs past a crossing, and 0.1 fs tells
# an interpolated time from a sample's.
TIME = 1e-16


PROBE = Probe()
value = PROBE.value
fails = PROBE.fails


def numbers(script):
    return [float(word) for word in value(script).split()]


def instant(hand):
    return pytest.approx(hand, rel=0, abs=TIME)


# pytest.approx also allows 1e-12 absolute by default, which would pass any
# figure in femtojoules or picoseconds, so only the relative tolerance counts
def near(hand, share):
    return pytest.approx(hand, rel=share, abs=0)


def waves(name):
    return f"[measure::read_wrdata {{{CASES / 'waves' / name}}}]"


def level(share):
    return f"[expr {{{share} * {VDD}}}]"


# threshold crossings

SHARES = {"20": "$library::slew_low", "50": "$library::delay_level", "80": "$library::slew_high"}

# last two samples of each waveform that ends just past its level, and the level
PAST = {
    ("rise", "50"): (0.6, 0.9001, 0.9),
    ("rise", "20"): (0.2, 0.3601, 0.36),
    ("rise", "80"): (1.2, 1.4401, 1.44),
    ("fall", "50"): (1.2, 0.8999, 0.9),
    ("fall", "20"): (0.5, 0.3599, 0.36),
    ("fall", "80"): (1.6, 1.4399, 1.44),
}


def interpolated(before, after, crossed, start=30 * PS, step=10 * PS):
    return start + (crossed - before) / (after - before) * step


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_delay_to_an_output_that_ends_just_past_half_supply(sense):
    half = level(SHARES["50"])
    delay = numbers(f"set w {waves(f'thresholds_{sense}.txt')}\n"
                    f"expr {{[measure::last_crossing $w v(past50) {half} {sense}]"
                    f" - [measure::last_crossing $w v(a) {half} {sense}]}}")[0]

    # input 0.45 V and 1.35 V at 10 ps and 20 ps, so it crosses 0.9 V at 15 ps
    # output 0.6 V (or 1.2 V) at 30 ps and 0.9 V +- 0.1 mV at 40 ps
    hand = 30 * PS + 0.3 / 0.3001 * 10 * PS - 15 * PS
    assert delay == instant(hand)
    assert abs(delay - 25 * PS) > 30 * TIME


@pytest.mark.parametrize("sense, percent", list(PAST), ids=[f"{sense}-{percent}" for sense, percent in PAST])
def test_crossing_just_past_a_threshold(sense, percent):
    before, after, crossed = PAST[(sense, percent)]
    time = numbers(f"measure::last_crossing {waves(f'thresholds_{sense}.txt')} v(past{percent})"
                   f" {level(SHARES[percent])} {sense}")[0]
    assert time == instant(interpolated(before, after, crossed))


@pytest.mark.parametrize("sense, percent", list(PAST), ids=[f"{sense}-{percent}" for sense, percent in PAST])
def test_edge_that_stops_just_short_of_a_threshold_fails(sense, percent):
    verb = "rises" if sense == "rise" else "falls"
    fails(f"measure::last_crossing {waves(f'thresholds_{sense}.txt')} v(short{percent})"
          f" {level(SHARES[percent])} {sense}",
          "last_crossing", f"v(short{percent}) never {verb} through")


# input 50% at 65 ps on every whole edge; output crossings worked out from
# the neighbouring samples of each file
EDGES = {
    "rise": ("edge_rise.txt", "rise", "rise", 92 * PS, 81.2 * PS, 100 * PS + 0.14 / 0.3 * 10 * PS),
    "fall": ("edge_fall.txt", "fall", "fall", 94 * PS, 108 * PS, 83.2 * PS),
    "negative": ("edge_negative.txt", "fall", "rise", 98 * PS, 80 * PS + 0.16 / 0.3 * 10 * PS, 108.8 * PS),
}


@pytest.mark.parametrize("case", list(EDGES))
def test_delay_and_transition_of_a_whole_edge(case):
    name, in_sense, out_sense, middle, low, high = EDGES[case]
    delay, transition = numbers(f"measure::edge {waves(name)} v(a) {in_sense} v(sum) {out_sense} {VDD}")
    assert delay == instant(middle - 65 * PS)
    assert transition == instant(abs(high - low))


def test_edge_with_the_input_sense_swapped_fails():
    fails(f"measure::edge {waves('edge_negative.txt')} v(a) rise v(sum) rise {VDD}",
          "settled", "v(a) ends at")


# glitch

def test_glitch_before_the_final_edge_is_not_measured():
    sum_figures = numbers(f"measure::edge {waves('glitch.txt')} v(a) rise v(sum) rise {VDD}")
    cout_figures = numbers(f"measure::edge {waves('glitch.txt')} v(a) rise v(cout) fall {VDD}")

    # both outputs pass half supply at 76.25 ps, turn back at 85 ps and make
    # their final edge from 111.2 ps (20% or 80%) through 122 ps to 134.67 ps
    final = (122 - 65) * PS
    transition = (130 + 0.14 / 0.3 * 10 - 111.2) * PS
    for delay, slew in (sum_figures, cout_figures):
        assert delay == instant(final)
        assert slew == instant(transition)


# settled

SETTLED = [
    ("v(high_in)", "rise", "1.76410000e+00"),
    ("v(high_out)", "rise", None),
    ("v(low_in)", "fall", "3.59000000e-02"),
    ("v(low_out)", "fall", None),
]


@pytest.mark.parametrize("name, sense, final", SETTLED, ids=[row[0][2:-1] for row in SETTLED])
def test_settled_within_two_percent_of_the_rail(name, sense, final):
    script = f"measure::settled {waves('settled.txt')} {name} {sense} {VDD}"
    if final is None:
        fails(script, "settled", f"{name} ends at")
    else:
        assert value(script) == final


def test_unsettled_output_fails_its_edge():
    fails(f"measure::edge {waves('settled.txt')} v(a) rise v(high_out) rise {VDD}",
          "settled", "v(high_out) ends at 1.76390000e+00 V, not within 2")


# a switching waveform starts within 2% of the rail its edge starts from

STARTED = [
    ("v(rise_in)", "rise", "3.59000000e-02"),
    ("v(rise_out)", "rise", None),
    ("v(fall_in)", "fall", "1.76410000e+00"),
    ("v(fall_out)", "fall", None),
]


@pytest.mark.parametrize("name, sense, first", STARTED, ids=[row[0][2:-1] for row in STARTED])
def test_started_within_two_percent_of_the_opposite_rail(name, sense, first):
    script = f"measure::started {waves('started.txt')} {name} {sense} {VDD}"
    if first is None:
        rail = "0.0" if sense == "rise" else "1.8"
        fails(script, "started", f"{name} starts at {'3.61000000e-02' if sense == 'rise' else '1.76390000e+00'} V,"
              f" not within 2% of {rail} V, the rail that its {sense} starts from")
    else:
        assert value(script) == first


def test_edge_of_an_output_that_starts_off_its_rail_fails():
    fails(f"measure::edge {waves('started.txt')} v(a) rise v(rise_out) rise {VDD}",
          "started", "v(rise_out) starts at 3.61000000e-02 V")
    assert len(numbers(f"measure::edge {waves('started.txt')} v(a) rise v(rise_in) rise {VDD}")) == 2


# a held waveform stays within 10% of its rail at every sample

HELD = [
    ("v(low_in)", "fall", 0.1799),
    ("v(low_out)", "fall", None),
    ("v(high_in)", "rise", 0.1799),
    ("v(high_out)", "rise", None),
]


@pytest.mark.parametrize("name, sense, worst", HELD, ids=[row[0][2:-1] for row in HELD])
def test_held_within_ten_percent_of_its_rail_at_every_sample(name, sense, worst):
    script = f"measure::held {waves('held.txt')} {name} {sense} {VDD}"
    if worst is None:
        rail, at = ("0.0", "1.80100000e-01") if sense == "fall" else ("1.8", "1.61990000e+00")
        fails(script, "held", f"{name} must hold at {rail} V but is at {at} V at 7.00000000e-11 s,"
              f" more than 10% of 1.8 V from its rail")
    else:
        assert float(value(script)) == near(worst, 1e-9)


def test_hold_share_is_a_tenth_of_the_supply():
    assert float(value("set measure::hold_share")) == 0.1


# integral and charge

# triangle: 0 A at 20 ps, -2 mA at 40 ps, 0 A at 60 ps
# offset: the triangle less a static 5 uA
# trapezoid: 0 A at 10 ps, 1 mA from 30 ps to 60 ps, 0 A at 70 ps
# early: 0 A at 0 ps, -2 mA at 10 ps, 0 A at 20 ps, so its first segment slopes
INTEGRALS = [
    ("integral", "i(v_triangle)", 0, 100, -0.5 * 40 * PS * 2e-3),
    ("integral", "i(v_triangle)", 25, 45,
     -(0.5 * (0.5e-3 + 1e-3) * 5 * PS + 0.5 * (1e-3 + 2e-3) * 10 * PS + 0.5 * (2e-3 + 1.5e-3) * 5 * PS)),
    ("integral", "i(v_offset)", 0, 100, -0.5 * 40 * PS * 2e-3 - 5e-6 * 100 * PS),
    ("integral", "i(v_trapezoid)", 0, 100, 0.5 * (30 + 60) * PS * 1e-3),
    ("charge", "i(v_triangle)", 0, 100, 0.5 * 40 * PS * 2e-3),
    ("charge", "i(v_offset)", 0, 100, 0.5 * 40 * PS * 2e-3),
    ("charge", "i(v_offset)", 10, 90, 0.5 * 40 * PS * 2e-3),
    ("charge", "i(v_trapezoid)", 0, 100, -0.5 * (30 + 60) * PS * 1e-3),
    ("integral", "i(v_early)", 0, 100, -0.5 * 20 * PS * 2e-3),
    ("integral", "i(v_early)", 5, 100, -(0.5 * (1e-3 + 2e-3) * 5 * PS + 0.5 * 2e-3 * 10 * PS)),
    ("charge", "i(v_early)", 0, 100, 0.5 * 20 * PS * 2e-3),
]


@pytest.mark.parametrize("procedure, name, start, stop, hand", INTEGRALS,
                         ids=[f"{row[0]}-{row[1][4:-1]}-{row[2]}-{row[3]}" for row in INTEGRALS])
def test_integral_and_charge_of_a_current(procedure, name, start, stop, hand):
    figure = numbers(f"measure::{procedure} {waves('current.txt')} {name} {start}e-12 {stop}e-12")[0]
    assert figure == near(hand, 1e-9)


@pytest.mark.parametrize("start, stop", [(-1, 100), (0, 101), (50, 50), (60, 40)])
def test_integral_outside_the_waveform_fails(start, stop):
    fails(f"measure::integral {waves('current.txt')} i(v_triangle) {start}e-12 {stop}e-12",
          "integral", "cannot integrate i(v_triangle)")


# a step written as two samples at 20 ps, 0 V and then 1.8 V

def test_wrdata_with_a_repeated_time_parses():
    path = CASES / "waves" / "repeated.txt"
    assert numbers(f"measure::vector [measure::read_wrdata {{{path}}}] time") == [0, 1e-11, 2e-11, 2e-11, 3e-11]


@pytest.mark.parametrize("time, volts", [(15, 0.0), (20, 0.0), (25, 1.8)])
def test_value_at_a_repeated_time_is_the_earlier_sample(time, volts):
    assert numbers(f"measure::at {waves('repeated.txt')} v(step) {time}e-12")[0] == pytest.approx(volts, abs=1e-12)


# reading wrdata

BAD_WRDATA = [
    ("missing.txt", "no such file"),
    ("empty.txt", "fewer than two time points"),
    ("no_header.txt", "no header of vector names starting with time"),
    ("scale_last.txt", "no header of vector names starting with time"),
    ("missing_field.txt", ":3: 2 fields where the header names 3"),
    ("nan.txt", ":3: 'nan' is not a number"),
    ("not_a_number.txt", ":3: 'abc' is not a number"),
    ("time_backwards.txt", ":4: time goes back"),
]


@pytest.mark.parametrize("name, message", BAD_WRDATA, ids=[row[0].removesuffix(".txt") for row in BAD_WRDATA])
def test_bad_wrdata_fails(name, message):
    path = CASES / "wrdata" / name
    fails(f"measure::read_wrdata {{{path}}}", "read_wrdata", message)


def test_good_wrdata_parses():
    path = CASES / "wrdata" / "good.txt"
    lines = value(f"set w [measure::read_wrdata {{{path}}}]\n"
                  "join [list [dict get $w names] [measure::vector $w time]"
                  " [measure::vector $w i(v_vdd)]] \\n"
                  ).splitlines()
    assert lines[0].split() == ["time", "v(a)", "v(sum)", "i(v_vdd)", "i(v_a)"]
    assert [float(word) for word in lines[1].split()] == [0, 1e-11, 2e-11, 3e-11]
    assert [float(word) for word in lines[2].split()] == [-1.2e-9, -3.5e-5, -2.1e-4, -1.2e-9]


# the comment on measure::crossings has a point exactly on the level count
# once, as the end of the segment that reaches it
@pytest.mark.parametrize("values", [[0, 0.9, 1.8], [0, 0.9, 0.9, 1.8]], ids=["one", "two"])
def test_crossing_through_a_sample_on_the_level_counts_once(values):
    times = " ".join(str(number) for number in range(len(values)))
    levels = " ".join(str(number) for number in values)
    crossings = value(f"join [measure::crossings {{{times}}} {{{levels}}} 0.9] \\n").splitlines()
    assert [line.split() for line in crossings] == [["1", "rise"]], crossings


# side states of the search runs

FULL_ADDER_FUNCTIONS = {
    "SUM": lambda a, b, cin: a ^ b ^ cin,
    "COUT": lambda a, b, cin: int(a + b + cin >= 2),
}


def full_adder_senses(pin, state):
    outputs = {}
    for name, function in FULL_ADDER_FUNCTIONS.items():
        low = function(**{key.lower(): bit for key, bit in {**state, pin: 0}.items()})
        high = function(**{key.lower(): bit for key, bit in {**state, pin: 1}.items()})
        if low != high:
            outputs[name] = "positive" if high else "negative"
    return outputs


STATES = [{"B": b, "CIN": cin} for b in (0, 1) for cin in (0, 1)]
CORNER_POINTS = [(0, 0), (0, 6), (6, 0), (6, 6)]
FIGURES = ("delay", "transition", "energy")

# figures of an arc at the four corner points where a test gives none:
# delay and transition in ps, energy in fJ, the same in every state
DEFAULT_FIGURES = {"delay": [20, 300, 60, 400], "transition": [30, 30, 30, 30], "energy": [1, 1, 1, 1]}


def tcl_state(state):
    return " ".join(f"{key} {bit}" for key, bit in state.items())


# search runs of pin A of ilde_fa_1 in the form of char::write_results, with
# figures at the four corner points by (output, edge of A, B, CIN)
def search_results(figures, order=STATES, skip=lambda edge, state, point: False, twice=()):
    lines = ["# written by characterise/char.tcl: one measured run a line"]
    number = 0
    for edge in ("rise", "fall"):
        for state in order:
            senses = full_adder_senses("A", state)
            for index, (slew, load) in enumerate(CORNER_POINTS):
                if skip(edge, state, (slew, load)):
                    continue
                outputs = []
                for output, sense in senses.items():
                    out_edge = edge if sense == "positive" else ("fall" if edge == "rise" else "rise")
                    given = {**DEFAULT_FIGURES, **figures.get((output, edge, state["B"], state["CIN"]), {})}
                    outputs.append(f"{output} {{sense {sense} edge {out_edge} delay {given['delay'][index]}e-12"
                                   f" transition {given['transition'][index]}e-12"
                                   f" energy {given['energy'][index]}e-15}}")
                for _ in range(2 if (edge, tuple(state.values()), (slew, load)) in twice else 1):
                    number += 1
                    lines.append(f"run {{id {number} file run_{number:04d}.txt pin A edge {edge}"
                                 f" state {{{tcl_state(state)}}} slew {slew} load {load}"
                                 f" outputs {{{' '.join(outputs)}}} energy 2e-15 charge 1.9e-15}}")
    return "\n".join(lines) + "\n"


# SUM rising on A rising (positive, B = CIN): B = CIN = 1 has the larger
# delay and energy at every corner point, B = CIN = 0 the slower edge at the
# slowest input with the heaviest load only.
# COUT rising on A rising (positive, B != CIN): B = 0, CIN = 1 has the larger
# delay and transition everywhere, B = 1, CIN = 0 draws more at the first point.
# SUM falling on A rising (negative, B != CIN): B = 1, CIN = 0 wins everything.
# SUM falling on A falling (positive, B = CIN): the two states tie everywhere.
SEARCH = {
    ("SUM", "rise", 0, 0): {"delay": [30, 210, 70, 330], "transition": [40, 80, 60, 150], "energy": [5, 6, 7, 8]},
    ("SUM", "rise", 1, 1): {"delay": [42, 250, 90, 360], "transition": [45, 90, 70, 140], "energy": [6, 7, 8, 9]},
    ("COUT", "rise", 0, 1): {"delay": [50, 200, 100, 300], "transition": [35, 95, 65, 155], "energy": [3, 4, 4, 4]},
    ("COUT", "rise", 1, 0): {"delay": [40, 150, 80, 290], "transition": [34, 94, 64, 154], "energy": [3.5, 3, 3, 3]},
    ("SUM", "rise", 0, 1): {"delay": [20, 100, 40, 200], "transition": [20, 60, 40, 90], "energy": [1, 1, 1, 1]},
    ("SUM", "rise", 1, 0): {"delay": [21, 101, 41, 201], "transition": [21, 61, 41, 91], "energy": [2, 2, 2, 2]},
}

S00, S01, S10, S11 = ({"B": b, "CIN": cin} for b, cin in ((0, 0), (0, 1), (1, 0), (1, 1)))


def sweep_states(folder, arc):
    lines = value(f"set chosen [char::sweep_states [description::read {FULL_ADDER}] A"
                  f" [char::read_results {{{folder}}}]]\n"
                  f"set choice [dict get $chosen {{{arc}}}]\n"
                  "set lines [list [dict get $choice edge]]\n"
                  "foreach state [dict get $choice states] { lappend lines $state }\n"
                  "dict for {figure points} [dict get $choice largest] {\n"
                  "    dict for {point state} $points { lappend lines [list $figure {*}$point {*}$state] }\n"
                  "}\n"
                  "join $lines \\n").splitlines()
    edge = lines[0]
    states, largest = [], {}
    for line in lines[1:]:
        words = line.split()
        if words[0] in FIGURES:
            largest[(words[0], int(words[1]), int(words[2]))] = dict(zip(words[3::2], map(int, words[4::2])))
        else:
            states.append(dict(zip(words[::2], map(int, words[1::2]))))
    return edge, states, largest


def everywhere(state, figures=FIGURES):
    return {(figure, *point): state for figure in figures for point in CORNER_POINTS}


@pytest.fixture(params=["binary", "reversed"])
def search_folder(request, tmp_path):
    order = STATES if request.param == "binary" else STATES[::-1]
    folder = tmp_path / "A.search"
    folder.mkdir()
    (folder / "results.tcl").write_text(search_results(SEARCH, order))
    return folder, request.param


def met_first(order, *states):
    return sorted(states, key=lambda state: STATES.index(state) * (1 if order == "binary" else -1))


def test_sweep_states_take_a_state_that_has_only_the_slowest_edge(search_folder):
    folder, order = search_folder
    edge, states, largest = sweep_states(folder, "SUM positive rise")
    assert edge == "rise"
    assert states == met_first(order, S00, S11)
    assert largest == {**everywhere(S11), ("transition", 6, 6): S00}


def test_sweep_states_take_a_state_that_only_draws_the_most(search_folder):
    folder, order = search_folder
    edge, states, largest = sweep_states(folder, "COUT positive rise")
    assert edge == "rise"
    assert states == met_first(order, S01, S10)
    assert largest == {**everywhere(S01), ("energy", 0, 0): S10}


def test_sweep_states_leave_out_a_state_that_is_never_largest(search_folder):
    folder, order = search_folder
    assert sweep_states(folder, "SUM negative fall") == ("rise", [S10], everywhere(S10))


def test_sweep_states_give_a_tie_to_the_state_met_first(search_folder):
    folder, order = search_folder
    first = S00 if order == "binary" else S11
    assert sweep_states(folder, "SUM positive fall") == ("fall", [first], everywhere(first))


def test_side_state_short_of_a_corner_point_fails(tmp_path):
    folder = tmp_path / "A.search"
    folder.mkdir()
    results = search_results(SEARCH, skip=lambda *run: run == ("rise", STATES[3], (6, 6)))
    (folder / "results.tcl").write_text(results)
    fails(f"char::sweep_states [description::read {FULL_ADDER}] A [char::read_results {{{folder}}}]",
          "sweep_states", "side state B 1 CIN 1 of A rise has 3 corner points, not 4")


def test_side_state_run_twice_at_a_corner_point_fails(tmp_path):
    folder = tmp_path / "A.search"
    folder.mkdir()
    (folder / "results.tcl").write_text(search_results(SEARCH, twice={("fall", (0, 1), (0, 6))}))
    fails(f"char::sweep_states [description::read {FULL_ADDER}] A [char::read_results {{{folder}}}]",
          "sweep_states", "side state B 0 CIN 1 of A fall has two runs at corner point 0 6")


def test_arc_without_a_search_run_fails(tmp_path):
    folder = tmp_path / "A.search"
    folder.mkdir()

    # no rising A with B != CIN, which SUM falls and COUT rises on
    results = search_results(SEARCH, skip=lambda edge, state, _: edge == "rise" and state["B"] != state["CIN"])
    (folder / "results.tcl").write_text(results)
    fails(f"char::sweep_states [description::read {FULL_ADDER}] A [char::read_results {{{folder}}}]",
          "sweep_states", "no search run of A rise makes SUM fall")


# the sweep runs each edge and state that some arc sweeps once, at the 45
# points that are not corner points, whose search runs the tables reuse
def test_sweep_runs_leave_out_the_corner_points_and_repeat_no_state(search_folder):
    folder, order = search_folder
    lines = value(f"set d [description::read {FULL_ADDER}]\n"
                  f"set chosen [char::sweep_states $d A [char::read_results {{{folder}}}]]\n"
                  "join [lmap run [char::sweep_runs $d A $chosen] {"
                  "list [dict get $run id] [dict get $run edge] [dict get $run slew] [dict get $run load]"
                  " {*}[dict get $run state]}] \\n").splitlines()
    runs = [line.split() for line in lines]
    assert [int(run[0]) for run in runs] == list(range(1, len(runs) + 1))
    groups = {}
    for run in runs:
        groups.setdefault((run[1], " ".join(run[4:])), []).append((int(run[2]), int(run[3])))
    rest = [(slew, load) for slew in range(7) for load in range(7) if (slew, load) not in CORNER_POINTS]
    assert all(points == rest for points in groups.values()), groups

    # rising A: both states of B = CIN for SUM rising and both of B != CIN for
    # COUT rising; falling A: the first state met of each pair, where the
    # figures tie, as all but the arcs of SEARCH do
    pairs = {("rise", "B 0 CIN 0"), ("rise", "B 1 CIN 1"), ("rise", "B 0 CIN 1"), ("rise", "B 1 CIN 0")}
    pairs |= {("fall", "B 0 CIN 0"), ("fall", "B 0 CIN 1")} if order == "binary" else \
        {("fall", "B 1 CIN 1"), ("fall", "B 1 CIN 0")}
    assert set(groups) == pairs
    assert len(runs) == 45 * 6


# reading results

BAD_RESULTS = [
    ("missing", "results.tcl: no such file"),
    ("truncated", "results.tcl:3: not a run line"),
    ("keyword", "results.tcl:3: not a run line"),
    ("extra_field", "results.tcl:2: not a run line"),
    ("empty", "results.tcl: no runs"),
    ("comment_only", "results.tcl: no runs"),
]


@pytest.mark.parametrize("case, message", BAD_RESULTS, ids=[row[0] for row in BAD_RESULTS])
def test_bad_results_fail(case, message):
    fails(f"char::read_results {{{CASES / 'results' / case}}}", "read_results", message)


def test_good_results_read_back():
    lines = value(f"set runs [char::read_results {{{CASES / 'results' / 'good'}}}]\n"
                  "join [lmap run $runs {list [dict get $run id] [dict get $run state]"
                  " [dict keys [dict get $run outputs]]}] \\n").splitlines()
    assert lines == ["1 {B 0} SUM", "2 {B 0} SUM", "5 {B 1} {SUM COUT}"]


# ngspice logs

def test_clean_log_passes():
    assert value(f"char::check_log {{{CASES / 'logs' / 'clean.txt'}}}; list clean") == "clean"


BAD_LOGS = [
    ("error.txt", ":26: Error: no such vector v(cout)"),
    ("timestep.txt", ":25: doAnalyses: TRAN:  Timestep too small"),
    ("interrupted.txt", ":28: Simulation interrupted due to error!"),
    ("aborted.txt", ":19: op simulation(s) aborted"),
    ("missing.txt", "no such file"),
]


@pytest.mark.parametrize("name, message", BAD_LOGS, ids=[row[0].removesuffix(".txt") for row in BAD_LOGS])
def test_log_of_a_failed_run_fails(name, message):
    fails(f"char::check_log {{{CASES / 'logs' / name}}}", "check_log", message)


# leakage logs of ilde_ha_1 at tt_025C_1v80: i(v_vdd) of each input state

def test_leakage_of_each_state_from_a_clean_log():
    lines = value(f"join [lmap result [char::read_leakage {{{CASES / 'logs' / 'leakage_clean.txt'}}} {{A B}} 1.8]"
                  " {list [dict get $result state] [dict get $result power]}] \\n").splitlines()
    states = [line.rsplit(" ", 1) for line in lines]
    assert [state for state, _ in states] == ["{A 0 B 0}", "{A 0 B 1}", "{A 1 B 0}", "{A 1 B 1}"]
    assert [float(power) for _, power in states] == [
        near(current * VDD, 1e-12) for current in (1.53752e-11, 1.83711e-11, 2.27357e-11, 2.43905e-11)]


BAD_LEAKAGE = [
    ("leakage_garbled.txt", ":28: leakage of state 2 is '-2.27357E-1l'"),
    ("leakage_nan.txt", ":22: leakage of state 1 is 'nan'"),
    ("leakage_truncated.txt", ":34: cannot read 'leakage 3'"),
    ("leakage_repeated.txt", ":34: a second leakage of state 2"),
    ("leakage_unknown_state.txt", ":34: cannot read 'leakage 4 -2.43905E-11'"),
    ("leakage_short.txt", "leakage_short.txt: no leakage of state 3"),
    ("leakage_missing.txt", "no such file"),
]


@pytest.mark.parametrize("name, message", BAD_LEAKAGE, ids=[row[0].removesuffix(".txt") for row in BAD_LEAKAGE])
def test_bad_leakage_log_fails(name, message):
    procedure = "check_log" if name == "leakage_missing.txt" else "read_leakage"
    fails(f"char::read_leakage {{{CASES / 'logs' / name}}} {{A B}} 1.8", procedure, message)


# corners

CORNERS = [
    ("tt_025C_1v80", "tt", 25, 1.8),
    ("ss_100C_1v80", "ss", 100, 1.8),
    ("ff_n40C_1v95", "ff", -40, 1.95),
]


@pytest.mark.parametrize("name, process, temp, vdd", CORNERS, ids=[row[0] for row in CORNERS])
def test_corner_name(name, process, temp, vdd):
    figures = value(f"set c [library::corner {name}]\n"
                    "list [dict get $c process] [dict get $c temp] [dict get $c vdd]").split()
    assert figures[0] == process
    assert int(figures[1]) == temp
    assert float(figures[2]) == pytest.approx(vdd, abs=1e-12)


@pytest.mark.parametrize("name", ["nokit", "xx_025C_1v80", "tt_025C_1v8", "tt_025C", "tt_025K_1v80",
                                  "tt_025C_1.80", "TT_025C_1V80"])
def test_bad_corner_name_fails(name):
    fails(f"library::corner {name}", "corner", f"{name} is not a corner name")


# senses, side states and search runs of the adders

def test_half_adder_senses():
    lines = value(f"set d [description::read {HALF_ADDER}]\n"
                  "join [lmap state [char::side_states $d A] {list $state [char::senses $d A $state]}] \\n"
                  ).splitlines()
    assert lines == ["{B 0} {SUM positive}", "{B 1} {SUM negative COUT positive}"]


@pytest.mark.parametrize("pin", ["A", "B", "CIN"])
def test_full_adder_senses(pin):
    lines = value(f"set d [description::read {FULL_ADDER}]\n"
                  f"join [lmap state [char::side_states $d {pin}] {{"
                  f"list {{*}}$state {{*}}[char::senses $d {pin} $state]}}] \\n"
                  ).splitlines()
    others = [name for name in ("A", "B", "CIN") if name != pin]
    expected = []
    for first in (0, 1):
        for second in (0, 1):
            state = {others[0]: first, others[1]: second}
            senses = full_adder_senses(pin, state)
            words = [f"{key} {bit}" for key, bit in state.items()]
            words += [f"{key} {sense}" for key, sense in senses.items()]
            expected.append(" ".join(words))
    assert lines == expected


@pytest.mark.parametrize("cell, pin, count", [
    (HALF_ADDER, "A", 16), (HALF_ADDER, "B", 16),
    (FULL_ADDER, "A", 32), (FULL_ADDER, "B", 32), (FULL_ADDER, "CIN", 32),
])
def test_search_run_count(cell, pin, count):
    lines = value(f"join [lmap run [char::search_runs [description::read {cell}] {pin}] {{"
                  "list [dict get $run id] [dict get $run file] [dict get $run pin] [dict get $run edge]"
                  " [dict get $run slew] [dict get $run load] {*}[dict get $run state]}] \\n").splitlines()
    assert len(lines) == count
    runs = [line.split() for line in lines]
    assert [int(run[0]) for run in runs] == list(range(1, count + 1))
    assert [run[1] for run in runs] == [f"run_{number:04d}.txt" for number in range(1, count + 1)]
    assert {run[2] for run in runs} == {pin}

    # each edge and side state at the four corner points of the table
    groups = {}
    for run in runs:
        groups.setdefault((run[3], tuple(run[6:])), []).append((int(run[4]), int(run[5])))
    assert len(groups) == count // 4
    assert all(points == CORNER_POINTS for points in groups.values()), groups


# measuring a stored run of ilde_ha_1: A rises with B low at slew 0, load 2

LOAD_2 = 0.0033953e-12


def measure_run(case):
    folder = CASES / "runs" / case
    return (f"set run [char::make_run 1 A rise {{B 0}} 0 2]\n"
            "set corner [library::corner tt_025C_1v80]\n"
            f"set result [char::measure_run [description::read {HALF_ADDER}] {{{folder}}} $run"
            " [dict get $corner vdd]]\n")


def test_measured_run_of_the_half_adder():
    words = value(measure_run("ha_a_rise") +
                  "set sum [dict get $result outputs SUM]\n"
                  "list [dict keys [dict get $result outputs]] [dict get $sum sense] [dict get $sum edge]"
                  " [dict get $sum delay] [dict get $sum transition] [dict get $sum energy]"
                  " [dict get $result energy] [dict get $result charge]").split()
    assert words[:3] == ["SUM", "positive", "rise"]
    delay, transition, share, energy, charge = map(float, words[3:])

    # A: 0.54 V at 55 ps, 1.08 V at 60 ps. SUM: 0.2, 0.6, 1.2 and 1.6 V at
    # 80, 90, 100 and 110 ps.
    assert delay == instant((95 - (55 + 0.36 / 0.54 * 5)) * PS)
    assert transition == instant((106 - 84) * PS)

    # supply pulse of 0.4 mA, rising over 20 ps, flat 20 ps, falling over 40 ps
    supply = 0.5 * 20 * PS * 0.4e-3 + 20 * PS * 0.4e-3 + 0.5 * 40 * PS * 0.4e-3
    hand = VDD * supply - LOAD_2 * VDD ** 2
    assert energy == near(hand, 0.01)
    assert share == near(hand, 0.01)

    # input source: a 0.2 mA triangle 20 ps wide
    assert charge == near(0.5 * 20 * PS * 0.2e-3, 0.01)


def test_run_whose_held_output_moves_fails():
    fails(measure_run("ha_a_rise_cout_moves"), "settled", "v(cout) ends at 1.80000000e+00 V")


# the held output's largest distance from its rail is kept with the run:
# COUT rises to 40 mV at 80 ps in the stored run
def test_measured_run_keeps_the_held_output_excursion():
    held = value(measure_run("ha_a_rise") + "dict get $result held").split()
    assert held[0] == "COUT"
    assert float(held[1]) == near(0.04, 1e-9)


# COUT of the stored run pulsed to 1.2 V from 100 to 120 ps, and back at
# 0 V by the end, so only a check at every sample sees it
def test_run_whose_held_output_pulses_fails():
    fails(measure_run("ha_a_rise_cout_pulse"), "held",
          "v(cout) must hold at 0.0 V but is at 1.20000000e+00 V at 1.00000000e-10 s,"
          " more than 10% of 1.8 V from its rail")


def test_run_whose_held_output_bumps_just_inside_the_bound_passes():
    words = value(measure_run("ha_a_rise_cout_inside") +
                  "list [dict get $result held COUT] [dict get $result outputs SUM delay]").split()
    assert float(words[0]) == near(0.1799, 1e-9)
    assert float(words[1]) == instant((95 - (55 + 0.36 / 0.54 * 5)) * PS)


def test_run_whose_held_output_bumps_just_past_the_bound_fails():
    fails(measure_run("ha_a_rise_cout_past"), "held",
          "v(cout) must hold at 0.0 V but is at 1.80100000e-01 V at 1.10000000e-10 s")


# SUM at 1.8 V, its final rail, until A's edge starts, then down to 0 V and
# up on the stored run's edge, whose crossings alone would pass
def test_run_whose_switching_output_starts_at_its_final_rail_fails():
    fails(measure_run("ha_a_rise_sum_starts_high"), "started",
          "v(sum) starts at 1.80000000e+00 V, not within 2% of 0.0 V, the rail that its rise starts from")


# the table of side states swept that docs/characterisation.md quotes, on
# search folders of ilde_ha_1 at one corner: A or B rising or falling with the
# other input low makes SUM follow it, and with it high SUM the opposite and
# COUT follow it

def half_adder_search(pin, other):
    lines = ["# written by tests/test_characterise.py in the form of char::write_results"]
    number = 0
    for edge in ("rise", "fall"):
        opposite_edge = "fall" if edge == "rise" else "rise"
        for level in (0, 1):
            for index, (slew, load) in enumerate(CORNER_POINTS):
                number += 1
                if level == 0:
                    outputs = f"SUM {{sense positive edge {edge} delay 50e-12 transition 30e-12 energy 1e-15}}"
                else:
                    outputs = (f"SUM {{sense negative edge {opposite_edge} delay 60e-12 transition 30e-12"
                               f" energy 1e-15}} COUT {{sense positive edge {edge} delay 40e-12"
                               f" transition 20e-12 energy 1e-15}}")
                lines.append(f"run {{id {number} file run_{number:04d}.txt pin {pin} edge {edge}"
                             f" state {{{other} {level}}} slew {slew} load {load} outputs {{{outputs}}}"
                             f" energy 2e-15 charge 1.9e-15}}")
    return "\n".join(lines) + "\n"


def test_states_table_of_the_half_adder(tmp_path):
    for pin, other in (("A", "B"), ("B", "A")):
        folder = tmp_path / "tt_025C_1v80" / "ilde_ha_1" / f"{pin}.search"
        folder.mkdir(parents=True)
        (folder / "results.tcl").write_text(half_adder_search(pin, other))
    result = PROBE.run(f"source characterise/states.tcl\n"
                       f"states::table {{{tmp_path}}} tt_025C_1v80 {{{HALF_ADDER}}}")
    assert result.returncode == 0, output(result)
    lines = result.stdout.strip().splitlines()
    assert lines[:2] == ["| cell | input | output | sense | output edge | tt_025C_1v80 |", "|---|---|---|---|---|---|"]
    assert len(lines) == 2 + 12
    assert "| ilde_ha_1 | A | SUM | positive | rise | !B (d4 t4 e4) |" in lines
    assert "| ilde_ha_1 | B | COUT | positive | fall | A (d4 t4 e4) |" in lines
