import shutil
from pathlib import Path

import pytest

from bench import Bench, near

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "kit_ha.tcl"
CASES = ROOT / "tests" / "cases" / "kit_ha"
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

def test_every_edge_of_a_and_b_in_both_states_of_the_other():
    events = value("set out {}\n"
                   "foreach e [kit_ha::events] {lappend out [list [dict get $e pin] [dict get $e edge] "
                   "[kit_ha::state_name [dict get $e state]] [dict get $e file]]}\n"
                   "join $out \\n").splitlines()
    assert events == [
        "A rise B=0 run_01.txt", "A rise B=1 run_02.txt", "A fall B=0 run_03.txt", "A fall B=1 run_04.txt",
        "B rise A=0 run_05.txt", "B rise A=1 run_06.txt", "B fall A=0 run_07.txt", "B fall A=1 run_08.txt",
    ]


@pytest.mark.parametrize("pin, edge, state, moves", [
    ("A", "rise", "B 0", "SUM rise"),
    ("A", "rise", "B 1", "SUM fall COUT rise"),
    ("A", "fall", "B 1", "SUM rise COUT fall"),
    ("B", "fall", "A 0", "SUM fall"),
    ("B", "rise", "A 1", "SUM fall COUT rise"),
])
def test_outputs_that_switch(pin, edge, state, moves):
    assert value(f"kit_ha::switching {{pin {pin} edge {edge} state {{{state}}}}}") == moves


def test_cout_is_sensitised_only_with_the_other_input_high():
    states = value("set out {}\n"
                   "foreach e [kit_ha::events] {if {[dict exists [kit_ha::switching $e] COUT]} "
                   "{lappend out [kit_ha::state_name [dict get $e state]]}}\n"
                   "join $out").split()
    assert states == ["B=1", "B=1", "A=1", "A=1"]


def test_four_input_states():
    assert value("kit_ha::state_count") == "4"
    assert value("lmap code {0 1 2 3} {kit_ha::state_name [kit_ha::state {A B} $code]}") == \
        "A=0,B=0 A=0,B=1 A=1,B=0 A=1,B=1"


# worst delay over stored results

def summary(name, tag, *keys):
    return value(f"dict get [kit_ha::summary [kit_ha::read_results {case('results', name)}] {tag}] {' '.join(keys)}")


def describe(name, tag, *keys):
    return value(f"kit_ha::describe [dict get [kit_ha::summary [kit_ha::read_results "
                 f"{case('results', name)}] {tag}] {' '.join(keys)}]")


@pytest.mark.parametrize("name, arc", [
    ("last.tcl", "B fall (A=1) to SUM rise"),
    ("first.tcl", "A rise (B=0) to SUM rise"),
])
@pytest.mark.parametrize("tag, base", [("old", 100), ("new", 120), ("kit", 150)])
def test_worst_is_the_slowest_run_wherever_it_lies(name, arc, tag, base):
    assert float(summary(name, tag, "worst delay")) == near((base + 8) * PS)
    assert describe(name, tag, "worst") == arc


@pytest.mark.parametrize("name, path, arc, delay", [
    ("last.tcl", "{A SUM}", "A fall (B=1) to SUM rise", 124),
    ("last.tcl", "{B SUM}", "B fall (A=1) to SUM rise", 128),
    ("first.tcl", "{A SUM}", "A rise (B=0) to SUM rise", 128),
    ("first.tcl", "{B SUM}", "B rise (A=0) to SUM rise", 124),
    ("first.tcl", "{A COUT}", "A fall (B=1) to COUT fall", 64),
    ("last.tcl", "{B COUT}", "B fall (A=1) to COUT fall", 68),
])
def test_worst_of_each_input_to_each_output(name, path, arc, delay):
    assert float(summary(name, "new", "paths", path, "delay")) == near(delay * PS)
    assert describe(name, "new", "paths", path) == arc


