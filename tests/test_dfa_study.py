import re
import shutil
from pathlib import Path

import pytest

from bench import Bench, near

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dfa_study"
SCHEMATIC = ROOT / "cells" / "ilde_dfa_1" / "ilde_dfa_1.cdl"
SIZING = Bench(ROOT / "benches" / "dfa_sizing.tcl", CASES)
KEEPER = Bench(ROOT / "benches" / "dfa_keeper_study.tcl", CASES)
SETUP = Bench(ROOT / "benches" / "dfa_setup.tcl", CASES)
VDD = 1.8
PS = 1e-12
NS = 1e-9
OUTPUTS = ["SUM", "SUM_N", "COUT", "COUT_N"]
NODES = {"SUM": "sum_node", "SUM_N": "sum_n_node", "COUT": "cout_node", "COUT_N": "cout_n_node"}
HVT = "sky130_fd_pr__pfet_01v8_hvt"


def instances(script="[dict get [dfa::read_schematic $dfa::schematic] instances]"):
    return f"set i {script}\n"


def names(script):
    return SIZING.value(instances() + f"join [lmap x {script} {{dict get $x name}}]").split()


# schematic

def test_ports_in_the_project_order():
    ports = SIZING.value("dict get [dfa::read_schematic $dfa::schematic] ports").split()
    assert ports == ["A", "A_N", "B", "B_N", "CIN", "CIN_N", "CLK", "VGND", "VNB", "VPB", "VPWR",
                     "COUT", "COUT_N", "SUM", "SUM_N"]


def test_devices_of_each_node():
    parts = SIZING.value(instances() + "dfa::parts $i")
    assert parts == ("SUM {keeper {XKS XLS} precharge XPS pullup XOPS pulldown XONS} "
                     "SUM_N {keeper {XKSN XLSN} precharge XPSN pullup XOPSN pulldown XONSN} "
                     "COUT {keeper {XKC XLC} precharge XPC pullup XOPC pulldown XONC} "
                     "COUT_N {keeper {XKCN XLCN} precharge XPCN pullup XOPCN pulldown XONCN}")


def test_sizes_of_the_committed_schematic():
    rows = SIZING.value(instances() + "join [lmap x $i {list [dfa::role $x] [dfa::kind [dict get $x model]] "
                        "[dict get $x w] [dict get $x l]}] \\n").splitlines()
    counts = {}
    for row in rows:
        counts[row] = counts.get(row, 0) + 1
    assert counts == {
        "tree n 0.42 0.15": 20, "foot n 0.42 0.15": 4, "precharge p 0.42 0.18": 4,
        "switch hvt 0.42 0.15": 4, "long hvt 0.42 0.75": 4, "pullup p 1 0.18": 4, "pulldown n 0.42 0.15": 4,
    }


@pytest.mark.parametrize("name, message", [
    ("absent.cdl", "no such file"),
    ("no_subckt.cdl", "no subcircuit ilde_dfa_1"),
    ("no_ends.cdl", "subcircuit ilde_dfa_1 has no .ENDS"),
    ("bad_width.cdl", "XS1 has 'w=0.42u'"),
    ("no_length.cdl", "XS1 lacks w or l"),
    ("not_a_device.cdl", "not a device line: R1 sum_node VGND 1k"),
    ("empty.cdl", "holds no device"),
])
def test_bad_schematic_fails(name, message):
    SIZING.fails(f"dfa::read_schematic {SIZING.case('schematics', name)}", message)


def test_device_of_another_model_or_part_fails():
    SIZING.fails("dfa::role {name XR d sum_node g CLK s VPWR b VPB model sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35}",
                 "sky130_fd_pr__pfet_01v8_lvt is not a device of the template")
    SIZING.fails("dfa::role {name XT d x g VPWR s y b VNB model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15}",
                 "cannot tell the part that XT plays")
    SIZING.fails("dfa::role {name XH d x g A s y b VPB model sky130_fd_pr__special_pfet_01v8_hvt w 0.36 l 0.15}",
                 "cannot tell the part that XH plays")


def test_node_without_its_inverter_fails():
    SIZING.fails(instances() + "dfa::parts [lsearch -all -inline -not -regexp $i {name XONC }]",
                 "cout_node has 0 pulldown devices, not one")


# variants

def test_single_keepers_replace_each_stack():
    rows = SIZING.value(instances() + "set v [dfa::variant $i {keeper {single 1.0}}]\n"
                        "join [list [llength $v] {*}[lmap x $v {if {[dfa::kind [dict get $x model]] ne {hvt}} "
                        "continue; list [dict get $x name] [dict get $x d] [dict get $x g] [dict get $x s] "
                        "[dict get $x w] [dict get $x l]}]] \\n").splitlines()
    assert rows == ["40", "XKS sum_node SUM VPWR 0.42 1.0", "XKSN sum_n_node SUM_N VPWR 0.42 1.0",
                    "XKC cout_node COUT VPWR 0.42 1.0", "XKCN cout_n_node COUT_N VPWR 0.42 1.0"]


