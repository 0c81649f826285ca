import re
import subprocess
from pathlib import Path

import pytest

from probe import Probe, output

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pullup_length.tcl"
CASES = ROOT / "tests" / "cases" / "pullup_length"
# the schematic the study was run on, before the pull-ups were drawn at 0.18 um
SCHEMATIC = ROOT / "tests" / "cases" / "pullup_length" / "schematics" / "ilde_ha_1_l015.cdl"
VDD = 1.8
LOAD = 3.3953e-15
PS = 1e-12
PA = 1e-12
FJ = 1e-15

PROBE = Probe(f"source {{{BENCH}}}\n")
value = PROBE.value
fails = PROBE.fails

PFET = "sky130_fd_pr__pfet_01v8"
HVT = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"


def numbers(script):
    return [float(word) for word in value(script).split()]


def near(hand, share=1e-9):
    return pytest.approx(hand, rel=share, abs=0)


def case(*parts):
    return "{" + str(CASES.joinpath(*parts)) + "}"


def tcl_list(items):
    return " ".join("{" + str(item) + "}" for item in items)


# schematic

def test_every_pullup_of_the_half_adder_takes_the_length():
    before = SCHEMATIC.read_text().splitlines()
    after = value(f"pullup_length::schematic_at [library::read_text {{{SCHEMATIC}}}] 0.18").splitlines()
    assert len(after) == len(before)
    pullups = [line for line in after if f" {PFET} " in line]
    assert len(pullups) == 7
    assert all(line.endswith(" w=1 l=0.18") for line in pullups)
    assert [line for line in after if PFET not in line] == [line for line in before if PFET not in line]


def test_keepers_and_pulldowns_keep_their_length():
    after = value(f"pullup_length::schematic_at [library::read_text {case('schematics', 'mixed.cdl')}] 0.17")
    lines = after.splitlines()
    assert f"XP Y A VPWR VPB {PFET} w=1 l=0.17" in lines
    assert f"XQ Y A VPWR VPB {PFET} W=0.42 l=0.17" in lines
    assert f"XK Y Y VPWR VPB {HVT} w=0.42 l=1" in lines
    assert f"XN Y A VGND VNB {NFET} w=0.65 l=0.15" in lines


@pytest.mark.parametrize("name, length, message", [
    ("no_pullup.cdl", "0.18", f"no {PFET} instance"),
    ("two_lengths.cdl", "0.18", "XP has 2 l= fields"),
    ("no_length.cdl", "0.18", "XP has 0 l= fields"),
    ("mixed.cdl", "0.18u", "'0.18u' is not a length"),
    ("mixed.cdl", "0", "'0' is not a length"),
])
def test_schematic_that_cannot_be_set_fails(name, length, message):
    fails(f"pullup_length::schematic_at [library::read_text {case('schematics', name)}] {length}",
          "schematic_at", message)


def test_instances_of_a_schematic():
    found = value(f"set i [pullup_length::instances {case('schematics', 'mixed.cdl')}]\n"
                  "join [lmap n {XP XK XQ XN} {list $n {*}[dict get $i $n]}] \\n").splitlines()
    assert found == [f"XP model {PFET} w 1 l 0.15", f"XK model {HVT} w 0.42 l 1",
                     f"XQ model {PFET} w 0.42 l 0.15", f"XN model {NFET} w 0.65 l 0.15"]


@pytest.mark.parametrize("name, message", [
    ("bad_width.cdl", "XN has w=0.65u"),
    ("no_length.cdl", "XP lacks w or l"),
    ("absent.cdl", "no such file"),
])
def test_bad_instances_fail(name, message):
    fails(f"pullup_length::instances {case('schematics', name)}", "instances", message)


# decks

def device_deck():
    return value("pullup_length::device_deck [library::corner tt_025C_1v80]").splitlines()