def test_summary_energy_capacitance_and_leakage():
    # run k holds k fJ (old), 2k fJ (new) and 3k fJ (kit), internal half of it
    assert float(summary("last.tcl", "new", "total_mean")) == near(9 * FJ)
    assert float(summary("last.tcl", "new", "total_max")) == near(16 * FJ)
    assert float(summary("last.tcl", "kit", "internal_mean")) == near(6.75 * FJ)
    assert float(summary("last.tcl", "old", "capacitance A")) == near(5 * FF)
    assert float(summary("last.tcl", "old", "capacitance B")) == near(6 * FF)
    assert float(summary("last.tcl", "old", "leakage")) == near(25e-12)


@pytest.mark.parametrize("name, message", [
    ("short.tcl", "7 runs, not 8"),
    ("no_leakage.tcl", "no leakage of kit in all 4 states"),
    ("garbled.tcl", "neither a run nor a leakage line"),
    ("absent.tcl", "no such file"),
])
def test_bad_results_fail(name, message):
    fails(f"kit_ha::read_results {case('results', name)}", message)


# one stored run

def measured(folder, tag, *keys):
    return value(f"set r [kit_ha::measure_event {case(folder)} [lindex [kit_ha::events] 0] {VDD}]\n"
                 f"dict get $r cells {tag} {' '.join(keys)}")


@pytest.mark.parametrize("tag, delay, transition", [
    ("old", 100, 60), ("new", 120, 60), ("kit", 130, 36),
])
def test_stored_run_delay_and_transition(tag, delay, transition):
    # input 50% at 100 ps; SUM ramps over 100 ps (old, new) or 60 ps (kit)
    assert float(measured("run", tag, "arcs SUM delay")) == near(delay * PS)
    assert float(measured("run", tag, "arcs SUM transition")) == near(transition * PS)
    assert value(f"dict keys [dict get [kit_ha::measure_event {case('run')} [lindex [kit_ha::events] 0] {VDD}] "
                 f"cells {tag} arcs]") == "SUM"


@pytest.mark.parametrize("tag, charge, input_charge", [
    ("old", 20, 5), ("new", 15, 4), ("kit", 6, 3),
])
def test_stored_run_energy_and_capacitance(tag, charge, input_charge):
    # triangles of supply and input current; old also draws a static 1 nA
    assert float(measured("run", tag, "total")) == near(charge * FJ * VDD)
    assert float(measured("run", tag, "internal")) == near(charge * FJ * VDD - LOAD * VDD * VDD)
    assert float(measured("run", tag, "capacitance")) == near(input_charge * FJ / VDD)


def test_garbled_run_fails():
    fails(f"kit_ha::measure_event {case('garbled')} [lindex [kit_ha::events] 0] {VDD}", "'1.2.3' is not a number")


def test_run_without_a_vector_fails():
    fails(f"kit_ha::measure_event {case('short')} [lindex [kit_ha::events] 0] {VDD}", "no vector v(kit_cout)")


def test_run_whose_held_output_moves_fails():
    fails(f"kit_ha::measure_event {case('moved')} [lindex [kit_ha::events] 0] {VDD}",
          "v(new_cout) ends at 1.8000000000e+00 V, not within 2.0% of 0.0 V")


def test_missing_run_fails():
    fails(f"kit_ha::measure_event {case('run')} [lindex [kit_ha::events] 1] {VDD}", "run_02.txt: no such file")


# leakage from the log

def test_leakage_of_every_state():
    leakage = f"kit_ha::leakage {case('logs', 'leakage.txt')} {VDD}"
    assert numbers(f"dict get [{leakage}] old") == [near(p * 1e-12 * VDD) for p in (10, 20, 30, 40)]
    assert numbers(f"dict get [{leakage}] kit") == [near(p * 1e-12 * VDD) for p in (2, 4, 6, 8)]


@pytest.mark.parametrize("log, message", [
    ("missing.txt", "no leakage of kit in state 3"),
    ("garbled.txt", "not a leakage line: leakage 1 new -nan"),
    ("state.txt", "not a leakage line: leakage 4 old"),
    ("error.txt", "Error: no such vector"),
    ("absent.txt", "no such file"),
])
def test_bad_log_fails(log, message):
    fails(f"kit_ha::leakage {case('logs', log)} {VDD}", message)


# deck

