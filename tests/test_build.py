import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "build"
LISTER = ROOT / "magic" / "cells.py"
DRIVER = ROOT / "magic" / "views.tcl"
PDK = "sky130A"

# lines magic prints when it could not read a layout or write a view
MAGIC_ERRORS = re.compile(r"error|cannot|could not|couldn.t|no file|creating new cell|has technology",
                          re.IGNORECASE)


def output(result):
    return " | ".join((result.stdout + result.stderr).strip().splitlines()[-15:]) or "no output"


# an outer make (make check) passes its flags and job server down, which must not
# reach the makes started here
def clean_environment(**extra):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(extra)
    return environment


def make(directory, *arguments):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=directory,
                          env=clean_environment(), capture_output=True, text=True)


# cell list

def write_config(root, cells):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    listed = ", ".join(f'"{cell}"' for cell in cells)
    (root / "signoff" / "ilde.toml").write_text(f'[library]\ncells = [{listed}]\ntap = "ilde_tap_1"\n')


def library_tree(root, listed=(), drawn=(), lefs=()):
    write_config(root, listed)
    for cell in drawn:
        folder = root / "cells" / cell
        folder.mkdir(parents=True)
        shutil.copy(ROOT / "cells" / "ilde_fill_1" / "ilde_fill_1.mag", folder / f"{cell}.mag")
    (root / "lef").mkdir(exist_ok=True)
    shutil.copy(ROOT / "lef" / "ilde_15t.lef", root / "lef")
    for cell in lefs:
        shutil.copy(ROOT / "lef" / "ilde_fill_1.lef", root / "lef" / f"{cell}.lef")


def list_cells(root, *options):
    return subprocess.run([sys.executable, str(LISTER), *options], cwd=root,
                          capture_output=True, text=True)


BOTH = ["ilde_tap_1", "ilde_fill_1"]


def test_cell_lists_of_the_project_agree():
    with open(ROOT / "signoff" / "ilde.toml", "rb") as file:
        listed = tomllib.load(file)["library"]["cells"]
    printed = list_cells(ROOT)
    assert printed.returncode == 0, output(printed)
    assert printed.stdout.split() == listed, output(printed)
    checked = list_cells(ROOT, "--check")
    assert checked.returncode == 0, output(checked)


def test_cell_lists_agree_with_the_site_file_present(tmp_path):
    library_tree(tmp_path, BOTH, BOTH, BOTH)
    result = list_cells(tmp_path, "--check")
    assert result.returncode == 0, output(result)


# ilde_fill_2 present in the places named, missing from the others
@pytest.mark.parametrize("places", [
    ("cells", "lef"),
    ("toml",),
    ("cells",),
    ("lef",),
    ("toml", "cells"),
    ("toml", "lef"),
], ids="+".join)
def test_cell_missing_from_a_list_fails(tmp_path, places):
    extra = ["ilde_fill_2"]
    library_tree(tmp_path,
                 BOTH + extra * ("toml" in places),
                 BOTH + extra * ("cells" in places),
                 BOTH + extra * ("lef" in places))
    result = list_cells(tmp_path, "--check")
    assert result.returncode != 0, output(result)
    problems = result.stderr.strip().splitlines()
    assert len(problems) == 1 and "ilde_fill_2" in problems[0], output(result)
    named = {"toml": "signoff/ilde.toml", "cells": "cells/", "lef": "lef/"}
    for place, name in named.items():
        assert (name in problems[0]) == (place not in places), output(result)


def test_cell_folder_without_its_layout_fails(tmp_path):
    library_tree(tmp_path, BOTH + ["ilde_fill_2"], BOTH, BOTH + ["ilde_fill_2"])
    folder = tmp_path / "cells" / "ilde_fill_2"
    folder.mkdir()
    shutil.copy(ROOT / "cells" / "ilde_fill_1" / "ilde_fill_1.cdl", folder / "ilde_fill_2.cdl")
    result = list_cells(tmp_path, "--check")
    assert result.returncode != 0, output(result)
    assert "ilde_fill_2 is missing from cells/" in result.stderr, output(result)