def test_device_deck_biases_each_device_off_and_on():
    lines = device_deck()
    assert lines[0] == "* single devices at tt_025C_1v80, written by benches/pullup_length.tcl"
    assert lines[1].endswith("sky130.lib.spice tt")
    assert ".temp 25" in lines
    assert f"x_off_1 off_1 vdd vdd vdd {PFET} w=1 l=0.15" in lines
    assert f"x_on_1 on_1 0 vdd vdd {PFET} w=1 l=0.15" in lines
    assert f"x_off_4 off_4 vdd vdd vdd {PFET} w=1 l=0.18" in lines
    assert f"x_off_5 off_5 vdd vdd vdd {HVT} w=1 l=0.15" in lines
    assert "v_off_6 off_6 0 1.8" in lines and "v_off_1 off_1 0 0" in lines
    assert f"x_off_6 off_6 0 0 0 {NFET} w=1 l=0.15" in lines
    assert f"x_on_6 on_6 vdd 0 0 {NFET} w=1 l=0.15" in lines


def test_device_deck_measures_at_both_gmins():
    lines = device_deck()
    assert [line for line in lines if line.startswith("option gmin")] == ["option gmin=1e-12", "option gmin=1e-15"]
    assert lines.count("op") == 2
    echoes = [line for line in lines if line.startswith("echo")]
    assert len(echoes) == 12
    assert echoes[11] == 'echo "device 6 1e-15 $&i(v_off_6) $&i(v_on_6)"'


def test_events_of_the_half_adder():
    events = value("join [lmap e [pullup_length::events [pullup_length::cell_description]] "
                   "{list [dict get $e file] [dict get $e pin] [dict get $e edge] [dict get $e state] "
                   "[dict get $e slew] [dict get $e load]}] \\n").splitlines()
    assert events == [
        "run_0001.txt A rise {B 0} 2 2", "run_0002.txt A rise {B 1} 2 2",
        "run_0003.txt A fall {B 0} 2 2", "run_0004.txt A fall {B 1} 2 2",
        "run_0005.txt B rise {A 0} 2 2", "run_0006.txt B rise {A 1} 2 2",
        "run_0007.txt B fall {A 0} 2 2", "run_0008.txt B fall {A 1} 2 2",
    ]


def cell_deck():
    return value(f"pullup_length::cell_deck [pullup_length::cell_description] {{{SCHEMATIC}}} "
                 "[library::corner ss_100C_1v80] 0.17").splitlines()


def test_cell_deck_header_and_leakage():
    lines = cell_deck()
    assert lines[0] == ("* ilde_ha_1 with pull-ups at L = 0.17 um at ss_100C_1v80, "
                        "written by benches/pullup_length.tcl")
    assert f".include {SCHEMATIC}" in lines
    assert ".temp 100" in lines
    assert [line for line in lines if line.startswith("option gmin")] == [
        "option gmin=1e-12", "option gmin=1e-15", "option gmin=1e-12"]
    assert lines.count("op") == 8
    assert 'echo "leakage 1e-15 2 $&i(v_vdd)"' in lines
    state = lines.index('echo "leakage 1e-12 2 $&i(v_vdd)"')
    assert lines[state - 3:state - 1] == ["alter @v_a[pwl] = [ 0 1.8 1 1.8 ]", "alter @v_b[pwl] = [ 0 0 1 0 ]"]


def test_cell_deck_runs_at_the_grid_point():
    lines = cell_deck()
    runs = [line for line in lines if line.startswith("tran ")]
    assert len(runs) == 8
    # leakage first, then every transient at the default gmin
    assert lines.index("option gmin=1e-12", lines.index("option gmin=1e-15")) < lines.index(runs[0])
    loads = [float(line.split()[2]) for line in lines if line.startswith("alter c_")]
    assert loads == [near(LOAD)] * 16
    ramp = 53.1329 * PS / 0.6
    assert "alter @v_b[pwl] = [ 0 1.8 50e-12 1.8 " in lines[lines.index("* run 8: B fall A 1") + 1]
    assert float(lines[lines.index("* run 8: B fall A 1") + 1].split()[8]) == near(50 * PS + ramp)
    assert lines[-2:] == [".endc", ".end"]


# device currents from the log

def devices(log):
    return value(f"join [lmap d [pullup_length::read_devices {case('logs', log)}] "
                 "{list [dict get $d model] [dict get $d l] [dict get $d gmin] [dict get $d off] [dict get $d on]}] \\n"
                 ).splitlines()


