from pathlib import Path

import pytest

from bench import Bench, near

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "kit_fa.tcl"
CASES = ROOT / "tests" / "cases" / "kit_fa"
VDD = 1.8
LOAD = 3.3953e-15
PS = 1e-12
FJ = 1e-15
FF = 1e-15


BENCH_RUN = Bench(BENCH, CASES)
tcl = BENCH_RUN.tcl
value = BENCH_RUN.value
numbers = BENCH_RUN.numbers
fails = BENCH_RUN.fails
case = BENCH_RUN.case


# events

def test_every_input_edge_in_every_side_state():
    events = value("set out {}\n"
                   "foreach e [kit_fa::events] {lappend out [list [dict get $e pin] [dict get $e edge] "
                   "[kit_fa::state_name [dict get $e state]] [dict get $e file]]}\n"
                   "join $out \\n").splitlines()
    assert len(events) == 24
    assert len(set(line.rsplit(" ", 1)[0] for line in events)) == 24
    assert events[0] == "A rise B=0,CIN=0 run_01.txt"
    assert events[13] == "B fall A=0,CIN=1 run_14.txt"
    assert events[23] == "CIN fall A=1,B=1 run_24.txt"


@pytest.mark.parametrize("pin, edge, state, moves", [
    ("A", "rise", "B 0 CIN 0", "SUM rise"),
    ("A", "rise", "B 1 CIN 0", "SUM fall COUT rise"),
    ("B", "fall", "A 1 CIN 1", "SUM fall"),
    ("CIN", "fall", "A 0 B 1", "SUM rise COUT fall"),
])
def test_outputs_that_switch(pin, edge, state, moves):
    assert value(f"kit_fa::switching {{pin {pin} edge {edge} state {{{state}}}}}") == moves


def test_sum_switches_on_every_edge_and_cout_on_half():
    counts = numbers("set sum 0; set cout 0\n"
                     "foreach e [kit_fa::events] {set m [kit_fa::switching $e]\n"
                     "if {[dict exists $m SUM]} {incr sum}; if {[dict exists $m COUT]} {incr cout}}\n"
                     "list $sum $cout")
    assert counts == [24, 12]


# worst delay

@pytest.mark.parametrize("order", ["slow last", "slow first"])
def test_worst_delay_is_the_largest(order):
    arcs = ["{delay 3.1e-10 output SUM}", "{delay 5.2e-10 output COUT}"]
    if order == "slow first":
        arcs.reverse()
    assert value(f"dict get [kit_fa::worst [list {' '.join(arcs)}]] output") == "COUT"


def test_worst_delay_tie_goes_to_the_first():
    assert value("dict get [kit_fa::worst {{delay 2e-10 output SUM} {delay 2e-10 output COUT}}] output") == "SUM"


def test_worst_delay_of_nothing_fails():
    fails("kit_fa::worst {}", "no arcs")


# energy

def test_energy_of_one_rising_output():
    # 20 fC at 1.8 V is 36 fJ; the load's CV2 is 3.3953 fF x 3.24 V2 = 11.000772 fJ
    total, internal = numbers(f"kit_fa::energy 20e-15 {VDD} {LOAD} 1")
    assert total == near(36 * FJ)
    assert internal == near(24.999228 * FJ)


def test_energy_of_two_rising_outputs_and_of_none():
    assert numbers(f"kit_fa::energy 30e-15 {VDD} {LOAD} 2")[1] == near((54 - 22.001544) * FJ)
    total, internal = numbers(f"kit_fa::energy 30e-15 {VDD} {LOAD} 0")
    assert total == internal == near(54 * FJ)


# one stored run

def measured(folder, tag, *keys):
    path = " ".join(keys)
    return value(f"set r [kit_fa::measure_event {case(folder)} [lindex [kit_fa::events] 0] {VDD}]\n"
                 f"dict get $r cells {tag} {path}")


@pytest.mark.parametrize("tag, delay", [("ilde", 100 * PS), ("kit", 150 * PS)])
def test_stored_run_delay_and_transition(tag, delay):
    # input 50% at 100 ps; SUM rises 0.9 V in 50 ps, so 20% to 80% is 60 ps
    assert float(measured("run", tag, "arcs SUM delay")) == near(delay)
    assert float(measured("run", tag, "arcs SUM transition")) == near(60 * PS)
    assert measured("run", tag, "arcs SUM edge") == "rise"
    assert "COUT" not in measured("run", tag, "arcs").split()


@pytest.mark.parametrize("tag, charge", [("ilde", 20 * FJ), ("kit", 10 * FJ)])
def test_stored_run_energy(tag, charge):
    # a triangle of 100 ps base above a static 1 nA (ilde) or none (kit):
    # 400 uA peak gives 20 fC, 200 uA gives 10 fC
    assert float(measured("run", tag, "total")) == near(charge * VDD)
    assert float(measured("run", tag, "internal")) == near(charge * VDD - LOAD * VDD * VDD)


@pytest.mark.parametrize("tag, peak", [("ilde", 100e-6), ("kit", 50e-6)])
def test_stored_run_input_capacitance(tag, peak):
    assert float(measured("run", tag, "capacitance")) == near(0.5 * 100 * PS * peak / VDD)


