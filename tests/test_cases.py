import fnmatch
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = [ROOT / "tests" / "cases", ROOT / "tests" / "fixtures"]
# ngspice's batch output, which .gitignore does not name
OUTPUT_SUFFIXES = (".out",)


def ignored_patterns():
    patterns = []
    for line in (ROOT / ".gitignore").read_text().splitlines():
        line = line.strip()
        if line and not line.startswith(("#", "!")) and "/" not in line:
            patterns.append(line)
    return patterns


def stored_files():
    return sorted(path for folder in FOLDERS if folder.is_dir()
                  for path in folder.rglob("*") if path.is_file() and "__pycache__" not in path.parts)


def misnamed(paths, patterns):
    found = []
    for path in paths:
        if any(fnmatch.fnmatch(path.name, pattern) for pattern in patterns):
            found.append(f"{path.relative_to(ROOT)} is hidden by .gitignore")
        elif path.name.endswith(OUTPUT_SUFFIXES):
            found.append(f"{path.relative_to(ROOT)} is tool output not named .txt")
    return found


def test_gitignore_names_the_tool_suffixes():
    patterns = ignored_patterns()
    for pattern in ("*.log", "*.spef", "*.def"):
        assert pattern in patterns, f".gitignore no longer hides {pattern}"


def test_cases_are_found():
    assert stored_files(), "no file under tests/cases"


def test_stored_output_follows_the_rule():
    problems = misnamed(stored_files(), ignored_patterns())
    assert not problems, "; ".join(problems)


@pytest.mark.parametrize("name, wanted", [
    ("clean.txt", None),
    ("half.spef.txt", None),
    ("report.json", None),
    ("clean.log", "hidden by .gitignore"),
    ("half.spef", "hidden by .gitignore"),
    ("ngspice_ok.out", "not named .txt"),
    ("ngspice_ok.out.txt", None),
])
def test_rule_on_single_names(name, wanted):
    path = ROOT / "tests" / "cases" / name
    found = misnamed([path], ignored_patterns())
    if wanted is None:
        assert found == []
    else:
        assert len(found) == 1 and wanted in found[0], found