def test_device_currents_are_magnitudes():
    rows = devices("devices.txt")
    assert len(rows) == 12
    model, length, gmin, off, on = rows[0].split()
    assert (model, length, gmin) == (PFET, "0.15", "1e-12")
    assert float(off) == near(2.82037e-10) and float(on) == near(1.82959e-4)
    model, length, gmin, off, on = rows[11].split()
    assert (model, length, gmin) == (NFET, "0.15", "1e-15")
    assert float(off) == near(2.17316e-13) and float(on) == near(4.76884e-4)
    assert rows[9].split()[:3] == [HVT, "0.15", "1e-15"]


@pytest.mark.parametrize("log, procedure, message", [
    ("devices_missing.txt", "read_devices", "no currents of device 4 (pfet_01v8 1/0.18) at gmin 1e-15"),
    ("devices_cut.txt", "read_devices", "not a device line: device 3 1e-15 1.21029E-11"),
    ("devices_nan.txt", "read_devices", "not a device line: device 5 1e-12 nan"),
    ("devices_twice.txt", "read_devices", "a second line of device 2 at gmin 1e-12"),
    ("devices_sign.txt", "read_devices", "device 6 (nfet_01v8 1/0.15) at gmin 1e-15 has currents 2.17316E-13"),
    ("devices_error.txt", "check_log", "Error: no such vector"),
    ("absent.txt", "check_log", "no such file"),
])
def test_bad_device_log_fails(log, procedure, message):
    fails(f"pullup_length::read_devices {case('logs', log)}", procedure, message)


# cell leakage from the log

def test_leakage_of_every_state_at_both_gmins():
    found = value(f"set l [pullup_length::read_leakage {case('logs', 'leakage.txt')} {VDD} 4]\n"
                  "list [dict keys $l] [dict get $l 1e-12] [dict get $l 1e-15]")
    keys, default, low = re.findall(r"\{([^}]*)\}", found)
    assert keys.split() == ["1e-12", "1e-15"]
    assert [float(word) for word in default.split()] == [
        near(current * VDD) for current in (1.77677e-11, 1.84182e-11, 2.2821e-11, 1.84181e-11)]
    assert [float(word) for word in low.split()] == [
        near(current * VDD) for current in (6.36714e-12, 9.4272e-12, 8.20099e-12, 9.42707e-12)]


@pytest.mark.parametrize("log, procedure, message", [
    ("leakage_missing.txt", "read_leakage", "no leakage of state 2 at gmin 1e-15"),
    ("leakage_garbled.txt", "read_leakage", "not a leakage line: leakage 1e-12 1 -1.84.182E-11"),
    ("leakage_sign.txt", "read_leakage", "the supply takes power in state 3 at gmin 1e-15"),
    ("absent.txt", "check_log", "no such file"),
])
def test_bad_leakage_log_fails(log, procedure, message):
    fails(f"pullup_length::read_leakage {case('logs', log)} {VDD} 4", procedure, message)


def test_leakage_log_with_fewer_states_than_asked_fails():
    fails(f"pullup_length::read_leakage {case('logs', 'leakage.txt')} {VDD} 5", "read_leakage",
          "no leakage of state 4 at gmin 1e-12")


# stored waveforms

def measured(folder, first, last, script):
    return value(f"set r [pullup_length::measure_runs [pullup_length::cell_description] {case('runs', folder)} "
                 f"[lrange [pullup_length::events [pullup_length::cell_description]] {first} {last}] {VDD}]\n"
                 f"{script}")


def test_run_with_one_rising_output():
    # A crosses 0.9 V at 100 ps and SUM rises 0 to 1.8 V from 150 to 200 ps;
    # the supply adds a triangle of 200 uA over 100 ps, 10 fC
    delay, transition, energy = map(float, measured("good", 0, 0, "set o [dict get [lindex $r 0] outputs SUM]\n"
                                                    "list [dict get $o delay] [dict get $o transition] "
                                                    "[dict get [lindex $r 0] energy]").split())
    assert delay == near(75 * PS)
    assert transition == near(30 * PS)
    assert energy == near(10 * FJ * VDD - LOAD * VDD * VDD)