@pytest.mark.parametrize("option", [(), ("--check",)], ids=["print", "check"])
def test_missing_config_fails(tmp_path, option):
    library_tree(tmp_path, BOTH, BOTH, BOTH)
    (tmp_path / "signoff" / "ilde.toml").unlink()
    result = list_cells(tmp_path, *option)
    assert result.returncode != 0, output(result)
    assert result.stdout == "", output(result)
    assert "cannot read signoff/ilde.toml" in result.stderr, output(result)


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = ["ilde_tap_1", "ilde_fill_1"\n', "not valid TOML"),
    ('[library]\ntap = "ilde_tap_1"\n', "no [library] cells list"),
    ('cells = ["ilde_tap_1"]\n', "no [library] cells list"),
    ('[library]\ncells = []\n', "no [library] cells list"),
    ('[library]\ncells = "ilde_tap_1"\n', "no [library] cells list"),
    ('[library]\ncells = ["ilde_tap_1", 7]\n', "not a cell name"),
    ('[library]\ncells = ["ilde_tap_1", "ilde fill_1"]\n', "not a cell name"),
    ('[library]\ncells = ["ilde_tap_1", "ilde_tap_1"]\n', "more than once"),
], ids=["garbled", "no_cells", "no_library", "empty", "string", "number", "space", "repeated"])
def test_unusable_config_fails(tmp_path, text, message):
    library_tree(tmp_path, BOTH, BOTH, BOTH)
    (tmp_path / "signoff" / "ilde.toml").write_text(text)
    for option in [(), ("--check",)]:
        result = list_cells(tmp_path, *option)
        assert result.returncode != 0, output(result)
        assert result.stdout == "", output(result)
        assert message in result.stderr, output(result)


# make in a copy of the project

def project_tree(root, cells):
    shutil.copy(ROOT / "Makefile", root)
    shutil.copytree(ROOT / "magic", root / "magic", ignore=shutil.ignore_patterns("__pycache__"))
    # the Makefile includes the characterisation rules, which characterise/ writes
    shutil.copytree(ROOT / "characterise", root / "characterise")
    write_config(root, cells)
    shutil.copy(ROOT / "signoff" / "pending", root / "signoff")
    (root / "lef").mkdir()
    for cell in cells:
        shutil.copytree(ROOT / "cells" / cell, root / "cells" / cell)
        shutil.copy(ROOT / "lef" / f"{cell}.lef", root / "lef")


def test_makefile_takes_its_cells_from_the_config(tmp_path):
    project_tree(tmp_path, BOTH)
    shutil.copytree(ROOT / "cells" / "ilde_fill_4", tmp_path / "cells" / "ilde_fill_4")
    result = make(tmp_path, "-n", "views")
    assert result.returncode == 0, output(result)
    assert 'CELLS="ilde_tap_1 ilde_fill_1"' in result.stdout, output(result)


def test_makefile_without_a_cell_list_fails(tmp_path):
    project_tree(tmp_path, BOTH)
    (tmp_path / "signoff" / "ilde.toml").write_text("[library]\ncells = [\n")
    result = make(tmp_path, "-n", "views")
    assert result.returncode != 0, output(result)
    assert "no cell list" in result.stderr, output(result)


def test_views_are_rebuilt_after_a_config_change(tmp_path):
    project_tree(tmp_path, BOTH)
    stamp = tmp_path / "build" / "views.stamp"
    stamp.parent.mkdir()
    stamp.touch()
    sources = [tmp_path / "magic" / "views.tcl", tmp_path / "signoff" / "ilde.toml"]
    sources += [tmp_path / "cells" / cell / f"{cell}.mag" for cell in BOTH]
    for source in sources:
        os.utime(source, (1_000_000, 1_000_000))
    os.utime(stamp, (2_000_000, 2_000_000))
    assert make(tmp_path, "-q", "build/views.stamp").returncode == 0
    os.utime(tmp_path / "signoff" / "ilde.toml", (3_000_000, 3_000_000))
    assert make(tmp_path, "-q", "build/views.stamp").returncode == 1


# a project whose build make takes as up to date, made by touching every target

TOOLS = ["MAGIC", "YOSYS", "OPENROAD", "STA", "TCLSH", "SIGNOFF"]


def waiting_recipes(root, goals=("all",)):
    result = make(root, "-n", *goals)
    assert result.returncode == 0, output(result)
    # the liberty target is phony and always prints its note loop
    return [line for line in result.stdout.splitlines()
            if not line.startswith("for cell in") and '"note: $cell' not in line
            and not line.startswith("make: Nothing to be done")]


