#!/usr/bin/env python3
import argparse
import importlib
import sys
import traceback
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
PENDING = ROOT / "signoff" / "pending"
MISS = "miss:test:"

sys.path.insert(0, str(HERE))
import harness  # noqa: E402


def read_pending(path):
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: row without a reason: {line.strip()}")
        key, reason = fields
        if key.startswith(MISS):
            listed[key[len(MISS):]] = reason.strip()
    return listed


def load_tests(folder):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
    broken = []
    for path in sorted(folder.glob("test_*.py")):
        try:
            importlib.import_module(path.stem)
        except Exception as error:
            name = path.stem.removeprefix("test_")
            broken.append((name, f"import failed: {type(error).__name__}: {error}"))
    return broken


def run_one(function):
    try:
        function()
    except AssertionError as error:
        return str(error) or "assertion failed"
    except (Exception, SystemExit) as error:
        frame = traceback.extract_tb(error.__traceback__)[-1]
        where = f"{Path(frame.filename).name}:{frame.lineno}"
        return f"crashed: {type(error).__name__}: {error} ({where})"
    return None


def main():
    parser = argparse.ArgumentParser(description="Run the ILDE tests.")
    parser.add_argument("-k", dest="pattern", help="run only tests whose name contains PATTERN")
    parser.add_argument("--pending", type=Path, default=PENDING,
                        help="pending list (default signoff/pending)")
    parser.add_argument("--tests", type=Path, default=HERE,
                        help="folder of test_*.py files (default tests)")
    args = parser.parse_args()

    pending = args.pending.resolve()
    if pending.is_relative_to(ROOT):
        pending = pending.relative_to(ROOT)
    passed = failed = 0
    blocking = False

    def report(line, counts_as_pass=False, blocks=True):
        nonlocal passed, failed, blocking
        print(line, flush=True)
        if counts_as_pass:
            passed += 1
        else:
            failed += 1
            blocking = blocking or blocks

    try:
        listed = read_pending(args.pending)
    except (OSError, ValueError) as error:
        report(f"FAIL pending: cannot read the pending list: {error}")
        listed = {}

    for name, reason in load_tests(args.tests.resolve()):
        report(f"FAIL {name}: {reason}")

    selected = [(name, function) for name, function in harness.TESTS
                if args.pattern is None or args.pattern in name]
    if not selected:
        report(f"FAIL -k {args.pattern}: no test matches" if args.pattern else "FAIL tests: none found")

    for name, function in selected:
        reason = run_one(function)
        if reason is None and name in listed:
            report(f"FAIL {name}: passes, so the row {MISS}{name} should be removed "
                   f"from {pending}")
        elif reason is None:
            report(f"pass {name}", counts_as_pass=True)
        elif name in listed:
            report(f"miss {name}: {reason} (listed)", blocks=False)
        else:
            report(f"FAIL {name}: {reason}")

    # a row naming no test hides nothing, so it fails the run like a row whose test passes
    if args.pattern is None:
        known = {name for name, _ in harness.TESTS}
        for name in sorted(set(listed) - known):
            report(f"FAIL {name}: no such test, so the row {MISS}{name} should be removed "
                   f"from {pending}")

    print(f"{passed} passed, {failed} failed")
    return 1 if blocking else 0


if __name__ == "__main__":
    sys.exit(main())
