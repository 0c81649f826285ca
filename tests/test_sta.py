import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sta"
BUILT = ROOT / "build" / "block"
CHAIN = ROOT / "block" / "chain"
TT = "tt_025C_1v80"
SLOW_FALL = "A[0]=1 A[1]=1 B[1]=0 A[2]=1 B[2]=0 A[3]=1 B[3]=0"
SLOW_RISE = "A[0]=1 A[1]=0 B[1]=1 A[2]=0 B[2]=1 A[3]=0 B[3]=1"

sys.path.insert(0, str(CHAIN))
import chain  # noqa: E402
import compare  # noqa: E402
import spef  # noqa: E402

HALF_ADDER = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
LIBERTY = ROOT / "lib" / f"ilde__{TT}.lib"
NOT_TIMED = "not timed: ilde_dfa_1 (no Liberty yet)"
SDC = ROOT / "block" / "ilde_block.sdc"


def text(name):
    return (CASES / name).read_text()


def half_deck(parasitics_file, chosen=(("A[0]", {"B[0]": 1}),), netlist_file="half.v"):
    netlist = chain.read_netlist(text(netlist_file))
    parasitics = spef.read(CASES / parasitics_file)
    return chain.deck(chain.corner(TT), netlist, parasitics, {"ilde_ha_1": HALF_ADDER},
                      "models.spice", ["ilde_ha_1.spice"], list(chosen), target="P[1]")