def test_run_with_two_outputs():
    # SUM falls from 120 to 160 ps and COUT rises from 150 to 250 ps; the
    # supply adds 300 uA over 200 ps, 30 fC, and only COUT's load counts
    figures = measured("good", 1, 1, "set o [dict get [lindex $r 0] outputs]\n"
                       "list [dict get $o SUM delay] [dict get $o SUM transition] [dict get $o COUT delay] "
                       "[dict get $o COUT transition] [dict get [lindex $r 0] energy]").split()
    assert [float(word) for word in figures] == [
        near(40 * PS), near(24 * PS), near(100 * PS), near(60 * PS), near(30 * FJ * VDD - LOAD * VDD * VDD)]


def test_missing_run_fails():
    fails(f"pullup_length::measure_runs [pullup_length::cell_description] {case('runs', 'good')} "
          f"[lrange [pullup_length::events [pullup_length::cell_description]] 0 2] {VDD}",
          "read_wrdata", "run_0003.txt: no such file")


def test_garbled_run_fails():
    fails(f"pullup_length::measure_runs [pullup_length::cell_description] {case('runs', 'garbled')} "
          f"[lrange [pullup_length::events [pullup_length::cell_description]] 0 0] {VDD}",
          "read_wrdata", "'1.8.0000000e+00' is not a number")


# arithmetic

@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_worst_arc_is_the_slowest(order):
    arcs = ["{delay 1.5e-10 output SUM}", "{delay 1.2e-10 output COUT}", "{delay 1.4e-10 output SUM}"]
    if order == "slow last":
        arcs.reverse()
    assert value(f"dict get [pullup_length::worst [list {' '.join(arcs)}]] delay") == "1.5e-10"


def test_worst_arc_tie_goes_to_the_first():
    assert value("dict get [pullup_length::worst {{delay 1e-10 output SUM} {delay 1e-10 output COUT}}] output") == "SUM"


def test_worst_of_nothing_fails():
    fails("pullup_length::worst {}", "worst", "no arcs")


def test_mean_of_nothing_fails():
    fails("pullup_length::mean {}", "mean", "no values")


def test_relative_change():
    assert numbers("pullup_length::relative 1.2e-10 1e-10") == [near(0.2)]
    assert numbers("pullup_length::relative 3e-12 1.2e-10") == [near(-0.975)]
    fails("pullup_length::relative 1 0", "relative", "the reference is zero")


@pytest.mark.parametrize("simulated, passes", [
    (1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False), (2.0, False), (0.5, False),
])
def test_hand_check_tolerance(simulated, passes):
    assert value(f"pullup_length::within {simulated * 1e-12} 1e-12") == str(int(passes))


@pytest.mark.parametrize("value_in, text", [
    (1515.34, "1515"), (280.24, "280"), (57.63, "57.6"), (3.0591, "3.06"), (0.21732, "0.217"), (-4.567, "-4.57"),
    (0, "0"),
])
def test_three_significant_figures(value_in, text):
    assert value(f"pullup_length::significant {value_in}") == text


@pytest.mark.parametrize("share, text", [(0.2034, "+20.3%"), (-0.989, "-98.9%"), (-0.0004, "0.0%"), (0.0004, "0.0%")])
def test_percent(share, text):
    assert value(f"pullup_length::percent {share}") == text


@pytest.mark.parametrize("share, text", [(0.203, "rises by 20.3%"), (-0.989, "falls by 98.9%")])
def test_change_in_words(share, text):
    assert value(f"pullup_length::change {share}") == text


def device(model, length, gmin, off, width=1, on=1e-4):
    return f"{{model {model} w {width} l {length} gmin {gmin} off {off} on {on}}}"


def pullups(offs, hvt, gmin="1e-15"):
    items = [device(PFET, length, gmin, off) for length, off in offs.items()]
    items.append(device(HVT, "0.15", gmin, hvt))
    items.append(device(NFET, "0.15", gmin, 0.2 * PA))
    return "[list " + " ".join(items) + "]"


