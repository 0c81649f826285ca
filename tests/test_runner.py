import subprocess
import sys
from pathlib import Path

from harness import test

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "tests" / "run.py"
CASES = ROOT / "tests" / "cases" / "runner"


def run(*options, tests="sample", pending="pending"):
    command = [sys.executable, str(RUN), "--tests", str(CASES / tests),
               "--pending", str(CASES / pending), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def lines(result):
    return result.stdout.splitlines()


def output(result):
    return " | ".join((result.stdout + result.stderr).strip().splitlines()) or "no output"


@test
def listed_miss_keeps_the_run_passing():
    result = run("-k", "listed_broken")
    assert lines(result) == ["miss sample.listed_broken: still broken (listed)",
                             "0 passed, 1 failed"], output(result)
    assert result.returncode == 0, output(result)


@test
def unlisted_failure_fails_the_run():
    result = run("-k", "plain_broken")
    assert lines(result) == ["FAIL sample.plain_broken: wrong answer", "0 passed, 1 failed"], output(result)
    assert result.returncode != 0, output(result)


@test
def crash_fails_the_run():
    result = run("-k", "crashes")
    assert lines(result)[0].startswith("FAIL sample.crashes: crashed: KeyError"), output(result)
    assert result.returncode != 0, output(result)


@test
def listed_pass_fails_the_run():
    result = run("-k", "listed_fixed")
    assert lines(result)[0].startswith("FAIL sample.listed_fixed: passes, so the row "
                                       "miss:test:sample.listed_fixed should be removed"), output(result)
    assert lines(result)[-1] == "0 passed, 1 failed", output(result)
    assert result.returncode != 0, output(result)


@test
def full_run_counts_and_stale_rows():
    result = run()
    found = lines(result)
    assert len(found) == 7 and found[-1] == "1 passed, 5 failed", output(result)
    assert "miss sample.listed_broken: still broken (listed)" in found, output(result)
    assert found[5].startswith("FAIL sample.removed: no such test"), output(result)
    assert result.returncode != 0, output(result)


@test
def pass_only_run_exits_zero():
    result = run("-k", "works")
    assert lines(result) == ["pass sample.works", "1 passed, 0 failed"], output(result)
    assert result.returncode == 0, output(result)


@test
def unmatched_pattern_fails_the_run():
    result = run("-k", "nothing_by_this_name")
    assert lines(result)[-1] == "0 passed, 1 failed", output(result)
    assert result.returncode != 0, output(result)


@test
def pending_row_without_reason_fails_the_run():
    result = run("-k", "works", pending="pending_unparsed")
    assert lines(result)[0].startswith("FAIL pending:"), output(result)
    assert result.returncode != 0, output(result)


@test
def missing_pending_list_fails_the_run():
    result = run("-k", "works", pending="no_such_pending")
    assert lines(result)[0].startswith("FAIL pending:"), output(result)
    assert result.returncode != 0, output(result)


@test
def broken_test_module_fails_the_run():
    result = run(tests="broken")
    assert lines(result)[0].startswith("FAIL broken: import failed: ImportError"), output(result)
    assert result.returncode != 0, output(result)
