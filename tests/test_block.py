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
MODEL = ROOT / "block" / "ilde_block_model.v"
BENCH = ROOT / "block" / "tb_ilde_block.v"

sys.path.insert(0, str(ROOT / "magic"))
sys.path.insert(0, str(ROOT / "block"))
from cells import library_cells  # noqa: E402
import report  # noqa: E402

CELLS = " ".join(library_cells(ROOT / "signoff" / "ilde.toml"))


def output(result):
    return " | ".join((result.stdout + result.stderr).strip().splitlines()[-15:]) or "no output"


# netlist check

def check_netlist(tmp_path, source, cells=CELLS, top="ilde_block", models=MODELS):
    netlist = tmp_path / f"{top}.synth.v"
    environment = dict(os.environ, CELLS=cells, VERILOG_DIR=str(models), DESIGN_NAME=top,
                       VERILOG_FILES=str(source), BLOCK_NETLIST=str(netlist))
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


# constants, refused while the library has no tie cell

NO_TIE = "but the library has no tie cell yet (ilde_conb_1)"


@pytest.mark.parametrize("case, named", [
    ("constant_output", "the net P[2] to 1'b0"),
    ("constant_input", "the pin add0/CIN to 1'b0"),
    ("constant_wire", "the net one to 1'b1"),
])
def test_constant_without_a_tie_cell_fails(tmp_path, case, named):
    result, netlist = check_netlist(tmp_path, CASES / f"{case}.v", top=case)
    assert result.returncode != 0, output(result)
    assert f"synth: {case} ties {named}, {NO_TIE}" in result.stderr, output(result)
    assert not netlist.exists()


# a stand-in of the tie cell, with the pins that the architecture gives it
def tie_models(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    (models / "ilde_conb_1.v").write_text("module ilde_conb_1 (HI, LO);\n  output HI, LO;\n"
                                           "  assign HI = 1'b1;\n  assign LO = 1'b0;\nendmodule\n")
    return models


def test_constants_are_tied_once_the_tie_cell_is_listed(tmp_path):
    result, netlist = check_netlist(tmp_path, CASES / "constant_input.v", cells=f"{CELLS} ilde_conb_1",
                                    top="constant_input", models=tie_models(tmp_path))
    assert result.returncode == 0, output(result)
    text = netlist.read_text()
    assert "1'b" not in text and re.search(r"ilde_conb_1 \S+ \(\s*\.LO\(", text), text


def test_constant_x_fails_with_the_tie_cell(tmp_path):
    result, netlist = check_netlist(tmp_path, CASES / "constant_x.v", cells=f"{CELLS} ilde_conb_1",
                                    top="constant_x", models=tie_models(tmp_path))
    assert result.returncode != 0, output(result)
    assert "synth: constant_x ties the pin add0/CIN to 1'bx, which ilde_conb_1 cannot give" in result.stderr, output(result)
    assert not netlist.exists()


# designs

def design_files():
    return sorted((ROOT / "block").glob("*.mk"))


def settings(path):
    return dict(re.findall(r"^([A-Z_]+) = (.*)$", path.read_text(), re.M))


def test_every_design_file_names_its_files_and_top():
    assert [path.stem for path in design_files()] == ["csa_add3", "ilde_block"]
    for path in design_files():
        found = settings(path)
        for name in ["DESIGN_NAME", "DESIGN_SUMMARY", "VERILOG_FILES", "SDC_FILE", "CORE_UTILIZATION", "MODEL"]:
            assert found.get(name), f"{path.name} sets no {name}"
        for name in ["VERILOG_FILES", "SDC_FILE", "MODEL", "TESTBENCH"]:
            for file in found.get(name, "").split():
                assert (ROOT / file).is_file(), f"{path.name}: no file {file}"
        top = found["DESIGN_NAME"]
        assert any(re.search(rf"^module {top}\b", (ROOT / file).read_text(), re.M)
                   for file in found["VERILOG_FILES"].split()), f"{path.name}: no module {top}"


def test_no_block_script_names_the_test_block():
    scripts = [path for path in (ROOT / "block").rglob("*") if path.suffix in (".tcl", ".py", ".sh")]
    assert len(scripts) >= 9
    named = [str(path.relative_to(ROOT)) for path in scripts if "ilde_block" in path.read_text()]
    assert not named, named


def test_second_design_uses_fewer_cells_than_the_library(tmp_path):
    result, netlist = check_netlist(tmp_path, ROOT / "block" / "csa_add3.v", top="csa_add3")
    assert result.returncode == 0, output(result)
    used = set(re.findall(r"^\s*(ilde_[a-z0-9]+_\d+) \w+ \(", netlist.read_text(), re.M))
    assert used == {"ilde_fa_1", "ilde_ha_1"}, used
    assert "synth: 8 instances of library cells" in result.stdout, output(result)


def make_tree(root):
    shutil.copy(ROOT / "Makefile", root)
    for folder in ["characterise", "magic", "block"]:
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ilde.toml", root / "signoff")
    (root / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "ilde_15t.lef", root / "lef")
    for cell in CELLS.split():
        (root / "cells" / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / f"{cell}.tcl", root / "cells" / cell)
        (root / "cells" / cell / f"{cell}.mag").write_text("")
    return root


def make(root, *arguments, dry=True):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "DESIGN")}
    return subprocess.run(["make", "--no-print-directory", *(["-n"] if dry else []), *arguments], cwd=root,
                          env=environment, capture_output=True, text=True)