def test_device_at_matches_model_length_and_gmin():
    devices = "[list " + " ".join([
        device(PFET, "0.18", "1e-12", 5 * PA), device(PFET, "0.18", "1e-15", 3 * PA),
        device(HVT, "0.18", "1e-15", 1 * PA)]) + "]"
    assert numbers(f"dict get [pullup_length::device_at {devices} {PFET} 0.180 1e-15] off") == [near(3 * PA)]
    assert numbers(f"dict get [pullup_length::device_at {devices} {PFET} 0.18 1.0e-12] off") == [near(5 * PA)]
    fails(f"pullup_length::device_at {devices} {PFET} 0.1801 1e-15", "device_at",
          f"no {PFET} at l=0.1801 and gmin 1e-15")


@pytest.mark.parametrize("ratio, chosen", [(2.99, "0.18"), (3.01, "")])
def test_choice_just_inside_and_past_the_factor(ratio, chosen):
    offs = {"0.15": 300 * PA, "0.16": 60 * PA, "0.17": 12 * PA, "0.18": ratio * 1.5 * PA}
    assert value(f"pullup_length::choose {pullups(offs, 1.5 * PA)} 1e-15") == chosen


@pytest.mark.parametrize("lengths", ["0.15 0.16 0.17 0.18", "0.18 0.17 0.16 0.15"])
def test_choice_is_the_shortest_that_meets_the_factor(lengths):
    offs = {"0.15": 300 * PA, "0.16": 60 * PA, "0.17": 4 * PA, "0.18": 2 * PA}
    assert value(f"set pullup_length::lengths {{{lengths}}}\n"
                 f"pullup_length::choose {pullups(offs, 1.5 * PA)} 1e-15") == "0.17"


def test_hand_current_scales_each_device_by_width():
    devices = "[list " + " ".join([device(PFET, "0.15", "1e-15", 300 * PA), device(HVT, "0.15", "1e-15", 2 * PA),
                                   device(NFET, "0.15", "1e-15", 0.2 * PA)]) + "]"
    current = numbers(f"pullup_length::hand_current [pullup_length::instances {case('schematics', 'mixed.cdl')}] "
                      f"{{XP XQ XN}} {devices} 1e-15")
    assert current == [near(300 * PA + 0.42 * 300 * PA + 0.65 * 0.2 * PA)]


def test_hand_current_of_a_missing_instance_or_device_fails():
    devices = "[list " + device(PFET, "0.15", "1e-15", 300 * PA) + "]"
    instances = f"[pullup_length::instances {case('schematics', 'mixed.cdl')}]"
    fails(f"pullup_length::hand_current {instances} {{XP XZ}} {devices} 1e-15", "hand_current",
          "the schematic has no instance XZ")
    fails(f"pullup_length::hand_current {instances} {{XP XN}} {devices} 1e-15", "device_at",
          f"no {NFET} at l=0.15")


# stored results and the report

EVENTS = [("A", "rise", "B", 0), ("A", "rise", "B", 1), ("A", "fall", "B", 0), ("A", "fall", "B", 1),
          ("B", "rise", "A", 0), ("B", "rise", "A", 1), ("B", "fall", "A", 0), ("B", "fall", "A", 1)]
STATES = "{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}"
OFFS = {"0.15": 300, "0.16": 60, "0.17": 12, "0.18": 3}
SHUNT = 1.8


def run_line(index, delay, energy):
    pin, edge, other, level = EVENTS[index]
    sum_edge = edge if level == 0 else ("fall" if edge == "rise" else "rise")
    outputs = f"SUM {{edge {sum_edge} delay {delay * PS} transition {20 * PS}}}"
    if level == 1:
        outputs += f" COUT {{edge {edge} delay {(delay - 10) * PS} transition {30 * PS}}}"
    return (f"run {{id {index + 1} file run_000{index + 1}.txt pin {pin} edge {edge} state {{{other} {level}}} "
            f"slew 2 load 2 outputs {{{outputs}}} energy {energy * FJ} charge 0}}")