def test_garbled_run_fails():
    fails(f"kit_fa::measure_event {case('garbled')} [lindex [kit_fa::events] 0] {VDD}", "'1.2.3' is not a number")


def test_run_without_a_vector_fails():
    fails(f"kit_fa::measure_event {case('short')} [lindex [kit_fa::events] 0] {VDD}", "no vector v(kit_cout)")


def test_missing_run_fails():
    fails(f"kit_fa::measure_event {case('run')} [lindex [kit_fa::events] 1] {VDD}", "run_02.txt: no such file")


# leakage from the log

def test_leakage_of_every_state():
    ilde = numbers(f"dict get [kit_fa::leakage {case('logs', 'leakage.txt')} {VDD}] ilde")
    kit = numbers(f"dict get [kit_fa::leakage {case('logs', 'leakage.txt')} {VDD}] kit")
    assert ilde == [near((code + 1) * 10e-12 * VDD) for code in range(8)]
    assert kit == [near((code + 1) * 2e-12 * VDD) for code in range(8)]


@pytest.mark.parametrize("log, message", [
    ("missing.txt", "no leakage of kit in state 7"),
    ("garbled.txt", "not a leakage line: leakage 3 kit -nan"),
    ("cut.txt", "not a leakage line: leakage 5 kit"),
    ("error.txt", "Error: no such vector"),
    ("absent.txt", "no such file"),
])
def test_bad_log_fails(log, message):
    fails(f"kit_fa::leakage {case('logs', log)} {VDD}", message)


# stored results

def summary(tag, key):
    return value(f"dict get [kit_fa::summary [kit_fa::read_results {case('results', 'good.tcl')}] {tag}] {key}")


def test_summary_worst_arc():
    assert float(summary("ilde", "worst delay")) == near(400 * PS)
    assert value(f"kit_fa::describe [dict get [kit_fa::summary [kit_fa::read_results "
                 f"{case('results', 'good.tcl')}] ilde] worst]") == "B rise (A=0,CIN=1) to SUM fall"
    assert float(summary("kit", "worst delay")) == near(350 * PS)
    assert value(f"kit_fa::describe [dict get [kit_fa::summary [kit_fa::read_results "
                 f"{case('results', 'good.tcl')}] kit] worst]") == "A fall (B=1,CIN=0) to COUT fall"


@pytest.mark.parametrize("tag, total_mean, total_max, internal_mean, internal_max", [
    ("ilde", 12.5, 24, 11.5, 23),
    ("kit", 25, 48, 22, 45),
])
def test_summary_energy(tag, total_mean, total_max, internal_mean, internal_max):
    # run k holds k fJ (ilde) and 2k fJ (kit)
    assert float(summary(tag, "total_mean")) == near(total_mean * FJ)
    assert float(summary(tag, "total_max")) == near(total_max * FJ)
    assert float(summary(tag, "internal_mean")) == near(internal_mean * FJ)
    assert float(summary(tag, "internal_max")) == near(internal_max * FJ)


@pytest.mark.parametrize("tag, a, b, cin, leakage", [
    ("ilde", 5.5, 4.5, 3.0, 4.5e-12),
    ("kit", 7.5, 6.0, 4.5, 45e-12),
])
def test_summary_capacitance_and_leakage(tag, a, b, cin, leakage):
    assert float(summary(tag, "capacitance A")) == near(a * FF)
    assert float(summary(tag, "capacitance B")) == near(b * FF)
    assert float(summary(tag, "capacitance CIN")) == near(cin * FF)
    assert float(summary(tag, "leakage")) == near(leakage)


@pytest.mark.parametrize("name, message", [
    ("short.tcl", "23 runs, not 24"),
    ("no_leakage.tcl", "no leakage of ilde"),
    ("garbled.tcl", "neither a run nor a leakage line"),
    ("absent.tcl", "no such file"),
])
def test_bad_results_fail(name, message):
    fails(f"kit_fa::read_results {case('results', name)}", message)


# Liberty

def test_liberty_worst_over_timing_groups_of_the_cell():
    # the decoy ilde_ha_1 (0.9 ns) and the rise_transition tables (0.95 ns)
    # come before it and must not count
    found = value(f"kit_fa::liberty_worst {case('liberty', 'agree', 'ilde__tt_025C_1v80.lib')} ilde_fa_1")
    assert found.split() == ["delay", "0.404", "pin", "SUM", "related", "B", "table", "cell_rise"]


def test_liberty_worst_of_a_fall_table():
    found = value(f"kit_fa::liberty_worst {case('liberty', 'kit', 'sky130_fd_sc_hd__tt_025C_1v80.lib')}"
                  " sky130_fd_sc_hd__fa_1")
    assert found.split() == ["delay", "0.3", "pin", "SUM", "related", "A", "table", "cell_rise"]