def test_deck_holds_three_cells_and_every_run():
    lines = value(f"set kit_ha::extracted {case('netlists')}\n"
                  "kit_ha::deck [library::corner tt_025C_1v80]").splitlines()
    assert lines[0] == ("* ilde_ha_1_old, ilde_ha_1 and sky130_fd_sc_hd__ha_1 at tt_025C_1v80, "
                        "written by benches/kit_ha.tcl")
    assert "x_old old_a old_b 0 0 old_vdd old_vdd old_cout old_sum ilde_ha_1_old" in lines
    assert "x_new new_a new_b 0 0 new_vdd new_vdd new_cout new_sum ilde_ha_1" in lines
    assert "x_kit kit_vdd 0 kit_vdd 0 kit_sum kit_cout kit_b kit_a sky130_fd_sc_hd__ha_1" in lines
    assert sum(line == "op" for line in lines) == 4
    assert sum(line.startswith("echo \"leakage ") for line in lines) == 12
    assert sum(line.startswith("tran ") for line in lines) == 8
    assert "wrdata run_08.txt v(old_b) v(old_sum) v(old_cout) i(v_vdd_old) i(v_old_b) " \
        "v(new_b) v(new_sum) v(new_cout) i(v_vdd_new) i(v_new_b) " \
        "v(kit_b) v(kit_sum) v(kit_cout) i(v_vdd_kit) i(v_kit_b)" in lines


# netlists and areas

def test_pfet_lengths_of_a_netlist():
    assert value(f"kit_ha::lengths {case('netlists', 'pfets.spice')}") == "0.15 0.18"


@pytest.mark.parametrize("name, message", [
    ("nfets.spice", "no pfet"),
    ("no_length.spice", "a pfet without a length"),
])
def test_bad_netlist_lengths_fail(name, message):
    fails(f"kit_ha::lengths {case('netlists', name)}", message)


def test_areas_from_signoff():
    assert value(f"kit_ha::areas {case('signoff', 'good', 'report.json')}") == \
        "old 23.46 new 14.076 kit 12.512"


@pytest.mark.parametrize("name, message", [
    ("failed", "lvs did not pass"),
    ("no_figure", "no figure sky130_fd_sc_hd__ha_1.area_um2"),
    ("garbled", "not a signoff report"),
    ("absent", "no such file"),
])
def test_bad_signoff_report_fails(name, message):
    fails(f"kit_ha::areas {case('signoff', name, 'report.json')}", message)


def test_netlist_record_without_a_cell_fails():
    fails(f"kit_ha::read_netlists {case('records', 'no_kit.tcl')}", "no netlist of kit")


# Liberty

def test_area_after_inner_groups():
    assert value(f"kit_ha::liberty_area {case('liberty', 'area_after_groups.lib')} sky130_fd_sc_hd__ha_1") \
        == "12.512000000"


def test_liberty_without_an_area_fails():
    fails(f"kit_ha::liberty_area {case('liberty', 'no_area.lib')} ilde_ha_1", "ilde_ha_1 has no area")


@pytest.mark.parametrize("path, owner", [
    (("agree", "ilde__tt_025C_1v80.lib"), "old 23.46"),
    (("agree", "ilde__ss_100C_1v80.lib"), "new 14.076"),
    (("neither", "ilde__tt_025C_1v80.lib"), "{} 10.0"),
    (("neither", "ilde__ss_100C_1v80.lib"), ""),
])
def test_ilde_liberty_goes_to_the_layout_of_its_area(path, owner):
    assert value(f"kit_ha::ilde_liberty {case('liberty', *path)} {{old 23.46 new 14.076 kit 12.512}}") == owner


# report