def test_lengths_of_a_variant():
    rows = SIZING.value(instances() + "set v [dfa::variant $i {keeper {stacked 0.5} precharge 0.15 pullup 0.15}]\n"
                        "join [lmap x $v {if {[dfa::role $x] ni {long precharge pullup}} continue; "
                        "list [dict get $x name] [dict get $x l]}] \\n").splitlines()
    assert sorted(rows) == sorted(["XLS 0.5", "XLSN 0.5", "XLC 0.5", "XLCN 0.5", "XPS 0.15", "XPSN 0.15",
                                   "XPC 0.15", "XPCN 0.15", "XOPS 0.15", "XOPSN 0.15", "XOPC 0.15", "XOPCN 0.15"])


def test_without_keepers_leaves_no_hvt_device():
    kept = names("[dfa::variant $i {keeper none}]")
    assert len(kept) == 36
    assert not [name for name in kept if name.startswith(("XK", "XL"))]
    SIZING.fails(instances() + "dfa::without_keepers [dfa::without_keepers $i]", "no keeper to remove")


@pytest.mark.parametrize("spec, message", [
    ("{keeper {double 1}}", "unknown keeper form 'double'"),
    ("{width 0.5}", "unknown variant key 'width'"),
    ("{precharge 0.18u}", "'0.18u' is not a length"),
])
def test_bad_variant_fails(spec, message):
    SIZING.fails(instances() + f"dfa::variant $i {spec}", message)


def test_single_keepers_cannot_be_stacked_again():
    SIZING.fails(instances() + "dfa::variant [dfa::variant $i {keeper {single 1}}] {keeper {stacked 1}}",
                 "no long device to set")


def test_keeper_probe_holds_the_node_pullups_and_inverter():
    assert names("[dfa::keeper_probe $i sum_node]") == ["XPS", "XKS", "XLS", "XOPS", "XONS"]


def test_tree_probe_of_a_sum_node():
    kept = names("[dfa::tree_probe $i sum_node]")
    assert kept == [f"XS{n}" for n in range(1, 11)] + ["XFS1", "XFS2", "XPSN", "XOPS", "XONS"]


def test_tree_probe_of_a_carry_node_reaches_the_other_tree_through_the_foot():
    kept = names("[dfa::tree_probe $i cout_node]")
    assert kept == ([f"XC{n}" for n in range(1, 6)] + [f"XCN{n}" for n in range(1, 6)]
                    + ["XFC1", "XFC2", "XPCN", "XOPC", "XONC"])


# arithmetic

@pytest.mark.parametrize("values, least, greatest", [
    ("{1 0.4 3 0.9 5 0.7}", "1 0.4", "3 0.9"),
    ("{1 0.9 3 0.7 5 0.4}", "5 0.4", "1 0.9"),
    ("{1 0.5 3 0.5}", "1 0.5", "1 0.5"),
])
def test_least_and_greatest_in_either_order(values, least, greatest):
    assert SIZING.value(f"dfa::least {values}") == least
    assert SIZING.value(f"dfa::greatest {values}") == greatest


def test_least_of_nothing_fails():
    SIZING.fails("dfa::least {}", "nothing to choose the least from")
    SIZING.fails("dfa::greatest {}", "nothing to choose the greatest from")
    SIZING.fails("dfa::mean {}", "no values to average")


def test_interpolation():
    assert SIZING.numbers("dfa::interpolate {0 0.5 1.0} {0 1e-6 4e-6} 0.75") == [near(2.5e-6)]
    assert SIZING.numbers("dfa::interpolate {0 0.5 1.0} {0 1e-6 4e-6} 1.0") == [near(4e-6)]
    SIZING.fails("dfa::interpolate {0 0.5 1.0} {0 1e-6 4e-6} 1.01", "1.01 lies outside the sweep")


def test_switching_point_of_a_straight_transfer():
    inputs = " ".join(f"{0.1 * n:.1f}" for n in range(19))
    outputs = " ".join(f"{1.8 - 2 * 0.1 * n + 0.05:.3f}" for n in range(19))
    # out = 1.85 - 2 in meets in at 1.85 / 3
    assert SIZING.numbers(f"dfa::switching_point {{{inputs}}} {{{outputs}}}") == [near(1.85 / 3)]
    SIZING.fails("dfa::switching_point {0 0.9 1.8} {0 0.5 1.0}", "never falls through the input")


@pytest.mark.parametrize("code, name, rails, rises", [
    (0, "000", "A 0 A_N 1 B 0 B_N 1 CIN 0 CIN_N 1", "SUM 0 SUM_N 1 COUT 0 COUT_N 1"),
    (4, "100", "A 1 A_N 0 B 0 B_N 1 CIN 0 CIN_N 1", "SUM 1 SUM_N 0 COUT 0 COUT_N 1"),
    (7, "111", "A 1 A_N 0 B 1 B_N 0 CIN 1 CIN_N 0", "SUM 1 SUM_N 0 COUT 1 COUT_N 0"),
])
def test_vectors(code, name, rails, rises):
    assert SIZING.value(f"dfa::vector_name {code}") == name
    assert SIZING.value(f"dfa::levels {code}") == rails
    assert SIZING.value(f"dfa::rises {code}") == rises


