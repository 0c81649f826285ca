import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "runner"


def run(*options, tests="sample", pending="pending"):
    command = [sys.executable, "-m", "pytest", str(CASES / tests), "-rA",
               "--pending", str(CASES / pending), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def outcomes(result):
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(PASSED|FAILED|XFAIL|XPASS|ERROR) \S*?::(\S+)", line)
        if match:
            found[match.group(2)] = match.group(1)
    return found


def output(result):
    return " | ".join((result.stdout + result.stderr).strip().splitlines()[-12:]) or "no output"


def test_listed_miss_keeps_the_run_passing():
    result = run("-k", "listed_broken")
    assert outcomes(result) == {"test_listed_broken": "XFAIL"}, output(result)
    assert result.returncode == 0, output(result)


def test_unlisted_failure_fails_the_run():
    result = run("-k", "plain_broken")
    assert outcomes(result) == {"test_plain_broken": "FAILED"}, output(result)
    assert result.returncode != 0, output(result)


def test_crash_fails_the_run():
    result = run("-k", "crashes")
    assert outcomes(result) == {"test_crashes": "FAILED"}, output(result)
    assert "KeyError" in result.stdout, output(result)
    assert result.returncode != 0, output(result)


def test_exit_in_a_test_fails_the_run():
    result = run("-k", "exits")
    assert outcomes(result) == {"test_exits": "FAILED"}, output(result)
    assert result.returncode != 0, output(result)


def test_listed_pass_fails_the_run():
    result = run("-k", "listed_fixed")
    assert outcomes(result) == {"test_listed_fixed": "FAILED"}, output(result)
    assert "XPASS(strict)" in result.stdout, output(result)
    assert result.returncode != 0, output(result)


def test_full_run_counts_and_stale_rows():
    result = run()
    assert outcomes(result) == {
        "test_works": "PASSED",
        "test_plain_broken": "FAILED",
        "test_crashes": "FAILED",
        "test_exits": "FAILED",
        "test_listed_broken": "XFAIL",
        "test_listed_fixed": "FAILED",
        "pending": "FAILED",
    }, output(result)
    assert "miss:test:sample.removed names no test" in result.stdout, output(result)
    assert result.returncode != 0, output(result)


def test_selected_run_leaves_stale_rows_alone():
    result = run("-k", "works")
    assert outcomes(result) == {"test_works": "PASSED"}, output(result)
    assert result.returncode == 0, output(result)


def test_unmatched_pattern_fails_the_run():
    result = run("-k", "nothing_by_this_name")
    assert outcomes(result) == {}, output(result)
    assert result.returncode != 0, output(result)


def test_pending_row_without_reason_fails_the_run():
    result = run("-k", "works", pending="pending_unparsed")
    assert "row without a reason" in result.stderr, output(result)
    assert result.returncode != 0, output(result)


def test_missing_pending_list_fails_the_run():
    result = run("-k", "works", pending="no_such_pending")
    assert "cannot read the pending list" in result.stderr, output(result)
    assert result.returncode != 0, output(result)


def test_broken_test_module_fails_the_run():
    result = run(tests="broken")
    assert "ImportError" in result.stdout, output(result)
    assert result.returncode != 0, output(result)
