import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
SYNTH = ROOT / "block" / "synth.tcl"
SIM = ROOT / "block" / "sim.sh"
BUILT = ROOT / "build" / "block"
MODELS = ROOT / "verilog"
VECTORS = 256

sys.path.insert(0, str(ROOT / "magic"))
from cells import library_cells  # noqa: E402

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
    assert "synth: 4 instances of library cells" in result.stdout, output(result)
    assert len(re.findall(r"^\s*ilde_[a-z0-9]+_\d+ \w+ \(", netlist.read_text(), re.M)) == 4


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


def test_swapped_outputs_fail_the_simulation(tmp_path):
    result = simulate(tmp_path, CASES / "ilde_block_swapped.v", MODELS)
    assert result.returncode != 0, output(result)
    applied, expected, mismatches = vectors(result)
    assert applied == expected == VECTORS, output(result)
    assert mismatches > 0, output(result)


def test_routed_block_passes_the_simulation(tmp_path):
    netlist, models = BUILT / "ilde_block.v", ROOT / "build" / "verilog"
    assert netlist.is_file(), f"no routed netlist {netlist}: run make first"
    assert models.is_dir(), f"no models in {models}: run make first"
    result = simulate(tmp_path, netlist, models)
    assert result.returncode == 0, output(result)
    assert vectors(result) == (VECTORS, VECTORS, 0), output(result)