def built_project(root, cells):
    project_tree(root, cells)
    shutil.copytree(ROOT / "block", root / "block", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "lef" / "ilde_15t.lef", root / "lef")
    touch_goals(root, ["all"])
    # make check also routes every other design in block/
    for design in sorted(path.stem for path in (root / "block").glob("*.mk")):
        if design != "ilde_block":
            touch_goals(root, [f"DESIGN={design}", "block", "sta"])


# make -t makes no folders and touches one target of a grouped rule, so both are
# done here, a bounded number of times
def touch_goals(root, goals):
    for _ in range(200):
        result = make(root, "-t", *goals)
        missing = re.search(r"touch: open: (\S+): No such file", result.stderr)
        if missing:
            (root / missing.group(1)).parent.mkdir(parents=True, exist_ok=True)
            continue
        assert result.returncode == 0, output(result)
        grouped = [target for line in (root / "build" / "char" / "rules.mk").read_text().splitlines()
                   if "&:" in line for target in line.split("&:")[0].split()]
        absent = [root / target for target in grouped if not (root / target).exists()]
        for path in absent:
            path.touch()
        if not absent and not waiting_recipes(root, goals):
            return
    raise AssertionError(f"make still has work in the touched tree: {waiting_recipes(root, goals)}")


# each tool fails and writes its name, so a rebuild shows and stops
def failing_tools(root):
    folder = root / "tools"
    folder.mkdir()
    settings = []
    for name in TOOLS:
        tool = folder / name.lower()
        tool.write_text(f'#!/bin/sh\necho {name} >> "{folder}/calls"\nexit 1\n')
        tool.chmod(0o755)
        settings.append(f"{name}={tool}")
    return settings


def tool_calls(root):
    calls = root / "tools" / "calls"
    return calls.read_text().split() if calls.exists() else []


def test_built_project_has_nothing_to_do(tmp_path):
    built_project(tmp_path, BOTH)
    assert waiting_recipes(tmp_path) == []


# a source newer than the build, and the tool that make check must run again
STALE_SOURCES = {
    "layout": ("cells/ilde_tap_1/ilde_tap_1.mag", "MAGIC", "make: magic failed"),
    "flow": ("block/flow.tcl", "OPENROAD", "make: the block flow failed"),
    "netlist": ("block/ilde_block.v", "YOSYS", "make: the block's netlist check failed"),
    "timing": ("block/sta.tcl", "STA", "make: STA at"),
}


@pytest.mark.parametrize("source", sorted(STALE_SOURCES))
def test_check_rebuilds_a_stale_build_first(tmp_path, source):
    path, tool, message = STALE_SOURCES[source]
    built_project(tmp_path, BOTH)
    os.utime(tmp_path / path)
    configs = config_folder(tmp_path, ilde=0)
    result = make(tmp_path, "check", "PYTEST=false", f"SIGNOFF_DIR={configs}", *failing_tools(tmp_path))
    assert result.returncode != 0, output(result)
    assert message in result.stderr, output(result)
    assert tool_calls(tmp_path) == [tool], output(result)
    assert "time: tests" not in result.stdout, output(result)


def test_check_reads_an_up_to_date_build_as_it_is(tmp_path):
    built_project(tmp_path, BOTH)
    configs = config_folder(tmp_path, ilde=0)
    tools = failing_tools(tmp_path)
    stub = signoff_stub(tmp_path)
    result = make(tmp_path, "check", "PYTEST=true", f"SIGNOFF_DIR={configs}", *tools, f"SIGNOFF={stub}")
    assert result.returncode == 0, output(result)
    assert tool_calls(tmp_path) == [], output(result)
    assert signoff_calls(tmp_path) == ["ilde.toml"], output(result)


# ilde_fill_2 with its li1 sliver of 0.05 um, in cells/ and lef/ but not in the config
def test_check_fails_on_a_cell_left_out_of_the_config(tmp_path):
    built_project(tmp_path, ["ilde_fill_1"])
    (tmp_path / "cells" / "ilde_fill_2").mkdir()
    shutil.copy(CASES / "ilde_fill_2.mag", tmp_path / "cells" / "ilde_fill_2")
    shutil.copy(CASES / "ilde_fill_2.lef", tmp_path / "lef")
    stub = signoff_stub(tmp_path)
    configs = config_folder(tmp_path, ilde=0)
    result = make(tmp_path, "check", "PYTEST=true", f"SIGNOFF={stub}", f"SIGNOFF_DIR={configs}")
    assert result.returncode != 0, output(result)
    assert "ilde_fill_2 is missing from signoff/ilde.toml" in result.stderr, output(result)
    assert signoff_calls(tmp_path) == ["ilde.toml"], output(result)