def test_default_design_builds_into_build_block(tmp_path):
    result = make(make_tree(tmp_path), "block", "sta", "chain")
    assert result.returncode == 0, output(result)
    assert "DESIGN_NAME=ilde_block VERILOG_FILES=\"block/ilde_block.v\" BLOCK_NETLIST=build/block/ilde_block.synth.v" \
        in result.stdout, output(result)
    assert "STA_REPORT=build/block/sta_tt_025C_1v80.txt STA_CHAIN_FROM=\"A[0] B[0]\" STA_CHAIN_TO=\"P[4]\"" \
        in result.stdout, output(result)
    assert "--work build/block/chain" in result.stdout, output(result)
    assert "--target \"make block\"" in result.stdout, output(result)


def test_second_design_builds_into_its_own_folder(tmp_path):
    result = make(make_tree(tmp_path), "DESIGN=csa_add3", "block", "sta")
    assert result.returncode == 0, output(result)
    assert "BLOCK_NETLIST=build/blocks/csa_add3/csa_add3.synth.v" in result.stdout, output(result)
    assert "CORE_UTILIZATION=50" in result.stdout and "SDC_FILE=block/csa_add3.sdc" in result.stdout, output(result)
    assert "STA_CHAIN_FROM=\"\" STA_CHAIN_TO=\"\"" in result.stdout, output(result)
    # no testbench of its own, so sim.sh writes one
    assert re.search(r"block/sim\.sh build/blocks/csa_add3/csa_add3\.v block/csa_add3_model\.v build/verilog "
                     r"build/blocks/csa_add3/sim +>", result.stdout), output(result)
    assert "build/block/" not in result.stdout.replace("build/blocks/", ""), output(result)


def test_chain_of_a_design_without_one_fails(tmp_path):
    result = make(make_tree(tmp_path), "DESIGN=csa_add3", "chain", dry=False)
    assert result.returncode != 0, output(result)
    assert "make: block/csa_add3.mk names no carry chain (CHAIN_FROM and CHAIN_TO)" in result.stderr, output(result)


def test_design_without_a_file_fails(tmp_path):
    result = make(make_tree(tmp_path), "DESIGN=nokit", "block", dry=False)
    assert result.returncode != 0, output(result)
    assert "no design file block/nokit.mk for DESIGN=nokit" in result.stderr, output(result)


def test_design_file_without_a_setting_fails(tmp_path):
    root = make_tree(tmp_path)
    config = root / "block" / "csa_add3.mk"
    config.write_text(re.sub(r"^CORE_UTILIZATION = .*\n", "", config.read_text(), flags=re.M))
    result = make(root, "DESIGN=csa_add3", "block", dry=False)
    assert result.returncode != 0, output(result)
    assert "block/csa_add3.mk sets no CORE_UTILIZATION" in result.stderr, output(result)