def cell_results(delays, energies, powers, runs=8):
    lines = ["# written by benches/pullup_length.tcl from a test"]
    for gmin, values in powers.items():
        lines.append(f"leakage {{gmin {gmin} states {{{STATES}}} powers {{{tcl_list(v * 1e-12 for v in values)}}}}}")
    lines += [run_line(index, delays[index], energies[index]) for index in range(runs)]
    return "\n".join(lines) + "\n"


def device_results(hvt=1.5):
    lines = ["# written by benches/pullup_length.tcl from a test"]
    for length, off in OFFS.items():
        for gmin, shunt in (("1e-12", SHUNT), ("1e-15", 0)):
            lines.append(f"device {device(PFET, length, gmin, (off + shunt) * PA, on=150e-6)}")
    for gmin, shunt in (("1e-12", SHUNT), ("1e-15", 0)):
        lines.append(f"device {device(HVT, '0.15', gmin, (hvt + shunt) * PA, on=130e-6)}")
    for gmin, shunt in (("1e-12", SHUNT), ("1e-15", 0)):
        lines.append(f"device {device(NFET, '0.15', gmin, (0.2 + shunt) * PA, on=470e-6)}")
    return "\n".join(lines) + "\n"


def hand(length, shunt=0.0):
    # XPA, XPB and XPS at 1 um, XNC and XNO at 0.65 um
    return 3 * (OFFS[length] + shunt) + 2 * 0.65 * (0.2 + shunt)


def study(tmp_path, miss=0.0, slow_run=7, runs=8, hvt=1.5):
    root = tmp_path / "runs"
    (root / "devices").mkdir(parents=True)
    (root / "devices" / "results.tcl").write_text(device_results(hvt))
    for corner, scale in (("tt_025C_1v80", 1.0), ("ss_100C_1v80", 1.2)):
        for step, length in enumerate(OFFS):
            folder = root / corner / f"L{length}"
            folder.mkdir(parents=True)
            delays = [100 + 10 * step] * 8
            delays[slow_run] = (150 + 10 * step) * scale
            energies = [10 + step + index for index in range(8)]
            # state A=1,B=1 leaks the hand sum, the other states a fixed share of it
            powers = {}
            for gmin, shunt in (("1e-12", SHUNT), ("1e-15", 0.0)):
                last = hand(length, shunt) * VDD * (1 + miss if length == "0.18" else 1)
                powers[gmin] = [0.5 * last, 0.75 * last, 0.75 * last, last]
            (folder / "results.tcl").write_text(cell_results(delays, energies, powers, runs))
            text = SCHEMATIC.read_text().replace(f"{PFET} w=1 l=0.15", f"{PFET} w=1 l={length}")
            (folder / "ilde_ha_1.cdl").write_text(text)
    return root


def report(tmp_path, **options):
    root = study(tmp_path, **options)
    out = tmp_path / "pullup_length.md"
    result = PROBE.run(f"set pullup_length::runs {{{root}}}\nset pullup_length::report {{{out}}}\n"
                       "pullup_length::report")
    return result, out


def rows(text, first):
    found = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            found.append(cells)
    return found


def test_report_comparison(tmp_path):
    result, out = report(tmp_path)
    assert result.returncode == 0, output(result)
    text = out.read_text()
    assert text.startswith("<!-- generated by benches/pullup_length.tcl")
    table = rows(text, "tt_025C_1v80")
    assert table[0][:6] == ["tt_025C_1v80", "0.15", "150.0", "0.0%", "13.50", "0.0%"]
    assert table[3][:6] == ["tt_025C_1v80", "0.18", "180.0", "+20.0%", "16.50", "+22.2%"]
    # mean leakage is 0.75 of state A=1,B=1
    assert table[3][8] == f"{0.75 * hand('0.18') * VDD:.1f}"
    assert table[3][9] == f"{100 * (hand('0.18') / hand('0.15') - 1):+.1f}%"
    assert rows(text, "ss_100C_1v80")[3][2] == "216.0"
    assert "The worst arc is B fall (A=1) to SUM rise." in text