# sign-off configurations

def signoff_stub(root):
    stub = root / "stub" / "signoff"
    stub.parent.mkdir()
    stub.write_text('#!/bin/sh\n'
                    'echo "$2" >> "$(dirname "$0")/calls"\n'
                    'exit "$(head -n 1 "$2")"\n')
    stub.chmod(0o755)
    return stub


def signoff_calls(root):
    calls = root / "stub" / "calls"
    return [Path(line).name for line in calls.read_text().split()] if calls.exists() else []


# each configuration holds the exit status the stub returns for it
def config_folder(root, **configs):
    folder = root / "configs"
    folder.mkdir()
    for name, status in configs.items():
        (folder / f"{name.replace('_', '.')}.toml").write_text(f"{status}\n")
    return folder


def run_signoff(root, configs, stub=None):
    stub = stub or signoff_stub(root)
    return make(ROOT, "check-signoff", f"SIGNOFF={stub}", f"SIGNOFF_DIR={configs}")


def times(result):
    return re.findall(r"^time: signoff (\S+) \d+ s$", result.stdout, re.MULTILINE)


def test_every_configuration_runs(tmp_path):
    result = run_signoff(tmp_path, config_folder(tmp_path, ilde=0, dynamic=0))
    assert result.returncode == 0, output(result)
    assert signoff_calls(tmp_path) == ["dynamic.toml", "ilde.toml"], output(result)
    assert times(result) == ["dynamic", "ilde"], output(result)


def test_failed_configuration_does_not_stop_the_others(tmp_path):
    result = run_signoff(tmp_path, config_folder(tmp_path, ilde=0, dynamic=1))
    assert result.returncode != 0, output(result)
    assert signoff_calls(tmp_path) == ["dynamic.toml", "ilde.toml"], output(result)
    assert times(result) == ["dynamic", "ilde"], output(result)


def test_limits_files_are_not_run(tmp_path):
    configs = config_folder(tmp_path, ilde=0, ilde_limits=1, dynamic_limits=1)
    result = run_signoff(tmp_path, configs)
    assert result.returncode == 0, output(result)
    assert signoff_calls(tmp_path) == ["ilde.toml"], output(result)


@pytest.mark.parametrize("configs", [{}, {"ilde_limits": 0, "dynamic_limits": 0}],
                         ids=["empty", "limits_only"])
def test_no_configuration_fails(tmp_path, configs):
    result = run_signoff(tmp_path, config_folder(tmp_path, **configs))
    assert result.returncode != 0, output(result)
    assert "no sign-off configuration" in result.stderr, output(result)
    assert signoff_calls(tmp_path) == [], output(result)


def test_missing_configuration_folder_fails(tmp_path):
    result = run_signoff(tmp_path, tmp_path / "configs")
    assert result.returncode != 0, output(result)
    assert "no sign-off configuration" in result.stderr, output(result)


def test_missing_signoff_command_fails(tmp_path):
    configs = config_folder(tmp_path, ilde=0)
    result = run_signoff(tmp_path, configs, stub=tmp_path / "nothing" / "signoff")
    assert result.returncode != 0, output(result)
    assert times(result) == ["ilde"], output(result)


@pytest.mark.parametrize("tests, signoff", [(1, 0), (0, 1)], ids=["tests_fail", "signoff_fails"])
def test_check_runs_tests_and_signoff_after_a_failure(tmp_path, tests, signoff):
    built_project(tmp_path, BOTH)
    stub = signoff_stub(tmp_path)
    configs = config_folder(tmp_path, ilde=signoff)
    pytest_stub = "true" if tests == 0 else "false"
    result = make(tmp_path, "check", f"PYTEST={pytest_stub}", f"SIGNOFF={stub}",
                  f"SIGNOFF_DIR={configs}")
    assert result.returncode != 0, output(result)
    assert re.search(r"^time: tests \d+ s$", result.stdout, re.MULTILINE), output(result)
    assert signoff_calls(tmp_path) == ["ilde.toml"], output(result)
    pending = (ROOT / "signoff" / "pending").read_text()
    assert result.stdout.endswith("open items (signoff/pending):\n" + pending), output(result)