def report(tmp_path, libraries):
    runs = tmp_path / "runs"
    for corner, name in (("tt_025C_1v80", "last.tcl"), ("ss_100C_1v80", "first.tcl")):
        (runs / corner).mkdir(parents=True)
        shutil.copy(CASES / "results" / name, runs / corner / "results.tcl")
    shutil.copy(CASES / "records" / "netlists.tcl", runs / "netlists.tcl")
    out = tmp_path / "kit_ha.md"
    result = tcl(f"set kit_ha::runs {{{runs}}}\n"
                 f"set kit_ha::libraries {case('liberty', libraries)}\n"
                 f"set kit_ha::lvs_report {case('signoff', 'good', 'report.json')}\n"
                 f"set kit_ha::report {{{out}}}\n"
                 "kit_ha::report")
    tables = {}
    corner = "cells"
    if out.exists():
        for line in out.read_text().splitlines():
            if line.startswith("## "):
                corner = line[3:]
            elif line.startswith("| ") and not line.startswith("| figure") and not line.startswith("| cell"):
                cells = [cell.strip() for cell in line.strip("|").split("|")]
                tables.setdefault(corner, {})[cells[0]] = cells[1:]
    return result, out, tables


def test_report_tables(tmp_path):
    result, out, tables = report(tmp_path, "agree")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("<!-- generated by benches/kit_ha.tcl from the signoff extractions of "
                           "ilde_ha_1 at d551337 (old) and at 899b1a4 (new)")
    assert tables["cells"]["ilde_ha_1"] == ["cells/ilde_ha_1 at 899b1a4", "14.076", "0.18"]
    assert "The new cell takes 0.60 of the old cell's area and 1.12 of the kit's." in text
    tt, ss = tables["tt_025C_1v80"], tables["ss_100C_1v80"]
    assert tt["worst delay (ns)"] == ["0.108", "0.128", "0.158", "1.19", "0.81"]
    assert tt["worst arc"][:3] == ["B fall (A=1) to SUM rise"] * 3
    assert ss["worst arc"][:3] == ["A rise (B=0) to SUM rise"] * 3
    assert tt["A to SUM, worst (ns)"] == ["0.104", "0.124", "0.154", "1.19", "0.81"]
    assert tt["A to COUT, worst (ns)"] == ["0.054", "0.064", "0.079", "1.19", "0.81"]
    assert ss["B to SUM, worst (ns)"] == ["0.104", "0.124", "0.154", "1.19", "0.81"]
    assert tt["energy per input change, mean (fJ)"] == ["4.50", "9.00", "13.50", "2.00", "0.67"]
    assert tt["leakage, mean of 4 states (pW)"] == ["25.0", "2.5", "5.0", "0.10", "0.50"]
    assert tt["A=1,B=1"] == ["40.0", "4.0", "8.0", "0.10", "0.50"]
    assert tt["A rise (B=1) to COUT rise"] == ["0.052 (0.020)", "0.062 (0.020)", "0.077 (0.020)"]
    assert tt["bench against Liberty"][:3] == ["+0.93%", "none", "none"]
    assert ss["bench against Liberty"][:3] == ["none", "+0.79%", "none"]
    assert ss["Liberty worst at the point (ns)"][1] == "0.127 (B to SUM rise)"
    assert "ilde__tt_025C_1v80.lib still holds the Liberty of the old layout (area 23.46 um2)" in text
    assert "ilde__ss_100C_1v80.lib holds the Liberty of the new layout (area 14.076 um2)" in text


def test_report_without_a_matching_liberty(tmp_path):
    result, out, tables = report(tmp_path, "neither")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "gives ilde_ha_1 an area of 10.0 um2, which is neither layout's" in text
    assert "liberty/neither/ilde__ss_100C_1v80.lib holds no ilde_ha_1" in text
    assert tables["tt_025C_1v80"]["bench against Liberty"][:3] == ["none"] * 3


def test_report_fails_when_bench_and_liberty_disagree(tmp_path):
    result, out, tables = report(tmp_path, "apart")
    assert result.returncode == 1
    assert "ilde_ha_1 at ss_100C_1v80 is -36.00% from its Liberty" in result.stderr
    assert tables["ss_100C_1v80"]["bench against Liberty"][1] == "-36.00%"


def test_report_fails_without_ilde_liberty(tmp_path):
    result, out, tables = report(tmp_path, "absent")
    assert result.returncode == 1
    assert "ilde__tt_025C_1v80.lib: no such file" in result.stderr
    assert not out.exists()


def test_unknown_command_fails():
    fails("kit_ha::main {sweep}", "usage: kit_ha.tcl")
