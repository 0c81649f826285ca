import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dfa_benches"
SCRIPT = ROOT / "benches" / "dfa_benches.py"
SCHEMATIC = ROOT / "cells" / "ilde_dfa_1" / "ilde_dfa_1.cdl"

loader = importlib.util.spec_from_file_location("dfa_benches", SCRIPT)
dfa = importlib.util.module_from_spec(loader)
loader.loader.exec_module(dfa)

ORDER = dfa.pair_order()


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, env=env)


def figures(result):
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}


def stored(case, key):
    return float(re.search(rf"(?m)^{key}\s*=\s*(\S+)", (CASES / case).read_text())[1])


def edited(tmp_path, case, changes):
    text = (CASES / case).read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"(?m)^({key}\s*=\s*)\S+", lambda match: match[1] + str(value), text)
        assert count == 1, key
    path = tmp_path / case
    path.write_text(text)
    return path


def evaluation(first, second):
    """The evaluation in the stored run whose pair is first then second."""
    for k in range(1, len(ORDER)):
        if (ORDER[k - 1], ORDER[k]) == (first, second):
            return k
    raise AssertionError(f"no pair {first} then {second}")


def fails(result, message):
    assert result.returncode == 1, result.stdout + result.stderr
    assert message in result.stderr, result.stderr
    assert figures(result) == {}, result.stdout


# decks

def test_decks_are_the_generator_output():
    for file, write in dfa.DECKS.items():
        assert (ROOT / "benches" / file).read_text() == write(), f"run python3 benches/dfa_benches.py decks for {file}"


def test_order_holds_every_ordered_pair_once():
    pairs = list(zip(ORDER, ORDER[1:]))
    assert len(ORDER) == 65
    assert sorted(pairs) == [(first, second) for first in range(8) for second in range(8)]


def test_plain_deck_on_another_netlist():
    deck = dfa.plain_deck("keeper", SCHEMATIC, "sf", 125)
    lines = deck.splitlines()
    assert lines[1].endswith("sky130A/libs.tech/combined/sky130.lib.spice sf")
    assert lines[2:5] == [".temp 125", ".param vdd=1.8", f".include {SCHEMATIC}"]
    assert "\n".join(lines[5:]) + "\n" == dfa.keeper_deck().split("\n", 1)[1]


def test_plain_deck_without_a_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(dfa.BenchError, match="no kit models"):
        dfa.plain_deck("keeper", SCHEMATIC, "sf", 125)


# discharge

def test_stored_discharge_run():
    result = run("discharge", CASES / "discharge_tt.txt")
    assert result.returncode == 0, result.stderr
    low = stored("discharge_tt.txt", f"sum_node_low_{evaluation(0b101, 0b000)}")
    switching = stored("discharge_tt.txt", "sum_node_switch")
    assert figures(result) == {"sum_discharges": 4, "sum_n_discharges": 4, "cout_discharges": 4, "cout_n_discharges": 4,
                               "hold_margin_v": pytest.approx(low - switching, abs=1e-6)}
    assert "sum_node: switching point 0.847171 V, lowest held 1.32049 V on 000 after 101" in result.stdout


def test_as_post_reads_its_run_folder(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "discharge_tt.txt").read_text())
    result = run("discharge", env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result)["hold_margin_v"] == pytest.approx(0.473316, abs=1e-6)


@pytest.mark.parametrize("offset, count", [(-0.001, 5), (0.001, 4)])
def test_node_by_its_switching_point(tmp_path, offset, count):
    switching = stored("discharge_tt.txt", "sum_node_switch")
    changes = {f"sum_node_low_{evaluation(first, 0b000)}": switching + offset for first in range(8)}
    result = run("discharge", edited(tmp_path, "discharge_tt.txt", changes))
    assert result.returncode == 0, result.stderr
    assert figures(result)["sum_discharges"] == count
    assert figures(result)["hold_margin_v"] == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("k", [1, 64])