def card(deck, name):
    found = [line.split() for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times in the deck"
    return found[0]


# SPEF

def test_spef_nets_units_and_names():
    parasitics = spef.read(CASES / "half.spef.txt")
    assert parasitics.design == "ilde_block"
    assert sorted(parasitics.nets) == ["A[0]", "B[0]", "P[0]", "P[1]"]
    assert parasitics.cells == {"add0": "ilde_ha_1"}
    net = parasitics.nets["P[1]"]
    assert net.ports == ["P[1]"] and net.pins == [("add0:COUT", "O")]
    assert net.total == pytest.approx(0.9e-15)
    assert net.resistors == [("add0:COUT", "P[1]:1", pytest.approx(10.0)), ("P[1]:1", "P[1]", pytest.approx(15.0))]
    assert parasitics.couplings() == {("add0:A", "add0:B"): pytest.approx(0.2e-15)}


def test_spef_truncated_fails():
    with pytest.raises(spef.SpefError, match="ends inside the net P\\[0\\]"):
        spef.read(CASES / "half_truncated.spef.txt")


def test_spef_couplings_that_disagree_fail():
    parasitics = spef.read(CASES / "half_coupling.spef.txt")
    with pytest.raises(spef.SpefError, match="add0:A to add0:B"):
        parasitics.couplings()


@pytest.mark.parametrize("name, keyword", [("half_no_c_unit.spef.txt", "*C_UNIT"),
                                           ("half_no_r_unit.spef.txt", "*R_UNIT")])
def test_spef_without_a_unit_fails(name, keyword):
    with pytest.raises(spef.SpefError, match=re.escape(f"{name} has no {keyword} line")):
        spef.read(CASES / name)


def test_spef_error_names_the_line():
    with pytest.raises(spef.SpefError, match=re.escape("half_garbled.spef.txt:38: '0.O2' is not a number")):
        spef.read(CASES / "half_garbled.spef.txt")


# the first line of the file is line 1, and the line of a net's card is its own
@pytest.mark.parametrize("old, new, where", [
    ("*SPEF \"ieee 1481-1999\"", "*SPEF \"ieee 1481-1999\" \n*C_UNIT", "garbled:2: cannot read the unit ''"),
    ("*1 A[0]\n", "*1 A[0] extra\n", "garbled:17: cannot read '*1 A[0] extra'"),
    ("*D_NET *1 0.75", "*D_NET *1", "garbled:29: cannot read '*D_NET *1'"),
    ("2 *5:A 0.3", "2 *5:A", "garbled:35: cannot read '2 *5:A' in the net A[0]"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 XF", "garbled:12: cannot read the unit '1 XF'"),
    ("*R_UNIT 1 KOHM", "*R_UNIT 1 KOHM\n*R_UNIT 1 OHM", "garbled:14: a second *R_UNIT line"),
])
def test_spef_error_names_the_line_it_read(old, new, where):
    original = text("half.spef.txt")
    assert original.count(old) == 1
    with pytest.raises(spef.SpefError, match=re.escape(where)):
        spef.parse(original.replace(old, new), "garbled")


def test_spef_missing_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="cannot read"):
        spef.read(tmp_path / "ilde_block.spef")


def test_netlist_that_is_no_spef_fails():
    with pytest.raises(spef.SpefError, match="does not begin with a \\*SPEF line"):
        spef.parse(text("half.v"), "half.v")


# deck

def test_deck_carries_the_wires_as_the_spef_gives_them():
    deck = half_deck("half.spef.txt")
    assert card(deck, "x_add0") == ["x_add0", "add0_A", "add0_B", "0", "0", "vdd", "vdd",
                                    "add0_COUT", "add0_SUM", "ilde_ha_1"]
    assert card(deck, "r_A_0_0")[1:] == ["A_0", "add0_A", "20"]
    assert card(deck, "r_P_1_1")[1:] == ["P_1_1", "P_1", "15"]
    assert card(deck, "c_P_1_1")[1:] == ["P_1_1", "0", "3e-16"]
    assert card(deck, "cc_0")[1:] == ["add0_A", "add0_B", "2e-16"]
    assert not any(line.startswith("cc_1 ") for line in deck.splitlines())
    assert card(deck, "c_load_P_1")[1:] == ["P_1", "0", "3.3953e-15"]
    assert card(deck, "v_A_0")[1:3] == ["A_0", "0"]
    assert ".lib models.spice tt" in deck and ".temp 25" in deck


def test_deck_ramp_and_held_inputs():
    deck = half_deck("half.spef.txt")
    ramp = chain.TRANSITION / 0.6
    assert ramp == pytest.approx(88.5548e-12, rel=1e-5)
    switched = [line.split() for line in deck.splitlines() if line.startswith("alter @v_A_0[pwl]")][0]
    times = [float(value) for value in switched[4:-1:2]]
    assert times[2] - times[1] == pytest.approx(ramp, rel=1e-5)
    assert "alter @v_B_0[pwl] = [ 0 1.8 1 1.8 ]" in deck
    assert "meas tran delay_rise trig v(A_0) val=0.9 rise=1 targ v(P_1) val=0.9 rise=1" in deck


def test_deck_of_a_spef_with_swapped_outputs_fails():
    with pytest.raises(chain.ChainError, match="the net P\\[1\\] joins P\\[1\\], add0:COUT in the netlist and P\\[1\\], add0:SUM in the SPEF"):
        half_deck("half_swapped.spef.txt")


def test_deck_with_an_input_neither_switched_nor_held_fails():
    with pytest.raises(chain.ChainError, match="B\\[0\\] is neither switched nor held"):
        half_deck("half.spef.txt", chosen=[("A[0]", {})])


# the half adder with ilde_dfa_1 beside it, on nets of its own but for a
# coupling of its CLK pin to the half adder's A pin

def test_deck_leaves_out_an_instance_off_the_chain():
    deck = half_deck("half_dfa.spef.txt", netlist_file="half_dfa.v")
    assert "* left out, joined to no net of the chain: dadd (ilde_dfa_1)" in deck
    assert "ilde_dfa_1" not in deck.replace("* left out, joined to no net of the chain: dadd (ilde_dfa_1)", "")
    for name in ("DA", "DA_N", "DC_N", "CLK", "DS", "DCO_N"):
        assert not re.search(rf"\b{name}\b", deck), name
    assert card(deck, "cc_0")[1:] == ["add0_A", "add0_B", "2e-16"]
    assert card(deck, "cg_0")[1:] == ["add0_A", "0", "1e-16"]
    assert deck.count("\nalter ") == 2 and deck.count("\necho \"level ") == 2


def test_deck_of_the_half_adder_is_the_same_beside_the_dynamic_adder():
    alone = half_deck("half.spef.txt").splitlines()
    beside = half_deck("half_dfa.spef.txt", netlist_file="half_dfa.v").splitlines()
    assert [line for line in beside if not line.startswith(("* left out", "cg_"))] == alone


def test_deck_checks_the_nets_of_a_left_out_instance():
    parasitics = spef.parse(text("half_dfa.spef.txt").replace("*I *6:SUM O", "*I *6:SUM_N O"), "swapped")
    with pytest.raises(chain.ChainError, match="the net DS joins DS, dadd:SUM in the netlist and DS, dadd:SUM_N in the SPEF"):
        chain.deck(chain.corner(TT), chain.read_netlist(text("half_dfa.v")), parasitics,
                   {"ilde_ha_1": HALF_ADDER}, "models.spice", [], [("A[0]", {"B[0]": 1})], target="P[1]")


def test_deck_without_the_netlist_of_a_chain_cell_fails():
    parasitics = spef.read(CASES / "half_dfa.spef.txt")
    with pytest.raises(chain.ChainError, match="add0 is a ilde_ha_1, which has no extracted netlist here"):
        chain.deck(chain.corner(TT), chain.read_netlist(text("half_dfa.v")), parasitics,
                   {"ilde_dfa_1": []}, "models.spice", [], [("A[0]", {"B[0]": 1})], target="P[1]")


def test_chain_part_of_the_block():
    netlist = chain.read_netlist(text("half_dfa.v"))
    kept, joined, left = chain.chain_part(netlist, ["P[1]", "A[0]"])
    assert [instance for _, instance, _ in kept] == ["add0"]
    assert [instance for _, instance, _ in left] == ["dadd"]
    assert joined == {"A[0]", "B[0]", "P[0]", "P[1]"}
    kept, joined, left = chain.chain_part(netlist, ["P[1]", "A[0]", "CLK"])
    assert [instance for _, instance, _ in kept] == ["add0", "dadd"] and not left


def test_results_name_the_left_out_instance():
    delays = chain.read_results(text("chain_order.txt"))
    left = chain.chain_part(chain.read_netlist(text("half_dfa.v")), ["P[1]"])[2]
    written = chain.results_text(chain.corner(TT), delays, "chain.log", left)
    assert "left out: dadd (ilde_dfa_1), joined to no net of the chain" in written
    assert chain.read_results(written) == delays


def test_vectors_ripple_the_whole_chain():
    found = chain.vectors()
    assert len(found) == 16
    for start, case in found:
        assert (chain.expected(start, case, 0), chain.expected(start, case, 1)) == (15, 16), (start, case)


@pytest.mark.parametrize("name, process, temperature, vdd", [
    ("tt_025C_1v80", "tt", 25, 1.8),
    ("ss_100C_1v80", "ss", 100, 1.8),
    ("ff_n40C_1v95", "ff", -40, 1.95),
])
def test_corner_names_as_the_kit_spells_them(name, process, temperature, vdd):
    conditions = chain.corner(name)
    assert (conditions["process"], conditions["temp"]) == (process, temperature)
    assert conditions["vdd"] == pytest.approx(vdd, rel=0, abs=1e-12)


@pytest.mark.parametrize("name", ["ff_n040C_1v95", "tt_25C_1v80"])
def test_corner_names_the_kit_does_not_write_fail(name):
    with pytest.raises(chain.ChainError, match="is not a corner name"):
        chain.corner(name)


def test_corner_of_no_kit_fails():
    with pytest.raises(chain.ChainError, match="nokit"):
        chain.corner("nokit")


# ngspice output

def outputs():
    return [f"P[{bit}]" for bit in range(4, -1, -1)]


def test_ngspice_output_gives_both_delays():
    chosen = [chain.vectors()[0], chain.vectors()[15]]
    delays = chain.read_output(text("ngspice_ok.txt"), chosen, outputs(), 1.8)
    assert [(start, rise, fall) for start, _, rise, fall in delays] == [
        ("A[0]", 8.49637e-10, 1.10206e-09), ("B[0]", 8.55724e-10, 1.05306e-09)]


def test_ngspice_output_without_a_delay_fails():
    chosen = [chain.vectors()[0], chain.vectors()[15]]
    with pytest.raises(chain.ChainError, match="run 1 measured no delay"):
        chain.read_output(text("ngspice_no_delay.txt"), chosen, outputs(), 1.8)


def test_ngspice_output_with_a_wrong_sum_fails():
    chosen = [chain.vectors()[0], chain.vectors()[15]]
    with pytest.raises(chain.ChainError, match="P\\[4\\] is 0.800 V where the sum 16 wants 1.8 V"):
        chain.read_output(text("ngspice_wrong_sum.txt"), chosen, outputs(), 1.8)


def test_ngspice_output_missing_a_run_fails():
    chosen = [chain.vectors()[0], chain.vectors()[15], chain.vectors()[3]]
    with pytest.raises(chain.ChainError, match="no result of run 2"):
        chain.read_output(text("ngspice_ok.txt"), chosen, outputs(), 1.8)


# slowest state

def test_slowest_state_of_each_edge_in_either_order():
    delays = chain.read_results(text("chain_order.txt"))
    for order in (delays, delays[::-1]):
        worst = chain.slowest(order)
        assert worst["rise"][0] == "B[0]" and chain.case_text(worst["rise"][1]) == SLOW_RISE
        assert worst["rise"][2] == pytest.approx(0.855724e-9)
        assert chain.case_text(worst["fall"][1]) == SLOW_FALL
        assert worst["fall"][2] == pytest.approx(1.111830e-9)


def test_results_round_trip():
    delays = chain.read_results(text("chain_order.txt"))
    written = chain.results_text(chain.corner(TT), delays, "chain.log")
    assert chain.read_results(written) == delays
    assert f"slowest: fall B[0] 1.111830 ns case {SLOW_FALL}" in written


def test_garbled_results_fail():
    with pytest.raises(chain.ChainError, match="cannot read"):
        chain.read_results(text("chain_garbled.txt"))


def test_results_with_an_input_that_switches_and_is_held_fail():
    with pytest.raises(chain.ChainError, match=re.escape("B[0] both switches and is held")):
        chain.read_results(text("chain_switched_and_held.txt"))


def test_results_with_an_input_held_twice_fail():
    with pytest.raises(chain.ChainError, match=re.escape("A[1] is held twice")):
        chain.read_results(text("chain_held_twice.txt"))


def test_results_without_vectors_fail():
    with pytest.raises(chain.ChainError, match="no vector"):
        chain.read_results(text("sta_within.txt"))


# comparison

def comparison(report):
    slowest = chain.slowest(chain.read_results(text("chain_limit.txt")))
    reports = {("B[0]", SLOW_FALL): compare.read_sta(text(report))}
    return compare.rows(slowest, reports)


def test_sta_report_paths():
    paths = compare.read_sta(text("sta_within.txt"))
    assert paths[("worst", "B[0]", "fall")] == ("P[3]", pytest.approx(2.1e-9))
    assert paths[("chain", "B[0]", "rise")] == ("P[4]", pytest.approx(1.0999e-9))


def test_within_the_limit_on_both_sides_passes():
    rows = comparison("sta_within.txt")
    assert [round(row[5] * 100, 2) for row in rows] == [9.99, -9.99]
    report, passed = compare.table(rows, compare.LIMIT)
    assert passed, report


def test_just_over_the_limit_fails():
    rows = comparison("sta_over.txt")
    report, passed = compare.table(rows, compare.LIMIT)
    assert not passed
    assert "worst: rise +10.0100% against a limit of 10%, fail" in report


def test_just_under_the_limit_fails():
    rows = comparison("sta_under.txt")
    report, passed = compare.table(rows, compare.LIMIT)
    assert not passed
    assert "worst: fall -10.0100% against a limit of 10%, fail" in report


# a difference of exactly 10% is within the limit; the rise at +10% reads as
# 0.10000000000000006 in floating point, the fall at -10% as 0.09999999999999996
def test_exactly_at_the_limit_on_both_sides_passes():
    rows = comparison("sta_at_limit.txt")
    assert [round(row[5] * 100, 4) for row in rows] == [10.0, -10.0]
    report, passed = compare.table(rows, compare.LIMIT)
    assert passed, report
    assert "worst: rise +10.0000% against a limit of 10%, pass" in report


@pytest.mark.parametrize("report, worst", [("sta_past_rise.txt", "rise +10.0001%"),
                                           ("sta_past_fall.txt", "fall -10.0001%")])
def test_one_femtosecond_past_the_limit_fails(report, worst):
    rows = comparison(report)
    report, passed = compare.table(rows, compare.LIMIT)
    assert not passed, report
    assert f"worst: {worst} against a limit of 10%, fail" in report


def test_worst_difference_in_either_order():
    rows = comparison("sta_over.txt") + comparison("sta_within.txt")
    for order in (rows, rows[::-1]):
        assert compare.worst(order)[5] == pytest.approx(0.1001)
    assert compare.relative(1.8e-9, 2e-9) == pytest.approx(-0.1)


def test_garbled_sta_report_fails():
    with pytest.raises(compare.CompareError, match="'1.8O0000' is not a delay"):
        compare.read_sta(text("sta_garbled.txt"))


def test_sta_report_without_the_chain_fails():
    with pytest.raises(compare.CompareError, match="no carry-chain path"):
        compare.read_sta(text("sta_no_chain.txt"))


def test_sta_run_with_another_state_fails():
    slowest = chain.slowest(chain.read_results(text("chain_limit.txt")))
    reports = {("B[0]", SLOW_RISE): compare.read_sta(text("sta_within.txt"))}
    with pytest.raises(compare.CompareError, match="no STA run"):
        compare.rows(slowest, reports)


# the worst pick of block/sta.tcl over its four edge pairs

def worst_path(paths):
    listed = " ".join("{" + line + "}" for line in paths)
    script = (f"source {{{ROOT / 'block' / 'worst.tcl'}}}\n"
              f"if {{[catch {{worst_path [list {listed}]}} found]}} {{ puts stderr $found; exit 1 }}\n"
              "puts $found\n")
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True)


