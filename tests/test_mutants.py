import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = ROOT / "tests" / "faults" / "mutants"
COPIED = ["block", "cells", "characterise", "lib", "tests"]

# each planted bug and the tests that must fail on it
KILLED_BY = {
    "compare_at_limit": ["test_sta.py::test_exactly_at_the_limit_on_both_sides_passes"],
    "compare_coarse": ["test_sta.py::test_one_femtosecond_past_the_limit_fails"],
    "at_later_sample": ["test_characterise.py::test_value_at_a_repeated_time_is_the_earlier_sample"],
    "wrdata_repeated_time": ["test_characterise.py::test_wrdata_with_a_repeated_time_parses"],
    "integral_first_segment": ["test_characterise.py::test_integral_and_charge_of_a_current"],
    "header_vpb": ["test_liberty.py::test_library_header_as_written"],
    "header_fanout_load": ["test_liberty.py::test_library_header_as_written"],
    "spef_line_number": ["test_sta.py::test_spef_error_names_the_line",
                         "test_sta.py::test_spef_error_names_the_line_it_read"],
    "spef_no_unit": ["test_sta.py::test_spef_without_a_unit_fails"],
    "chain_switched_and_held": ["test_sta.py::test_results_with_an_input_that_switches_and_is_held_fail"],
    "worst_pick": ["test_sta.py::test_worst_of_four_edge_pairs_in_every_order"],
    "specify_swap_liberty": ["test_liberty.py::test_specify_at_a_point_off_the_diagonal"],
    "specify_swap_verilog": ["test_liberty.py::test_model_names_a_specify_point_off_the_diagonal"],
    "leakage_garbled": ["test_characterise.py::test_bad_leakage_log_fails"],
    "leakage_truncated": ["test_characterise.py::test_bad_leakage_log_fails"],
    "leakage_repeated": ["test_characterise.py::test_bad_leakage_log_fails"],
}


def test_every_mutant_has_its_tests():
    assert sorted(path.stem for path in MUTANTS.glob("*.patch")) == sorted(KILLED_BY)


def run_tests(copy, tests):
    # an empty pending list, so that no row of the real one marks a test here
    (copy / "pending").write_text("")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "--pending", str(copy / "pending"),
                           *[f"tests/{test}" for test in tests]],
                          cwd=copy, capture_output=True, text=True)


def tail(result):
    return "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])


# the tests must pass on the copy as it is and fail once the bug is planted
@pytest.mark.parametrize("name", sorted(KILLED_BY))
def test_mutant_is_killed(tmp_path, name):
    copy = tmp_path / "copy"
    for folder in COPIED:
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pytest.ini", copy / "pytest.ini")
    tests = KILLED_BY[name]

    clean = run_tests(copy, tests)
    assert clean.returncode == 0, tail(clean)

    with open(MUTANTS / f"{name}.patch") as patch:
        applied = subprocess.run(["patch", "-p1", "--forward", "-d", str(copy)], stdin=patch,
                                 capture_output=True, text=True)
    assert applied.returncode == 0, tail(applied)

    planted = run_tests(copy, tests)
    assert planted.returncode == 1, tail(planted)
    failed = {line.split(" - ")[0].split("[")[0].removeprefix("FAILED tests/")
              for line in planted.stdout.splitlines() if line.startswith("FAILED ")}
    assert set(tests) <= failed, tail(planted)