def test_check_passes_when_everything_passes(tmp_path):
    built_project(tmp_path, BOTH)
    stub = signoff_stub(tmp_path)
    configs = config_folder(tmp_path, ilde=0, dynamic=0)
    result = make(tmp_path, "check", "PYTEST=true", f"SIGNOFF={stub}", f"SIGNOFF_DIR={configs}")
    assert result.returncode == 0, output(result)
    assert signoff_calls(tmp_path) == ["dynamic.toml", "ilde.toml"], output(result)


# magic views

def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc"
    assert path.is_file(), f"no {path}"
    return path


def run_views(out, *entries):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(DRIVER)],
                          cwd=ROOT, env=clean_environment(CELLS=" ".join(entries), OUT=str(out)),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def view_paths(out, cell):
    return [out / "gds" / f"{cell}.gds", out / "lef" / f"{cell}.lef"]


STALE = b"views of an earlier run\n"


def stale_views(out, *cells):
    for cell in cells:
        for view in view_paths(out, cell):
            view.parent.mkdir(parents=True, exist_ok=True)
            view.write_bytes(STALE)


def assert_built(out, cell, result):
    gds, lef = view_paths(out, cell)
    assert gds.is_file() and lef.is_file(), output(result)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top is not None and top.name == cell, output(result)
    assert not top.bbox().empty(), output(result)
    assert f"MACRO {cell}" in lef.read_text(), output(result)


def assert_absent(out, cell, result):
    for view in view_paths(out, cell):
        assert not view.exists(), f"{view.name} left behind: {output(result)}"


def test_views_of_good_cells(tmp_path):
    out = tmp_path / "out"
    stale_views(out, "ilde_tap_1", "ilde_fill_1")
    result = run_views(out, "ilde_tap_1", "ilde_fill_1")
    assert result.returncode == 0, output(result)
    assert not MAGIC_ERRORS.search(result.stdout + result.stderr), output(result)
    for cell in ("ilde_tap_1", "ilde_fill_1"):
        assert_built(out, cell, result)


# a bad cell between two good ones, every cell with views of an earlier run
@pytest.mark.parametrize("entry, cell", [
    ("tests/cases/build/fill_truncated.mag", "fill_truncated"),
    ("tests/cases/build/ha_nokit.mag", "ha_nokit"),
    ("ilde_absent_1", "ilde_absent_1"),
], ids=["truncated", "other_kit", "no_file"])
def test_unreadable_layout_fails(tmp_path, entry, cell):
    out = tmp_path / "out"
    stale_views(out, "ilde_tap_1", cell, "ilde_fill_4")
    result = run_views(out, "ilde_tap_1", entry, "ilde_fill_4")
    assert result.returncode != 0, output(result)
    assert f"views: {cell} failed" in result.stderr, output(result)
    assert_built(out, "ilde_tap_1", result)
    assert_absent(out, cell, result)
    for view in view_paths(out, "ilde_fill_4"):
        assert not view.exists() or view.read_bytes() != STALE, output(result)


def test_unwritable_output_fails(tmp_path):
    out = tmp_path / "out"
    out.write_text("a file where the output folder should be\n")
    result = run_views(out, "ilde_tap_1")
    assert result.returncode != 0, output(result)
    assert "views:" in result.stderr, output(result)


def test_empty_cell_list_fails(tmp_path):
    result = run_views(tmp_path / "out")
    assert result.returncode != 0, output(result)
    assert "CELLS is empty" in result.stderr, output(result)


def test_make_views_fails_on_a_truncated_layout(tmp_path):
    cells = ["ilde_tap_1", "ilde_fill_1", "ilde_fill_4"]
    project_tree(tmp_path, cells)
    shutil.copy(CASES / "fill_truncated.mag", tmp_path / "cells" / "ilde_fill_1" / "ilde_fill_1.mag")
    out = tmp_path / "build"
    stale_views(out, *cells)
    result = make(tmp_path, "views")
    assert result.returncode != 0, output(result)
    assert_built(out, "ilde_tap_1", result)
    assert_absent(out, "ilde_fill_1", result)
    assert not (out / "views.stamp").exists(), output(result)


# magic that writes every view and exits 0, yet leaves a log that shows a failure
@pytest.mark.parametrize("last_line, message", [
    ('echo "File ilde_fill_1 contained format error"', "format error"),
    ("rm build/views.log", "magic reported errors"),
], ids=["error_line", "no_log"])
def test_make_views_fails_on_the_log_of_magic(tmp_path, last_line, message):
    project_tree(tmp_path, BOTH)
    stub = tmp_path / "stub" / "magic"
    stub.parent.mkdir()
    stub.write_text('#!/bin/sh\n'
                    'mkdir -p build/gds build/lef\n'
                    'for cell in $CELLS; do\n'
                    '    echo layout > build/gds/$cell.gds\n'
                    '    echo macro > build/lef/$cell.lef\n'
                    'done\n'
                    f'{last_line}\n')
    stub.chmod(0o755)
    result = make(tmp_path, "views", f"MAGIC={stub}")
    assert result.returncode != 0, output(result)
    assert message in result.stderr, output(result)
    assert not (tmp_path / "build" / "views.stamp").exists(), output(result)