@pytest.mark.parametrize("path, cell, message", [
    (("liberty", "transposed.lib"), "ilde_fa_1", "at index 2 2"),
    (("liberty", "agree", "ilde__tt_025C_1v80.lib"), "nokit_fa_1", "no cell nokit_fa_1"),
    (("liberty", "absent.lib"), "ilde_fa_1", "no such file"),
])
def test_bad_liberty_fails(path, cell, message):
    fails(f"kit_fa::liberty_worst {case(*path)} {cell}", message)


def test_difference_is_against_the_liberty():
    assert numbers("kit_fa::difference 0.525 0.5") == [near(0.05)]


# deck

def deck(folder="netlists"):
    return (f"set kit_fa::extracted {case(folder)}\n"
            "kit_fa::deck [library::corner ss_100C_1v80]")


def test_deck_instances_follow_port_names():
    lines = value(deck()).splitlines()
    assert "x_ilde ilde_a ilde_b ilde_cin 0 0 ilde_vdd ilde_vdd ilde_cout ilde_sum ilde_fa_1" in lines
    assert "x_kit kit_vdd 0 kit_vdd 0 kit_sum kit_cout kit_cin kit_b kit_a sky130_fd_sc_hd__fa_1" in lines
    assert "v_vdd_ilde ilde_vdd 0 1.8" in lines and "v_vdd_kit kit_vdd 0 1.8" in lines
    assert "c_kit_cout kit_cout 0 3.3953e-15" in lines


def test_deck_runs_and_settings():
    lines = value(deck()).splitlines()
    assert lines[1].endswith("sky130.lib.spice ss")
    assert ".temp 100" in lines
    assert ".option reltol=1e-4 method=gear" in lines
    assert sum(line == "op" for line in lines) == 8
    assert sum(line.startswith("echo \"leakage ") for line in lines) == 16
    runs = [line for line in lines if line.startswith("tran ")]
    assert len(runs) == 24
    # 50 ps, the 88.5548 ps ramp, then 4 ns, with 1 ps steps
    for run in runs:
        step, stop, begin, largest = map(float, run.split()[1:])
        assert (step, begin, largest) == (1e-12, 0, 1e-12)
        assert stop == near((50 + 88.5548) * PS + 4e-9)
    assert "alter @v_kit_cin[pwl] = [ 0 1.8 50e-12 1.8 1.385548e-10 0 ]" in lines


def test_deck_without_a_supply_port_fails():
    fails(deck("netlists_no_vpb"), "sky130_fd_sc_hd__fa_1 has no port VPB")


# report

def report(tmp_path, libraries):
    runs = tmp_path / "runs"
    for corner in ("tt_025C_1v80", "ss_100C_1v80"):
        (runs / corner).mkdir(parents=True)
        (runs / corner / "results.tcl").write_text((CASES / "results" / "good.tcl").read_text())
    out = tmp_path / "kit_fa.md"
    result = tcl(f"set kit_fa::runs {{{runs}}}\n"
                 f"set kit_fa::libraries {case('liberty', libraries)}\n"
                 f"set kit_fa::kit_libraries {case('liberty', 'kit')}\n"
                 f"set kit_fa::report {{{out}}}\n"
                 "kit_fa::report")
    rows = {}
    if out.exists():
        for line in out.read_text().splitlines():
            if line.startswith("| ") and not line.startswith("| figure"):
                cells = [cell.strip() for cell in line.strip("|").split("|")]
                rows[cells[0]] = cells[1:]
    return result, out, rows


def test_report_table(tmp_path):
    result, out, rows = report(tmp_path, "agree")
    assert result.returncode == 0, result.stderr
    assert out.read_text().startswith("<!-- generated by benches/kit_fa.tcl")
    assert rows["worst delay (ns)"] == ["0.400", "0.350", "0.400", "0.350"]
    assert rows["worst arc"][1] == "A fall (B=1,CIN=0) to COUT fall"
    assert rows["Liberty worst at the point (ns)"][:2] == ["0.404 (B to SUM rise)", "0.300 (A to SUM rise)"]
    assert rows["bench against Liberty"] == ["-0.99%", "+16.67%", "-0.99%", "none"]
    assert rows["energy per input change, mean (fJ)"] == ["12.50", "25.00", "12.50", "25.00"]
    assert rows["internal energy, max (fJ)"] == ["23.00", "45.00", "23.00", "45.00"]
    assert rows["CIN capacitance, mean (fF)"] == ["3.00", "4.50", "3.00", "4.50"]
    assert rows["leakage, mean of 8 states (pW)"] == ["4.5", "45.0", "4.5", "45.0"]
    assert "The kit has no Liberty at ss_100C_1v80." in out.read_text()


def test_report_fails_when_bench_and_liberty_disagree(tmp_path):
    result, out, rows = report(tmp_path, "apart")
    assert result.returncode == 1
    assert "ilde_fa_1 at ss_100C_1v80 is -20.00% from its Liberty" in result.stderr
    assert rows["bench against Liberty"][2] == "-20.00%"


def test_report_fails_without_ilde_liberty(tmp_path):
    result, out, rows = report(tmp_path, "absent")
    assert result.returncode == 1
    assert "ilde__tt_025C_1v80.lib: no such file" in result.stderr
    assert not out.exists()