def test_vector_code_out_of_range_fails():
    SIZING.fails("dfa::levels 8", "'8' is not a vector code")
    SIZING.fails("dfa::vector_name x", "'x' is not a vector code")


# probe sweeps

def read_sweep(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def at(xs, ys, x):
    for index in range(len(xs) - 1):
        if xs[index] <= x <= xs[index + 1]:
            return ys[index] + (ys[index + 1] - ys[index]) * (x - xs[index]) / (xs[index + 1] - xs[index])
    raise ValueError(x)


def switching(sweep, node, output):
    xs = sweep["v(probe)"]
    ys = [out - x for out, x in zip(sweep[f"v(tree_{node}_{output.lower()})"], xs)]
    for index in range(len(xs) - 1):
        if ys[index] > 0 >= ys[index + 1]:
            return xs[index] + ys[index] * (xs[index + 1] - xs[index]) / (ys[index] - ys[index + 1])
    raise ValueError(node)


def rises(code, output):
    a, b, c = (code >> 2) & 1, (code >> 1) & 1, code & 1
    value = {"SUM": a ^ b ^ c, "COUT": (a & b) | (a & c) | (b & c)}
    return value[output] if output in value else 1 - value[output[:-2]]


def test_probe_figures_against_a_second_reading():
    folder = CASES / "probe" / "tt"
    sweeps = [read_sweep(folder / f"probe_{code}.txt") for code in range(8)]
    for output, node in NODES.items():
        level = switching(sweeps[0], node, output)
        keeper = -at(sweeps[0]["v(probe)"], sweeps[0][f"i(v_keeper_{node})"], level)
        trees = {code: at(sweeps[code]["v(probe)"], sweeps[code][f"i(v_tree_{node})"], level)
                 for code in range(8) if rises(code, output)}
        weakest = min(trees, key=lambda code: (trees[code], code))
        found = SIZING.numbers(f"set f [dict get [dfa::probe_figures {{{folder}}} {VDD}] {output}]\n"
                               "list [dict get $f switching] [dict get $f keeper] [dict get $f weakest] "
                               "[dict get $f tree] [dict get $f ratio]")
        assert found == [near(level), near(keeper), weakest, near(trees[weakest]),
                         near(trees[weakest] / keeper)]
        assert 0.7 < level < 1.0 and found[4] > 1


def test_probe_without_keepers_gives_no_ratio():
    folder = CASES / "probe" / "tt"
    assert SIZING.value(f"dict exists [dict get [dfa::probe_figures {{{folder}}} {VDD} 0] SUM] ratio") == "0"


def damaged_probe(tmp_path, change):
    folder = tmp_path / "probe"
    shutil.copytree(CASES / "probe" / "tt", folder)
    change(folder)
    return folder


def test_missing_probe_sweep_fails(tmp_path):
    folder = damaged_probe(tmp_path, lambda f: (f / "probe_5.txt").unlink())
    SIZING.fails(f"dfa::probe_figures {{{folder}}} {VDD}", "probe_5.txt: no such file")


def test_garbled_probe_sweep_fails(tmp_path):
    def garble(folder):
        path = folder / "probe_3.txt"
        lines = path.read_text().split("\n")
        fields = lines[4].split()
        fields[2] = "1.2.3e-05"
        lines[4] = " ".join(fields)
        path.write_text("\n".join(lines))
    folder = damaged_probe(tmp_path, garble)
    SIZING.fails(f"dfa::probe_figures {{{folder}}} {VDD}", "'1.2.3e-05' is not a number")


def test_short_probe_sweep_fails(tmp_path):
    def cut(folder):
        path = folder / "probe_0.txt"
        lines = path.read_text().split("\n")
        path.write_text("\n".join(lines[:20]) + "\n")
    folder = damaged_probe(tmp_path, cut)
    SIZING.fails(f"dfa::probe_figures {{{folder}}} {VDD}", "the sweep runs from 0")


def flip(folder, code, column):
    path = folder / f"probe_{code}.txt"
    lines = path.read_text().split("\n")
    index = lines[0].split().index(column)
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if fields:
            fields[index] = f"{-float(fields[index]):.10e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows))


def test_keeper_current_of_the_wrong_sign_fails(tmp_path):
    folder = damaged_probe(tmp_path, lambda f: flip(f, 0, "i(v_keeper_cout_node)"))
    SIZING.fails(f"dfa::probe_figures {{{folder}}} {VDD}", "the keeper of cout_node draws")
    # without keepers the keeper column is not judged
    SIZING.value(f"dfa::probe_figures {{{folder}}} {VDD} 0")


def test_tree_current_of_the_wrong_sign_fails(tmp_path):
    folder = damaged_probe(tmp_path, lambda f: flip(f, 7, "i(v_tree_sum_node)"))
    SIZING.fails(f"dfa::probe_figures {{{folder}}} {VDD}", "the tree of sum_node sinks")


# leakage from the cycle deck's log

LOG = CASES / "logs" / "cycle.txt"


def leakage_lines():
    return [line for line in LOG.read_text().splitlines() if line.startswith("leakage ")]


def test_leakage_against_a_second_reading():
    expected = {}
    for line in leakage_lines():
        fields = line.split()
        gmin, clock, code = fields[1], fields[2], int(fields[3])
        if clock == "low":
            power = -float(fields[4]) * VDD
        else:
            power = -float(fields[5]) / 50e-9 * VDD
        expected.setdefault((gmin, clock), {})[code] = power
    found = SIZING.value(f"set l [dfa::read_leakage {{{LOG}}} {VDD}]\n"
                         "join [lmap {g c} {1e-12 low 1e-12 high 1e-15 low 1e-15 high} "
                         "{dict get $l $g $c}] \\n").splitlines()
    assert len(found) == 4
    for row, key in zip(found, [("1e-12", "low"), ("1e-12", "high"), ("1e-15", "low"), ("1e-15", "high")]):
        assert [float(word) for word in row.split()] == [near(expected[key][code]) for code in range(8)]


def damaged_log(tmp_path, change):
    lines = LOG.read_text().splitlines()
    path = tmp_path / "cycle.log"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def edit(lines, prefix, replace):
    index = next(n for n, line in enumerate(lines) if line.startswith(prefix))
    return lines[:index] + replace(lines[index]) + lines[index + 1:]


@pytest.mark.parametrize("prefix, replace, message", [
    ("leakage 1e-15 high 3 ", lambda line: [], "no leakage of vector 3 with CLK high at gmin 1e-15"),
    ("leakage 1e-12 low 2 ", lambda line: [line.replace("E-11", "E-1.1", 1)], "not a leakage line"),
    ("leakage 1e-12 low 2 ", lambda line: [line, line], "a second leakage of vector 2 with CLK low"),
    ("leakage 1e-12 low 5 ", lambda line: [line.rsplit(" ", 1)[0]], "not a leakage line"),
    ("leakage 1e-12 high 6 ", lambda line: [line, "Error: no such vector node0"], "Error: no such vector"),
])
def test_damaged_leakage_log_fails(tmp_path, prefix, replace, message):
    path = damaged_log(tmp_path, lambda lines: edit(lines, prefix, replace))
    SIZING.fails(f"dfa::read_leakage {{{path}}} {VDD}", message)


def replace_field(line, index, value):
    fields = line.split()
    fields[index] = value
    return [" ".join(fields)]


@pytest.mark.parametrize("share, passes", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_leakage_with_clk_high_must_settle(tmp_path, share, passes):
    def change(line):
        late = float(line.split()[5])
        return replace_field(line, 4, f"{late * (1 + share):.6e}")
    path = damaged_log(tmp_path, lambda lines: edit(lines, "leakage 1e-12 high 4 ", change))
    script = f"dfa::read_leakage {{{path}}} {VDD}"
    if passes:
        SIZING.value(script)
    else:
        SIZING.fails(script, "the supply has not settled with CLK high in vector 4")


@pytest.mark.parametrize("clock, index, value, passes, message", [
    # vector 1 discharges sum_node and cout_n_node; a held node must stay above 90%
    ("high", 6, "0.179", True, ""),
    ("high", 6, "0.181", False, "sum_node is at 0.181 V with CLK high in vector 1"),
    ("high", 7, "1.621", True, ""),
    ("high", 7, "1.619", False, "sum_n_node is at 1.619 V with CLK high in vector 1"),
    ("low", 5, "1.619", False, "sum_node is at 1.619 V with CLK low in vector 1"),
])
def test_node_levels_of_each_leakage_state(tmp_path, clock, index, value, passes, message):
    path = damaged_log(tmp_path, lambda lines: edit(lines, f"leakage 1e-12 {clock} 1 ",
                                                    lambda line: replace_field(line, index, value)))
    script = f"dfa::read_leakage {{{path}}} {VDD}"
    if passes:
        SIZING.value(script)
    else:
        SIZING.fails(script, message)


def test_supply_that_takes_power_fails(tmp_path):
    def change(line):
        return replace_field(line, 4, f"{-float(line.split()[4]):.6e}")
    path = damaged_log(tmp_path, lambda lines: edit(lines, "leakage 1e-15 low 6 ", change))
    SIZING.fails(f"dfa::read_leakage {{{path}}} {VDD}", "the supply takes power with CLK low in vector 6")


def test_missing_leakage_log_fails(tmp_path):
    SIZING.fails(f"dfa::read_leakage {{{tmp_path / 'cycle.log'}}} {VDD}", "no such file")


# clocked cycles, on waveforms written here with straight segments between
# their points: sequence 7 0 1 measures one cycle, vector 000, with CLK
# rising at 6 ns and falling at 8 ns

RAMP = 0.0531329 * NS / 0.6
CYCLE = "set dfa::sequence {7 0 1}\n"


def pwl(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write_waves(path, columns):
    times = sorted({t for points in columns.values() for t, _ in points} | {0.0, 10 * NS})
    names = list(columns)
    lines = [" time " + " ".join(names)]
    for time in times:
        lines.append(" ".join(f"{value:.12e}" for value in [time] + [pwl(columns[name], time) for name in names]))
    path.write_text("\n".join(lines) + "\n")


def edge(at, low, high, rising=True):
    start, end = (low, high) if rising else (high, low)
    return [(at - RAMP / 2, start), (at + RAMP / 2, end)]


def cycle_columns(sum_n_top=VDD, held_peak=0.0, held_node=1.75):
    clock = [(0.0, 0.0)] + edge(2 * NS, 0, VDD) + edge(4 * NS, 0, VDD, False) + edge(6 * NS, 0, VDD) \
        + edge(8 * NS, 0, VDD, False) + edge(10 * NS, 0, VDD)
    low = [(0.0, 0.0)]
    rising = [(0.0, 0.0), (6.1 * NS, 0.0), (6.2 * NS, sum_n_top), (8.1 * NS, sum_n_top), (8.2 * NS, 0.0)]
    carry = [(0.0, 0.0), (6.05 * NS, 0.0), (6.15 * NS, VDD), (8.05 * NS, VDD), (8.25 * NS, 0.0)]
    held = [(0.0, 0.0), (6.1 * NS, 0.0), (6.15 * NS, held_peak), (6.2 * NS, 0.0)]
    columns = {"v(clk)": clock}
    for rail in ["a", "a_n", "b", "b_n", "cin", "cin_n"]:
        columns[f"v({rail})"] = low
    columns["v(sum)"] = held
    columns["v(x_cell.sum_node)"] = [(0.0, VDD), (6.1 * NS, VDD), (6.15 * NS, held_node), (6.3 * NS, VDD)]
    columns["v(sum_n)"] = rising
    columns["v(x_cell.sum_n_node)"] = [(0.0, VDD), (6.05 * NS, VDD), (6.15 * NS, 0.0), (8.1 * NS, 0.0), (8.2 * NS, VDD)]
    columns["v(cout)"] = low
    columns["v(x_cell.cout_node)"] = [(0.0, VDD), (6.1 * NS, VDD), (6.2 * NS, 1.7), (6.4 * NS, VDD)]
    columns["v(cout_n)"] = carry
    columns["v(x_cell.cout_n_node)"] = [(0.0, VDD), (6.0 * NS, VDD), (6.1 * NS, 0.0), (8.05 * NS, 0.0), (8.2 * NS, VDD)]
    columns["i(v_vdd)"] = [(0.0, -1e-9), (6.1 * NS, -1e-9), (6.15 * NS, -200e-6), (6.2 * NS, -1e-9)]
    columns["i(v_clk)"] = [(0.0, 0.0), (5.98 * NS, 0.0), (6.0 * NS, -100e-6), (6.02 * NS, 0.0)]
    return columns


def cycle(tmp_path, **options):
    path = tmp_path / "cycle.txt"
    write_waves(path, cycle_columns(**options))
    return f"{CYCLE}dfa::cycle_figures [measure::read_wrdata {{{path}}}] {VDD}"


def test_cycle_figures_of_straight_waveforms(tmp_path):
    write_waves(tmp_path / "cycle.txt", cycle_columns())
    script = CYCLE + (f"set r [dfa::cycle_figures [measure::read_wrdata {{{tmp_path / 'cycle.txt'}}}] {VDD}]\n"
                      "set c [lindex $r 0]\n")
    assert SIZING.value(script + "list [llength $r] [dict get $c code] [dict keys [dict get $c arcs]]") == \
        "1 0 {SUM_N COUT_N}"
    found = SIZING.numbers(script + "list [dict get $c arcs SUM_N delay] [dict get $c arcs SUM_N transition] "
                           "[dict get $c arcs SUM_N precharge] [dict get $c arcs COUT_N delay] "
                           "[dict get $c arcs COUT_N precharge] [dict get $c held SUM] [dict get $c held COUT] "
                           "[dict get $c supply] [dict get $c clock]")
    # SUM_N rises from 6.1 to 6.2 ns and falls from 8.1 to 8.2 ns; the supply
    # adds a triangle of 200 uA over 100 ps and CLK one of 100 uA over 40 ps
    assert found == [
        near(150 * PS), near(60 * PS), near(150 * PS), near(100 * PS), near(150 * PS), near(1.75), near(1.7),
        near(0.5 * (200e-6 - 1e-9) * 100 * PS * VDD), near(0.5 * 100e-6 * 40 * PS * VDD)]


@pytest.mark.parametrize("options, passes, message", [
    ({"held_peak": 0.179}, True, ""),
    ({"held_peak": 0.181}, False, "SUM reaches 0.181 V in cycle 1, where it must stay low"),
    ({"sum_n_top": 1.765}, True, ""),
    ({"sum_n_top": 1.763}, False, "SUM_N does not settle high before CLK falls in cycle 1"),
])
def test_cycle_thresholds(tmp_path, options, passes, message):
    script = cycle(tmp_path, **options)
    if passes:
        SIZING.value(script)
    else:
        SIZING.fails(script, message)


def test_missing_or_garbled_cycle_fails(tmp_path):
    SIZING.fails(f"{CYCLE}dfa::cycle_figures [measure::read_wrdata {{{tmp_path / 'cycle.txt'}}}] {VDD}",
                 "no such file")
    write_waves(tmp_path / "cycle.txt", cycle_columns())
    text = (tmp_path / "cycle.txt").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "cycle.txt").write_text("\n".join(text))
    SIZING.fails(f"{CYCLE}dfa::cycle_figures [measure::read_wrdata {{{tmp_path / 'cycle.txt'}}}] {VDD}",
                 "is not a number")


def test_cycle_sources_follow_the_sequence():
    points = SIZING.value(CYCLE + "set p [dfa::cycle_sources 1.8]\nlist [dict get $p CLK] [dict get $p A] [dict get $p A_N]")
    clock, a, a_n = re.findall(r"\{([^}]*)\}", points)
    half = RAMP / 2
    clock_points = [float(word) for word in clock.split()]
    assert clock_points[:6] == [0, 0, near(2 * NS - half), 0, near(2 * NS + half), 1.8]
    assert len(clock_points) == 2 + 3 * 8
    # A is high in vector 7 only, A_N in vectors 0 and 1
    assert [float(word) for word in a.split()] == [0, 0, near(0.6 * NS - half), 0, near(0.6 * NS + half), 1.8,
                                                   near(4.3 * NS - half), 1.8, near(4.3 * NS + half), 0]
    assert len(a_n.split()) == 2 + 8 * 2


# sizing summaries

def cycle_record(code, delays, held, supply=70e-15, clock=14e-15):
    arcs = " ".join(f"{output} {{delay {delay} transition 5e-11 precharge {delay * 0.9}}}"
                    for output, delay in delays.items())
    helds = " ".join(f"{output} {level}" for output, level in held.items())
    return f"{{cycle 1 code {code} arcs {{{arcs}}} held {{{helds}}} supply {supply} clock {clock}}}"


@pytest.mark.parametrize("order", ["slowest first", "slowest last"])
def test_worst_arcs_and_lowest_held(order):
    cycles = [cycle_record(0, {"SUM_N": 1.9e-10, "COUT_N": 1.2e-10}, {"SUM": 1.76, "COUT": 1.77}),
              cycle_record(3, {"SUM_N": 1.5e-10, "COUT": 1.3e-10}, {"SUM": 1.74, "COUT_N": 1.78}),
              cycle_record(1, {"SUM": 1.6e-10, "COUT_N": 1.4e-10}, {"SUM_N": 1.75, "COUT": 1.72})]
    if order == "slowest last":
        cycles.reverse()
    script = f"set c [list {' '.join(cycles)}]\n"
    assert SIZING.value(script + "dict get [dfa_sizing::worst_arcs $c] SUM_N") == \
        "delay 1.9e-10 code 0 transition 5e-11 precharge 1.71e-10"
    assert SIZING.value(script + "dict get [dfa_sizing::worst_arcs $c] COUT_N code") == "1"
    assert SIZING.value(script + "dict get [dfa_sizing::lowest_held $c] SUM") == "volts 1.74 code 3"
    assert SIZING.value(script + "dict get [dfa_sizing::lowest_held $c] COUT") == "volts 1.72 code 1"


def test_output_that_never_rises_fails():
    cycles = cycle_record(0, {"SUM_N": 1.9e-10, "COUT_N": 1.2e-10}, {"SUM": 1.76, "COUT": 1.77})
    SIZING.fails(f"dfa_sizing::worst_arcs [list {cycles}]", "nothing to choose the greatest from")


@pytest.mark.parametrize("delay, energy, leakage, results", [
    (0.2096e-9, 86.1e-15, 184.9e-12, ["met", "met", "met"]),
    (0.2098e-9, 86.2e-15, 185.1e-12, ["missed", "missed", "missed"]),
])
def test_targets_just_inside_and_past(delay, energy, leakage, results):
    figures = f"{{worst_delay {delay} energy {energy} leakage {{1e-12 {{low {leakage}}}}}}}"
    table = SIZING.value(f"join [dfa_sizing::target_section {figures}] \\n").splitlines()[2:]
    assert [row.strip("| ").split(" | ")[-1] for row in table] == results


@pytest.mark.parametrize("ratio, chosen", [(3.001, "0.5"), (2.999, "0.75")])
def test_keeper_length_just_inside_and_past_the_ratio(ratio, chosen):
    candidates = (f"{{0.5 {{tt_025C_1v80 4.3 ss_100C_1v80 3.4 fs_100C_1v80 {ratio}}} "
                  "0.75 {tt_025C_1v80 5.8 ss_100C_1v80 4.4 fs_100C_1v80 3.5} "
                  "1.0 {tt_025C_1v80 7.3 ss_100C_1v80 5.9 fs_100C_1v80 4.5}}")
    assert SIZING.value(f"dfa_sizing::keeper_choice {candidates}") == chosen


@pytest.mark.parametrize("order", ["0.5 0.75 1.0", "1.0 0.75 0.5"])
def test_keeper_length_is_the_shortest_that_reaches_the_ratio(order):
    ratios = {"0.5": 2.6, "0.75": 3.5, "1.0": 4.5}
    candidates = " ".join(f"{length} {{fs_100C_1v80 {ratios[length]}}}" for length in order.split())
    assert SIZING.value(f"dfa_sizing::keeper_choice {{{candidates}}}") == "0.75"
    assert SIZING.value("dfa_sizing::keeper_choice {0.5 {fs_100C_1v80 2.6}}") == ""


def test_variant_in_words():
    assert SIZING.value(instances() + "dfa_sizing::describe $i") == \
        "stacked keeper L 0.75, precharge L 0.18, pull-up L 0.18"
    assert SIZING.value(instances() + "dfa_sizing::describe [dfa::variant $i {keeper {single 1.0}}]") == \
        "single keeper L 1.0, precharge L 0.18, pull-up L 0.18"
    SIZING.fails(instances() + "dfa_sizing::describe [dfa::variant $i {keeper none}]", "no keeper among")


def test_results_file_must_hold_every_line(tmp_path):
    path = tmp_path / "results.tcl"
    path.write_text("# written by a test\ncommit abc1234\nspec {}\nprobes {}\n")
    SIZING.fails(f"dfa::read_results {{{path}}} {{spec probes leakage}}", "no leakage line")
    path.write_text("commit abc1234\nspec {}\nspec {}\n")
    SIZING.fails(f"dfa::read_results {{{path}}} {{spec}}", "a second spec line")
    path.write_text("commit abc1234\nspec {}\nsomething else\n")
    SIZING.fails(f"dfa::read_results {{{path}}} {{spec}}", "not a commit, spec line")


def test_commits_in_words():
    assert SIZING.value("dfa::commits {{commit abc} {commit abc}}") == "commit abc"
    assert SIZING.value("dfa::commits {{commit abc} {commit def} {commit abc}}") == "commits abc, def"


# keeper study, on hold waveforms written here: each node that must hold
# falls in a straight line from the supply at 2 ns to its final level at 100 us

SWITCHING = "{SUM 0.8 SUM_N 0.8 COUT 0.8 COUT_N 0.8}"
HOLD_END = 100e-6 + 1 * NS + RAMP


def write_holds(folder, finals, discharge=0.0):
    folder.mkdir(exist_ok=True)
    for code in range(8):
        columns = {"v(clk)": [(0.0, 0.0), (1 * NS, 0.0), (1 * NS + RAMP, VDD), (HOLD_END, VDD)]}
        for output, node in NODES.items():
            if rises(code, output):
                level = [(0.0, VDD), (1.1 * NS, VDD), (1.2 * NS, discharge), (HOLD_END, discharge)]
            else:
                level = [(0.0, VDD), (2 * NS, VDD), (HOLD_END, finals.get((output, code), 1.79))]
            columns[f"v(x_cell.{node})"] = level
            columns[f"v({output.lower()})"] = [(0.0, 0.0), (HOLD_END, 0.0)]
        times = sorted({t for points in columns.values() for t, _ in points})
        lines = [" time " + " ".join(columns)]
        for time in times:
            lines.append(" ".join(f"{value:.12e}" for value in [time] + [pwl(points, time) for points in columns.values()]))
        (folder / f"hold_{code}.txt").write_text("\n".join(lines) + "\n")
    return folder


def holds(folder):
    return f"dfa_keeper_study::holds {{{folder}}} {VDD} {SWITCHING}"


@pytest.mark.parametrize("final, below", [(0.801, None), (0.799, True)])
def test_node_just_above_and_just_below_the_switching_point(tmp_path, final, below):
    folder = write_holds(tmp_path / "hold", {("SUM", 3): final})
    found = KEEPER.value(f"dict get [{holds(folder)}] SUM 3")
    lowest = float(re.search(r"lowest (\S+)", found).group(1))
    assert lowest == near(final)
    crossing = re.search(r"below (\S*)$", found).group(1)
    if below is None:
        assert crossing == "{}"
    else:
        # straight from 1.8 V at 2 ns to the final level at the end
        hand = 2 * NS + (HOLD_END - 2 * NS) * (VDD - 0.8) / (VDD - final) - 1 * NS
        assert float(crossing) == near(hand, 1e-6)


@pytest.mark.parametrize("codes", [(1, 7), (7, 1)])
def test_worst_vector_is_the_lowest_first_or_last(tmp_path, codes):
    # SUM holds in vectors 0, 3, 5 and 6; COUT in 0, 1, 2 and 4
    low, high = codes
    finals = {("SUM", 0): 0.3, ("SUM", 6): 0.5, ("COUT", 1 if low == 1 else 4): 0.2, ("COUT", 4 if low == 1 else 1): 0.6}
    folder = write_holds(tmp_path / "hold", finals)
    worst = f"dfa_keeper_study::worst [{holds(folder)}] {SWITCHING}"
    assert KEEPER.value(f"dict get [{worst}] SUM code") == "0"
    assert KEEPER.value(f"dict get [{worst}] COUT code") == ("1" if low == 1 else "4")
    assert KEEPER.numbers(f"dict get [{worst}] COUT margin") == [near(0.2 - 0.8)]
    finals[("SUM", 0)], finals[("SUM", 6)] = 0.5, 0.3
    folder = write_holds(tmp_path / "again", finals)
    assert KEEPER.value(f"dict get [dfa_keeper_study::worst [{holds(folder)}] {SWITCHING}] SUM code") == "6"


@pytest.mark.parametrize("discharge, passes", [(0.179, True), (0.181, False)])
def test_node_that_does_not_discharge_fails(tmp_path, discharge, passes):
    folder = write_holds(tmp_path / "hold", {}, discharge=discharge)
    if passes:
        KEEPER.value(holds(folder))
    else:
        KEEPER.fails(holds(folder), "sum_n_node does not discharge in vector 000")


def test_missing_or_garbled_hold_fails(tmp_path):
    folder = write_holds(tmp_path / "hold", {})
    (folder / "hold_6.txt").unlink()
    KEEPER.fails(holds(folder), "hold_6.txt: no such file")
    folder = write_holds(tmp_path / "garbled", {})
    path = folder / "hold_2.txt"
    path.write_text(path.read_text().replace("1.800000000000e+00", "1.8.0", 1))
    KEEPER.fails(holds(folder), "'1.8.0' is not a number")


def test_keeper_study_hold_deck():
    lines = KEEPER.value(f"dfa_keeper_study::hold_deck [library::corner sf_125C_1v80] {{{SCHEMATIC}}}").splitlines()
    assert lines[0] == "* ilde_dfa_1 held with CLK high at sf_125C_1v80, written by benches/dfa_keeper_study.tcl"
    assert ".temp 125" in lines
    runs = [line for line in lines if line.startswith("tran ")]
    assert len(runs) == 8
    assert float(runs[0].split()[2]) == near(1 * NS + RAMP + 100e-6)
    assert "alter @v_a_n[pwl] = [ 0 1.8 1 1.8 ]" in lines[lines.index("* vector 000"):lines.index("* vector 001")]


# setup bisection

@pytest.mark.parametrize("level, peak, passes", [
    (1.621, 0.799, 1), (1.619, 0.799, 0), (1.621, 0.801, 0),
])
def test_setup_pass_criterion_at_its_thresholds(tmp_path, level, peak, passes):
    path = tmp_path / "step.txt"
    write_waves(path, {"v(clk)": [(0.0, 0.0), (1 * NS, 0.0), (1.1 * NS, VDD)],
                       "v(sum)": [(0.0, 0.0), (1.2 * NS, 0.0), (1.3 * NS, level)],
                       "v(sum_n)": [(0.0, 0.0), (1.25 * NS, peak), (1.28 * NS, 0.0)]})
    found = SETUP.value(f"dfa_setup::judge [measure::read_wrdata {{{path}}}] {VDD} {1.05 * NS} {0.25 * NS} 0.8")
    assert found.split()[:2] == ["pass", str(passes)]


@pytest.mark.parametrize("threshold", [-57e-12, 12.3e-12, 299e-12])
def test_bisection_closes_on_the_threshold(threshold):
    # a run passes when the rail comes at least threshold before CLK
    script = ("set b {-3e-10 3e-10}\n"
              "for {set n 0} {$n < 8} {incr n} {\n"
              f"    set b [dfa_setup::narrow $b [expr {{[dfa_setup::middle $b] >= {threshold}}}]]\n"
              "}\nset b")
    late, early = SETUP.numbers(script)
    assert late < threshold <= early
    assert early - late == near(600e-12 / 256)


def test_evaluation_window():
    assert SETUP.numbers("dfa_setup::window 2e-10") == [near(2.2e-10)]
    SETUP.fails("dfa_setup::window 0", "the reference run reaches 90%")


def test_projected_cost():
    found = SETUP.value("dfa_setup::projection 11")
    assert found == "searches 218 corner 2398 total 7194"


def test_setup_results_short_of_a_record_fail(tmp_path):
    folder = tmp_path / "setup"
    folder.mkdir()
    (folder / "results.tcl").write_text("# written by a test\nfigures {transients 3 total 5 load 4}\n"
                                        "record {0 1e-9 reference {pass 1 level 1.7 peak 0}}\n"
                                        "record {1 3e-10 bracket {pass 1 level 1.7 peak 0}}\n")
    SETUP.fails(f"set dfa_setup::folder {{{folder}}}\ndfa_setup::stored", "2 records, not 3")
    (folder / "results.tcl").write_text("figures {transients 0}\nrecord {0 1e-9}\nsomething\n")
    SETUP.fails(f"set dfa_setup::folder {{{folder}}}\ndfa_setup::stored", "not a figures or record line")


def test_probe_deck_sweeps_every_vector():
    lines = SIZING.value(f"dfa::probe_deck [library::corner fs_100C_1v80] probe.cdl "
                         "[dict get [dfa::read_schematic $dfa::schematic] ports]").splitlines()
    assert lines[0] == "* probes of ilde_dfa_1 at fs_100C_1v80, written by benches/dfa.tcl"
    assert lines[1].endswith("sky130.lib.spice fs")
    assert [line for line in lines if line.startswith("dc ")] == ["dc v_probe 0 1.8 0.005"] * 8
    assert "v_low_cout_node keeper_cout_node_cout 0 0" in lines
    keeper = next(line for line in lines if line.startswith("x_keeper_sum_node "))
    assert keeper.split()[1:] == ["a", "a_n", "b", "b_n", "cin", "cin_n", "clk", "0", "0", "vdd", "vdd",
                                  "0", "0", "keeper_sum_node_sum", "0", "keeper_sum_node",
                                  "ilde_dfa_1_keeper_sum_node"]