def test_setting_left_out_of_a_design_file_is_not_taken_from_the_environment(tmp_path):
    root = make_tree(tmp_path)
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "DESIGN")}
    environment.update(TESTBENCH="block/tb_ilde_block.v", CHAIN_TO="P[4]")
    result = subprocess.run(["make", "--no-print-directory", "-n", "DESIGN=csa_add3", "block"], cwd=root,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, output(result)
    assert "tb_ilde_block.v" not in result.stdout, output(result)


# gate-level simulation

def simulate(tmp_path, netlist, models, model=MODEL, bench=BENCH):
    return subprocess.run([str(SIM), str(netlist), str(model), str(models), str(tmp_path / "sim"),
                           *([str(bench)] if bench else [])], cwd=ROOT, env=dict(os.environ, PYTHON=sys.executable),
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


# the generated testbench of a design without one of its own

CSA = ROOT / "block" / "csa_add3.v"
CSA_MODEL = ROOT / "block" / "csa_add3_model.v"


def test_second_design_passes_its_generated_testbench(tmp_path):
    result = simulate(tmp_path, CSA, MODELS, CSA_MODEL, bench=None)
    assert result.returncode == 0, output(result)
    assert vectors(result) == (4096, 4096, 0), output(result)
    assert (tmp_path / "sim" / "tb.v").read_text().startswith("// generated by block/testbench.py")


def test_second_design_with_crossed_sums_fails_its_testbench(tmp_path):
    netlist = tmp_path / "csa_add3.v"
    netlist.write_text(CSA.read_text().replace(".SUM(R[2])", ".SUM(R[9])").replace(".SUM(R[3])", ".SUM(R[2])")
                       .replace(".SUM(R[9])", ".SUM(R[3])"))
    assert netlist.read_text() != CSA.read_text()
    result = simulate(tmp_path, netlist, MODELS, CSA_MODEL, bench=None)
    assert result.returncode != 0, output(result)
    applied, expected, mismatches = vectors(result)
    assert applied == expected == 4096 and mismatches > 0, output(result)


def test_model_with_other_ports_fails_the_testbench(tmp_path):
    model = tmp_path / "model.v"
    model.write_text(CSA_MODEL.read_text().replace("output [5:0] R", "output [4:0] R"))
    result = simulate(tmp_path, CSA, MODELS, model, bench=None)
    assert result.returncode != 0, output(result)
    assert "bench: csa_add3 has the ports" in result.stderr and "output R[4:0]" in result.stderr, output(result)


def test_model_that_gives_x_fails_the_testbench(tmp_path):
    model = tmp_path / "model.v"
    model.write_text(CSA_MODEL.read_text().replace("assign R = X + Y + Z;", "assign R = X + Y + Z + 6'bx;"))
    result = simulate(tmp_path, CSA, MODELS, model, bench=None)
    assert result.returncode != 0, output(result)
    assert "the model gives" in result.stdout + result.stderr, output(result)


def test_routed_second_design_passes_its_testbench(tmp_path):
    netlist = ROOT / "build" / "blocks" / "csa_add3" / "csa_add3.v"
    assert netlist.is_file(), f"no routed netlist {netlist}: run make block DESIGN=csa_add3 first"
    result = simulate(tmp_path, netlist, ROOT / "build" / "verilog", CSA_MODEL, bench=None)
    assert result.returncode == 0, output(result)
    assert vectors(result) == (4096, 4096, 0), output(result)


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


def test_report_of_a_static_block_wants_no_dynamic_result():
    log = f"{ADDER_LINE}\nPASS\n"
    assert report.simulation(log, "sim.log", dynamic=False) == ((256, 256, 0), None)
    assert report.dynamic_cells(["ilde_fa_1", "ilde_ha_1", "ilde_tap_1"], ROOT / "cells") == []
    assert report.dynamic_cells(["ilde_fa_1", "ilde_dfa_1"], ROOT / "cells") == ["ilde_dfa_1"]


# ports that the generated testbench reads

import testbench  # noqa: E402


def test_bench_reads_the_ports_of_a_routed_netlist_without_supplies():
    top, found = testbench.ports((CASES / "ilde_block_swapped.v").read_text(), "netlist")
    assert top == "ilde_block"
    assert ("A", "input", 4) in found and ("P", "output", 5) in found
    assert not [port for port, _, _ in found if port in ("VPWR", "VGND")]


@pytest.mark.parametrize("text, message", [
    ("module m (input A, output Y);\nendmodule\n", "declared in its header"),
    ("module m (A, Y);\n input A;\n output Y;\nendmodule\nmodule n (A);\n input A;\nendmodule\n", "holds 2 modules"),
    ("module m (A, Y);\n input [3:1] A;\n output Y;\nendmodule\n", "where the bench wants [N:0]"),
    ("module m (A, Y);\n input A;\n inout Y;\nendmodule\n", "Y is an inout"),
    ("module m (A);\n input A;\nendmodule\n", "m has no output"),
], ids=["ansi header", "two modules", "range off zero", "inout", "no output"])
def test_bench_refuses_ports_it_cannot_drive(text, message):
    with pytest.raises(testbench.BenchError, match=re.escape(message)):
        testbench.ports(text, "model.v")


def test_bench_draws_seeded_vectors_past_sixteen_input_bits():
    ports = [("A", "input", 9), ("B", "input", 9), ("Y", "output", 1)]
    text = testbench.bench("wide", "wide_model", ports, ports, ["wide.v", "wide_model.v"])
    assert "localparam integer BITS = 18;" in text and "localparam integer VECTORS = 65536;" in text
    assert "seed = 1;" in text and "{$random(seed)}" in text
    narrow = testbench.bench("narrow", "narrow_model", ports[:1] + ports[2:], ports[:1] + ports[2:], ["n.v", "m.v"])
    assert "localparam integer VECTORS = 512;" in narrow