def test_make_views_passes_a_clean_log(tmp_path):
    project_tree(tmp_path, BOTH)
    result = make(tmp_path, "views")
    assert result.returncode == 0, output(result)
    assert (tmp_path / "build" / "views.stamp").exists(), output(result)
    for cell in BOTH:
        assert_built(tmp_path / "build", cell, result)


# continuous integration, with make and python stubbed

def ci_tree(root, check_status=0, pytest_present=True, pip_status=0):
    (root / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", root / ".ci" / "run")
    stubs = root / "stubs"
    stubs.mkdir()
    (stubs / "make").write_text(
        '#!/bin/sh\n'
        'echo "$*" >> "$(dirname "$0")/make.calls"\n'
        'mkdir -p build\n'
        'case " $* " in *" check "*)\n'
        '    printf "time: tests 3 s\\ntime: signoff dynamic 4 s\\ntime: signoff ilde 5 s\\n"\n'
        f'    exit {check_status} ;;\n'
        'esac\n')
    if pytest_present:
        (stubs / "pytest.installed").touch()
    (stubs / "python").write_text(
        '#!/bin/sh\n'
        'here=$(dirname "$0")\n'
        'echo "$*" >> "$here/python.calls"\n'
        'case "$*" in\n'
        '    "-c import klayout.db") exit 0 ;;\n'
        '    "-c import pytest") test -f "$here/pytest.installed" ;;\n'
        f'    "-m pip install -q pytest==9.2.0") touch "$here/pytest.installed"; exit {pip_status} ;;\n'
        '    *) exit 1 ;;\n'
        'esac\n')
    for stub in ("make", "python"):
        (stubs / stub).chmod(0o755)
    return stubs


def run_ci(root, stubs):
    environment = clean_environment(PATH=f"{stubs}:{os.environ['PATH']}",
                                    PYTHON_EXE=str(stubs / "python"))
    return subprocess.run(["taskset", "-c", "0", str(root / ".ci" / "run")], cwd=root,
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)


def calls(stubs, tool):
    path = stubs / f"{tool}.calls"
    return path.read_text().splitlines() if path.exists() else []


def test_ci_names_the_cores_it_ran_on(tmp_path):
    stubs = ci_tree(tmp_path)
    result = run_ci(tmp_path, stubs)
    assert result.returncode == 0, output(result)
    python = stubs / "python"
    assert calls(stubs, "make") == [f"-j1 PYTHON={python} liberty", f"-j1 PYTHON={python}",
                                    f"-j1 PYTHON={python} check"], output(result)
    report = (tmp_path / "build" / "ci-time.txt").read_text().splitlines()
    assert ", 1 cores, verdict pass" in report[0], report
    assert report[-4:-1] == ["  tests 3 s", "  signoff dynamic 4 s", "  signoff ilde 5 s"], report


def test_ci_installs_a_missing_pytest(tmp_path):
    stubs = ci_tree(tmp_path, pytest_present=False)
    result = run_ci(tmp_path, stubs)
    assert result.returncode == 0, output(result)
    assert "-m pip install -q pytest==9.2.0" in calls(stubs, "python"), output(result)
    assert len(calls(stubs, "make")) == 3, output(result)


def test_ci_stops_when_pytest_cannot_be_installed(tmp_path):
    stubs = ci_tree(tmp_path, pytest_present=False, pip_status=1)
    result = run_ci(tmp_path, stubs)
    assert result.returncode != 0, output(result)
    assert "could not install pytest" in result.stderr, output(result)
    assert calls(stubs, "make") == [], output(result)


def test_ci_fails_when_the_check_fails(tmp_path):
    stubs = ci_tree(tmp_path, check_status=1)
    result = run_ci(tmp_path, stubs)
    assert result.returncode != 0, output(result)
    report = (tmp_path / "build" / "ci-time.txt").read_text().splitlines()
    assert report[0].endswith("verdict fail"), report
