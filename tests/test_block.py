import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
SYNTH = ROOT / "block" / "synth.tcl"
SIM = ROOT / "block" / "sim.sh"
BUILT = ROOT / "build" / "block"
MODELS = ROOT / "verilog"
VECTORS = 256
DYNAMIC_VECTORS = 8
DYNAMIC_CHECKS = 33
DYNAMIC = ROOT / "cells" / "ilde_dfa_1" / "ilde_dfa_1.tcl"
COMBINATIONAL = ROOT / "tests" / "faults" / "dfa_combinational_model.patch"

sys.path.insert(0, str(ROOT / "magic"))
sys.path.insert(0, str(ROOT / "block"))
from cells import library_cells  # noqa: E402
import report  # noqa: E402

CELLS = " ".join(library_cells(ROOT / "signoff" / "ilde.toml"))


def output(result):
    return " | ".join((result.stdout + result.stderr).strip().splitlines()[-15:]) or "no output"


# netlist check

def check_netlist(tmp_path, source, cells=CELLS):
    netlist = tmp_path / "ilde_block.synth.v"
    environment = dict(os.environ, CELLS=cells, VERILOG_DIR=str(MODELS),
                       BLOCK_SOURCE=str(source), BLOCK_NETLIST=str(netlist))
    result = subprocess.run(["yosys", "-q", "-c", str(SYNTH)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    return result, netlist


def test_block_netlist_holds_only_library_cells(tmp_path):
    result, netlist = check_netlist(tmp_path, ROOT / "block" / "ilde_block.v")
    assert result.returncode == 0, output(result)
    assert "synth: 5 instances of library cells" in result.stdout, output(result)
    assert len(re.findall(r"^\s*ilde_[a-z0-9]+_\d+ \w+ \(", netlist.read_text(), re.M)) == 5


def test_cell_of_no_library_fails(tmp_path):
    result, netlist = check_netlist(tmp_path, CASES / "foreign_cell.v")
    assert result.returncode != 0, output(result)
    assert "nokit_fa_1" in result.stderr and "not part of the design" in result.stderr, output(result)
    assert not netlist.exists()


def test_verilog_gates_fail(tmp_path):
    result, netlist = check_netlist(tmp_path, CASES / "gate_logic.v")
    assert result.returncode != 0, output(result)
    assert "no cell of the library" in result.stderr, output(result)
    assert "$xor" in result.stderr and "$and" in result.stderr, output(result)
    assert not netlist.exists()


def test_cell_missing_from_the_list_fails(tmp_path):
    result, netlist = check_netlist(tmp_path, ROOT / "block" / "ilde_block.v",
                                    cells=CELLS.replace("ilde_fa_1", "").strip())
    assert result.returncode != 0, output(result)
    assert "ilde_fa_1" in result.stderr and "not part of the design" in result.stderr, output(result)
    assert not netlist.exists()


def test_pin_that_the_cell_lacks_fails(tmp_path):
    result, netlist = check_netlist(tmp_path, CASES / "wrong_pin.v")
    assert result.returncode != 0, output(result)
    assert "CI" in result.stderr, output(result)
    assert not netlist.exists()


# gate-level simulation

def simulate(tmp_path, netlist, models):
    return subprocess.run([str(SIM), str(netlist), str(models), str(tmp_path / "sim")], cwd=ROOT,
                          capture_output=True, text=True)


def vectors(result):
    found = re.search(r"^vectors: (\d+) of (\d+), mismatches: (\d+)$", result.stdout, re.M)
    assert found, output(result)
    return tuple(map(int, found.groups()))


def dynamic_vectors(result):
    found = re.search(r"^dynamic vectors: (\d+) of (\d+), checks: (\d+) of (\d+), mismatches: (\d+)$",
                      result.stdout, re.M)
    assert found, output(result)
    return tuple(map(int, found.groups()))


# the committed static models, with the dynamic adder's model written from its
# description, because verilog/ holds it only once the cell is listed
def models_with(folder, writer):
    folder.mkdir()
    for model in MODELS.glob("ilde_*.v"):
        shutil.copy(model, folder)
    result = subprocess.run(["tclsh", str(writer), str(folder), str(DYNAMIC)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, output(result)
    assert (folder / "ilde_dfa_1.v").is_file()
    return folder


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    return models_with(tmp_path_factory.mktemp("models") / "verilog", ROOT / "characterise" / "verilog.tcl")


@pytest.fixture(scope="module")
def combinational(tmp_path_factory):
    copy = tmp_path_factory.mktemp("patched")
    shutil.copytree(ROOT / "characterise", copy / "characterise")
    with open(COMBINATIONAL) as patch:
        result = subprocess.run(["patch", "-p1", "--forward", "-d", str(copy)], stdin=patch,
                                capture_output=True, text=True)
    assert result.returncode == 0, output(result)
    return models_with(copy / "verilog", copy / "characterise" / "verilog.tcl")


def test_block_source_passes_the_simulation(tmp_path, models):
    result = simulate(tmp_path, ROOT / "block" / "ilde_block.v", models)
    assert result.returncode == 0, output(result)
    assert vectors(result) == (VECTORS, VECTORS, 0), output(result)
    assert dynamic_vectors(result) == (DYNAMIC_VECTORS, DYNAMIC_VECTORS, DYNAMIC_CHECKS, DYNAMIC_CHECKS, 0)


def test_swapped_outputs_fail_the_simulation(tmp_path, models):
    result = simulate(tmp_path, CASES / "ilde_block_swapped.v", models)
    assert result.returncode != 0, output(result)
    applied, expected, mismatches = vectors(result)
    assert applied == expected == VECTORS, output(result)
    assert mismatches > 0, output(result)


def test_swapped_dynamic_sum_rails_fail_the_simulation(tmp_path, models):
    result = simulate(tmp_path, CASES / "ilde_block_dfa_swapped.v", models)
    assert result.returncode != 0, output(result)
    assert vectors(result) == (VECTORS, VECTORS, 0), output(result)
    applied, planned, checks, planned_checks, mismatches = dynamic_vectors(result)
    assert (applied, checks) == (planned, planned_checks) == (DYNAMIC_VECTORS, DYNAMIC_CHECKS), output(result)
    # every evaluate and hold check sees DS and DS_N exchanged
    assert mismatches == 2 * DYNAMIC_VECTORS, output(result)
    assert "mismatches of the dynamic adder" in result.stderr + result.stdout, output(result)


def test_netlist_without_the_dynamic_adder_fails_the_simulation(tmp_path, models):
    routed = (CASES / "ilde_block_dfa_swapped.v").read_text()
    netlist = tmp_path / "ilde_block.v"
    netlist.write_text(re.sub(r"^ ilde_dfa_1 dadd \(.*?\);\n", "", routed, flags=re.M | re.S))
    assert "ilde_dfa_1" not in netlist.read_text()
    result = simulate(tmp_path, netlist, models)
    assert result.returncode != 0, output(result)
    assert vectors(result) == (VECTORS, VECTORS, 0), output(result)
    # the floating outputs read z, which fails every check
    assert dynamic_vectors(result)[4] == DYNAMIC_CHECKS, output(result)


# a combinational model lets the outputs fall with the rails, which only the hold checks see
def test_combinational_dynamic_model_fails_the_hold_checks(tmp_path, combinational):
    result = simulate(tmp_path, ROOT / "block" / "ilde_block.v", combinational)
    assert result.returncode != 0, output(result)
    assert dynamic_vectors(result)[4] == DYNAMIC_VECTORS, output(result)
    phases = re.findall(r"^mismatch: (\S+) A=", result.stdout, re.M)
    assert phases and set(phases) == {"hold"}, output(result)


def test_routed_block_passes_the_simulation(tmp_path):
    netlist, models = BUILT / "ilde_block.v", ROOT / "build" / "verilog"
    assert netlist.is_file(), f"no routed netlist {netlist}: run make first"
    assert models.is_dir(), f"no models in {models}: run make first"
    result = simulate(tmp_path, netlist, models)
    assert result.returncode == 0, output(result)
    assert vectors(result) == (VECTORS, VECTORS, 0), output(result)
    assert dynamic_vectors(result) == (DYNAMIC_VECTORS, DYNAMIC_VECTORS, DYNAMIC_CHECKS, DYNAMIC_CHECKS, 0)


# simulation figures of the block report

ADDER_LINE = "vectors: 256 of 256, mismatches: 0"
DYNAMIC_LINE = "dynamic vectors: 8 of 8, checks: 33 of 33, mismatches: 0"


def test_report_reads_both_simulation_results():
    log = f"{ADDER_LINE}\n{DYNAMIC_LINE}\nPASS\n"
    assert report.simulation(log, "sim.log") == ((256, 256, 0), (8, 8, 33, 33, 0))


@pytest.mark.parametrize("log", [
    f"{ADDER_LINE}\nPASS\n",
    f"{DYNAMIC_LINE}\nPASS\n",
    f"{ADDER_LINE}\n{DYNAMIC_LINE.replace('33 of 33', '3x of 33')}\n",
], ids=["no dynamic result", "no adder result", "garbled"])
def test_report_without_a_simulation_result_fails(log):
    with pytest.raises(report.ReportError, match="no result of the gate-level simulation"):
        report.simulation(log, "sim.log")