def test_report_device_table_and_choice(tmp_path):
    result, out = report(tmp_path)
    assert result.returncode == 0, output(result)
    text = out.read_text()
    assert rows(text, "pfet_01v8")[3] == ["pfet_01v8", "1/0.18", "4.80", "3.00", "150"]
    assert rows(text, "nfet_01v8")[0] == ["nfet_01v8", "1/0.15", "2.00", "0.200", "470"]
    assert "drawn at L = 0.18 um" in text
    assert "15.0 times as much as nfet_01v8" in text
    assert "its worst delay rises by 20.0% and its energy per input change rises by 22.2%" in text


def test_report_when_no_length_meets_the_rule(tmp_path):
    # 3 pA at 0.18 um is just past three times 0.999 pA
    result, out = report(tmp_path, hvt=0.999)
    assert result.returncode == 0, output(result)
    assert "No studied length meets the rule" in out.read_text()


@pytest.mark.parametrize("slow_run", [0, 7])
def test_report_worst_delay_from_the_first_or_the_last_run(tmp_path, slow_run):
    result, out = report(tmp_path, slow_run=slow_run)
    assert result.returncode == 0, output(result)
    assert rows(out.read_text(), "tt_025C_1v80")[1][2] == "160.0"
    arc = "A rise (B=0) to SUM rise" if slow_run == 0 else "B fall (A=1) to SUM rise"
    assert f"The worst arc is {arc}." in out.read_text()


def test_report_hand_check(tmp_path):
    result, out = report(tmp_path)
    assert result.returncode == 0, output(result)
    checks = rows(out.read_text(), "0.18")
    assert checks[-2] == ["0.18", "1e-12", f"{hand('0.18', SHUNT):.1f}", f"{hand('0.18', SHUNT):.1f}", "0.0%"]
    assert checks[-1] == ["0.18", "1e-15", f"{hand('0.18'):.2f}", f"{hand('0.18'):.2f}", "0.0%"]


@pytest.mark.parametrize("miss, passes", [(0.24, True), (0.26, False), (-0.24, True), (-0.26, False)])
def test_report_fails_when_the_hand_check_misses(tmp_path, miss, passes):
    result, out = report(tmp_path, miss=miss)
    assert (result.returncode == 0) == passes, output(result)
    assert out.exists()
    if not passes:
        assert "the hand check misses by more than 25%: L = 0.18 um, gmin 1e-12 S" in result.stderr


def test_report_with_a_run_short_fails(tmp_path):
    result, out = report(tmp_path, runs=7)
    assert result.returncode == 1
    assert "7 runs, not 8" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    ("device {model x}\nsomething else\n", "not a device line"),
    ("# only a comment\n", "no results"),
])
def test_bad_device_results_fail(tmp_path, text, message):
    path = tmp_path / "results.tcl"
    path.write_text(text)
    fails(f"pullup_length::stored_devices {{{path}}}", "read_results", message)


def test_device_results_short_of_a_device_fail(tmp_path):
    path = tmp_path / "results.tcl"
    path.write_text("\n".join(device_results().splitlines()[:-1]) + "\n")
    fails(f"pullup_length::stored_devices {{{path}}}", "stored_devices", "11 devices, not 12")


def test_cell_results_without_low_gmin_fail(tmp_path):
    path = tmp_path / "results.tcl"
    path.write_text(cell_results([100] * 8, [10] * 8, {"1e-12": [1, 2, 3, 4]}))
    fails(f"pullup_length::stored_cell {{{path}}}", "stored_cell", "no leakage at gmin 1e-15")


def test_state_current_of_an_unknown_state_fails(tmp_path):
    path = tmp_path / "results.tcl"
    path.write_text(cell_results([100] * 8, [10] * 8, {"1e-12": [1, 2, 3, 4], "1e-15": [1, 2, 3, 9]}))
    assert numbers(f"pullup_length::state_current [pullup_length::stored_cell {{{path}}}] {{A 1 B 1}} 1e-15 "
                   f"{VDD}") == [near(9e-12 / VDD)]
    fails(f"pullup_length::state_current [pullup_length::stored_cell {{{path}}}] {{A 1 B 2}} 1e-15 {VDD}",
          "state_current", "no leakage of state A 1 B 2")


# command line

def test_unknown_command_fails():
    result = subprocess.run(["tclsh", str(BENCH), "sweep"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "usage: pullup_length.tcl" in result.stderr