def test_worst_of_four_edge_pairs_in_every_order():
    paths = text("edges.txt").splitlines()
    assert len(paths) == 4
    for shift in range(4):
        turned = paths[shift:] + paths[:shift]
        for order in (turned, turned[::-1]):
            result = worst_path(order)
            assert result.returncode == 0, result.stderr
            assert result.stdout.split() == ["0.455100", "A[0]", "fall", "P[1]", "fall"], order


def test_worst_of_a_garbled_delay_fails():
    result = worst_path(text("edges_garbled.txt").splitlines())
    assert result.returncode == 1
    assert "cannot read the path {0.4551OO A[0] fall P[1] fall}" in result.stderr


def test_worst_of_no_path_fails():
    result = worst_path([])
    assert result.returncode == 1
    assert "no path from an input to an output" in result.stderr


def run_compare(tmp_path, *arguments):
    design = ["--top", "ilde_block", "--to", "P[4]", "--netlist", str(CASES / "half.v"),
              "--spef", str(CASES / "half.spef.txt"), "--sdc", str(SDC)]
    return subprocess.run([sys.executable, str(CHAIN / "compare.py"), *arguments, *design, "--work", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)


def test_compare_without_a_liberty_fails(tmp_path):
    (tmp_path / f"chain_{TT}.txt").write_text(text("chain_limit.txt"))
    result = run_compare(tmp_path, TT, "--liberty", str(tmp_path / "ilde__nokit.lib"))
    assert result.returncode == 1
    assert "no Liberty file" in result.stderr


def test_compare_without_ngspice_results_fails(tmp_path):
    liberty = tmp_path / "ilde.lib"
    liberty.write_text("library (ilde) { }\n")
    result = run_compare(tmp_path, TT, "--liberty", str(liberty))
    assert result.returncode == 1
    assert "cannot read the ngspice results" in result.stderr


def test_chain_without_a_spef_fails(tmp_path):
    result = subprocess.run([sys.executable, str(CHAIN / "chain.py"), TT, "--top", "ilde_block",
                             "--from", "A[0] B[0]", "--to", "P[1]", "--netlist", str(CASES / "half.v"),
                             "--spef", str(tmp_path / "ilde_block.spef"), "--work", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr and not (tmp_path / TT).exists()


# end to end: OpenROAD extracts the routed block and the deck is built from it

def test_end_to_end_spef_of_the_routed_block(tmp_path):
    odb, netlist = BUILT / "ilde_block.odb", BUILT / "ilde_block.v"
    assert odb.is_file() and netlist.is_file(), "no routed block in build/block: run make first"
    written = tmp_path / "ilde_block.spef"
    environment = dict(os.environ, DESIGN_NAME="ilde_block", BLOCK_ODB=str(odb), BLOCK_SPEF=str(written))
    result = subprocess.run(["openroad", "-no_splash", "-exit", str(ROOT / "block" / "parasitics.tcl")],
                            cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]

    parasitics = spef.read(written)
    ports, instances = chain.read_netlist(netlist.read_text())
    nets = {net for _, _, pins in instances for net in pins.values()}
    assert nets <= set(parasitics.nets)
    kept, _, left = chain.chain_part((ports, instances), chain.CHAIN_FROM + [chain.CHAIN_TO])
    assert {cell for cell, _, _ in kept} == {"ilde_ha_1", "ilde_fa_1"}
    assert [(cell, instance) for cell, instance, _ in left] == [("ilde_dfa_1", "dadd")]
    subcircuits = {}
    for cell in {cell for cell, _, _ in kept}:
        extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
        assert extracted.is_file(), f"no {extracted}: run signoff extract first"
        subcircuits[cell] = chain.subckt_ports(extracted.read_text(), cell, str(extracted))
    deck = chain.deck(chain.corner(TT), (ports, instances), parasitics, subcircuits,
                      "models.spice", [], chain.vectors())
    assert deck.count("\ntran ") == 16
    assert "* left out, joined to no net of the chain: dadd (ilde_dfa_1)" in deck


# STA of a block that holds a dynamic cell without Liberty

def run_sta(tmp_path, netlist="half_dfa.v", parasitics=None, liberty=LIBERTY, descriptions=None, **settings):
    report = tmp_path / "sta.txt"
    environment = dict(os.environ, LIBERTY=str(liberty), BLOCK_NETLIST=str(CASES / netlist),
                       BLOCK_SPEF=str(parasitics or CASES / netlist.replace(".v", ".spef.txt")),
                       STA_REPORT=str(report), DESIGN_NAME="ilde_block", SDC_FILE=str(SDC),
                       STA_CHAIN_FROM="A[0] B[0]", STA_CHAIN_TO="P[1]")
    environment.update(settings)
    if descriptions is not None:
        environment["CELL_DESCRIPTIONS"] = str(descriptions)
    result = subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "block" / "sta.tcl")], cwd=ROOT,
                            env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return result, report


def sta_output(result):
    return (result.stdout + result.stderr)[-2000:]


def path_lines(report, start):
    return [line for line in report.read_text().splitlines() if line.startswith("path: ") and f" {start} " in line]


def test_sta_names_the_dynamic_cell_as_not_timed(tmp_path):
    result, report = run_sta(tmp_path)
    assert result.returncode == 0, sta_output(result)
    assert f"sta: {NOT_TIMED}" in result.stdout
    assert NOT_TIMED in report.read_text().splitlines()

    # the half adder's B input has the same wires with or without the dynamic cell
    alone, _ = run_sta(tmp_path / "alone", netlist="half.v")
    assert alone.returncode == 0, sta_output(alone)
    assert NOT_TIMED not in alone.stdout
    assert path_lines(report, "B[0]") == path_lines(tmp_path / "alone" / "sta.txt", "B[0]")
    assert len(path_lines(report, "B[0]")) == 3


def test_sta_of_a_static_cell_without_liberty_fails(tmp_path):
    library = re.sub(r'\n    cell \("ilde_ha_1"\) \{\n.*?\n    \}\n', "\n", LIBERTY.read_text(), flags=re.S)
    assert 'cell ("ilde_ha_1")' not in library and 'cell ("ilde_fa_1")' in library
    liberty = tmp_path / "ilde_no_ha.lib"
    liberty.write_text(library)
    result, report = run_sta(tmp_path, liberty=liberty)
    assert result.returncode == 1, sta_output(result)
    assert "module ilde_ha_1 not found" in sta_output(result), sta_output(result)
    assert not report.exists()


def test_sta_without_the_dynamic_cell_description_fails(tmp_path):
    result, report = run_sta(tmp_path, descriptions=tmp_path)
    assert result.returncode == 1, sta_output(result)
    assert "module ilde_dfa_1 not found" in sta_output(result), sta_output(result)
    assert not report.exists()


def test_sta_with_a_garbled_dynamic_cell_description_fails(tmp_path):
    folder = tmp_path / "ilde_dfa_1"
    folder.mkdir()
    source = (ROOT / "cells" / "ilde_dfa_1" / "ilde_dfa_1.tcl").read_text()
    (folder / "ilde_dfa_1.tcl").write_text(source.replace("precharge CLK", "precharge CLK CLK"))
    result, report = run_sta(tmp_path, descriptions=tmp_path)
    assert result.returncode == 1, sta_output(result)
    assert "cannot tell whether ilde_dfa_1 is dynamic" in sta_output(result), sta_output(result)
    assert not report.exists()


def test_sta_with_a_spef_pin_the_dynamic_cell_lacks_fails(tmp_path):
    parasitics = tmp_path / "half_dfa.spef"
    parasitics.write_text(text("half_dfa.spef.txt").replace("*6:CLK", "*6:CLOCK"))
    result, report = run_sta(tmp_path, parasitics=parasitics)
    assert result.returncode == 1, sta_output(result)
    assert "pin dadd:CLOCK not found" in sta_output(result), sta_output(result)
    assert not report.exists()


# STA of a block that names no carry chain

def test_sta_without_a_chain_reports_the_worst_path_and_passes(tmp_path):
    result, report = run_sta(tmp_path, netlist="half.v", STA_CHAIN_FROM="", STA_CHAIN_TO="")
    assert result.returncode == 0, sta_output(result)
    lines = report.read_text().splitlines()
    assert "carry chain: none named" in lines
    paths = [line for line in lines if line.startswith("path: ")]
    assert len(paths) == 1 and re.fullmatch(r"path: worst [AB]\[0\] (rise|fall) P\[[01]\] (rise|fall) \d+\.\d{6} ns",
                                            paths[0]), paths


def test_sta_with_one_end_of_the_chain_fails(tmp_path):
    result, report = run_sta(tmp_path, netlist="half.v", STA_CHAIN_FROM="")
    assert result.returncode == 1, sta_output(result)
    assert "the carry chain needs both ends" in sta_output(result), sta_output(result)
    assert not report.exists()


def test_sta_without_constraints_fails(tmp_path):
    result, report = run_sta(tmp_path, netlist="half.v", SDC_FILE=str(tmp_path / "nokit.sdc"))
    assert result.returncode == 1, sta_output(result)
    assert "no constraints file" in sta_output(result), sta_output(result)
    assert not report.exists()


def test_sta_without_a_design_name_fails(tmp_path):
    result, report = run_sta(tmp_path, netlist="half.v", DESIGN_NAME="")
    assert result.returncode == 1, sta_output(result)
    assert "sta: DESIGN_NAME is not set" in sta_output(result), sta_output(result)
    assert not report.exists()


def test_sta_with_garbled_constraints_fails(tmp_path):
    constraints = tmp_path / "garbled.sdc"
    constraints.write_text(SDC.read_text().replace("create_clock", "create_clok"))
    result, report = run_sta(tmp_path, netlist="half.v", SDC_FILE=str(constraints))
    assert result.returncode == 1, sta_output(result)
    assert f"reading {constraints}" in sta_output(result), sta_output(result)
    assert not report.exists()


def test_vectors_of_a_shorter_chain_from_one_start():
    found = chain.vectors(["B[0]"], 2)
    assert [case for _, case in found] == [{"A[0]": 1, "A[1]": 1, "B[1]": 0}, {"A[0]": 1, "A[1]": 0, "B[1]": 1}]
    assert chain.expected("B[0]", found[0][1], 1) == 0b100


def test_chain_from_a_port_that_is_no_adder_start_fails():
    with pytest.raises(chain.ChainError, match=re.escape("the chain starts at X[0]")):
        chain.vectors(["X[0]"], 4)