def test_lowest_held_node_in_first_and_last_pair(tmp_path, k):
    first, second = ORDER[k - 1], ORDER[k]
    node = next(node for node in dfa.NODES if not dfa.falls(second)[node])
    switching = stored("discharge_tt.txt", f"{node}_switch")
    result = run("discharge", edited(tmp_path, "discharge_tt.txt", {f"{node}_low_{k}": switching + 0.2}))
    assert result.returncode == 0, result.stderr
    assert figures(result)["hold_margin_v"] == pytest.approx(0.2, abs=1e-6)
    assert f"{node}: switching point" in result.stdout
    assert f"on {dfa.name(second)} after {dfa.name(first)}" in result.stdout


@pytest.mark.parametrize("node, level", [("sum_n_node", 1.7), ("sum_node", 0.1)])
def test_neither_discharge_nor_hold(tmp_path, node, level):
    result = run("discharge", edited(tmp_path, "discharge_tt.txt", {f"{node}_low_{evaluation(0b101, 0b000)}": level}))
    fails(result, f"{node} on 000 is neither a discharge nor a hold")
    assert "(pair 101 then 000)" in result.stderr


def test_pair_run_twice(tmp_path):
    changes = {f"{rail}_level_2": 1.8 * level for rail, level in dfa.rails(ORDER[1]).items()}
    fails(run("discharge", edited(tmp_path, "discharge_tt.txt", changes)), "is run twice")


@pytest.mark.parametrize("changes, message", [
    ({"a_level_20": 0.9}, "neither low nor high"),
    ({"a_level_20": 1.8, "a_n_level_20": 1.8}, "not one-hot"),
])
def test_rails_out_of_place(tmp_path, changes, message):
    fails(run("discharge", edited(tmp_path, "discharge_tt.txt", changes)), message)


# missing and garbled output

def test_missing_output(tmp_path):
    fails(run("discharge", tmp_path / "run.log"), "cannot read the simulator output")


def test_no_run_folder():
    fails(run("keeper", env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}),
          "SIGNOFF_DIR")


def test_garbled_number(tmp_path):
    fails(run("discharge", edited(tmp_path, "discharge_tt.txt", {"sum_node_low_30": "1.3x05"})), "is not a number")


def test_failed_measure(tmp_path):
    text = (CASES / "discharge_tt.txt").read_text()
    text = re.sub(r"(?m)^cout_node_low_40\s*=.*$", "Error: measure  cout_node_low_40  min : out of interval", text)
    (tmp_path / "run.log").write_text(text)
    fails(run("discharge", tmp_path / "run.log"), "the measure cout_node_low_40 failed")


def test_cut_short(tmp_path):
    lines = (CASES / "discharge_tt.txt").read_text().splitlines()
    (tmp_path / "run.log").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    fails(run("discharge", tmp_path / "run.log"), "no value of")


def test_printed_twice(tmp_path):
    text = (CASES / "keeper_sf.txt").read_text()
    (tmp_path / "run.log").write_text(text + "margin_v = 1\nsupply = 1.8\n")
    fails(run("keeper", tmp_path / "run.log"), "supply is printed twice")


# keeper

def test_stored_keeper_runs():
    assert figures(run("keeper", CASES / "keeper_sf.txt")) == {"margin_v": pytest.approx(0.987508, abs=1e-6)}
    without = run("keeper", CASES / "keeper_sf_no_keeper.txt")
    assert figures(without) == {"margin_v": pytest.approx(0.100529 - 0.794364, abs=1e-6)}
    assert "sum_node: switching point 0.794364 V, lowest held 0.100529 V on 000" in without.stdout


@pytest.mark.parametrize("code", [0, 7])
def test_keeper_lowest_in_first_and_last_vector(tmp_path, code):
    node = next(node for node in dfa.NODES if not dfa.falls(code)[node])
    switching = stored("keeper_sf.txt", f"{node}_switch")
    result = run("keeper", edited(tmp_path, "keeper_sf.txt", {f"{node}_low_{code}": switching - 0.05}))
    assert figures(result) == {"margin_v": pytest.approx(-0.05, abs=1e-6)}
    assert f"{node}: switching point 0.794364 V, lowest held 0.744364 V on {dfa.name(code)}" in result.stdout


def test_keeper_node_that_should_fall(tmp_path):
    result = run("keeper", edited(tmp_path, "keeper_sf.txt", {"sum_n_node_end_0": 1.7}))
    fails(result, "sum_n_node ends the hold at 1.7 V in vector 000")
