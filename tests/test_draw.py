import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = sorted([*ROOT.glob("cells/*/draw_*.tcl"), *ROOT.glob("cells/*/draw_*.py")])


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        pytest.fail(f"no magic start-up file {path}")
    return path


def draw(script, out):
    environment = dict(os.environ, OUT=str(out))
    if script.suffix == ".py":
        command = [sys.executable, str(script)]
    else:
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    return subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)


def tail(result):
    return " | ".join((result.stdout + result.stderr).strip().splitlines()[-10:])


def test_every_drawn_cell_has_its_script_found():
    assert SCRIPTS, "no cells/*/draw_* script found"


@pytest.mark.parametrize("script", SCRIPTS, ids=[script.parent.name for script in SCRIPTS])
def test_script_gives_the_committed_layout(script, tmp_path):
    cell = script.parent.name
    result = draw(script, tmp_path)
    assert result.returncode == 0, tail(result)
    drawn = tmp_path / f"{cell}.mag"
    assert drawn.is_file(), tail(result)
    assert drawn.read_text() == (script.parent / f"{cell}.mag").read_text(), \
        f"{script.relative_to(ROOT)} no longer gives the committed {cell}.mag"


# a wire 0.10 um from the VGND li1 strip, under li.3's 0.17 um
def test_drc_error_stops_the_script(tmp_path):
    script = ROOT / "cells" / "ilde_ha_1" / "draw_ha_1.tcl"
    text = script.read_text()
    marker = "# ports, in the schematic's order\n"
    assert marker in text
    broken = tmp_path / "draw_ha_1.tcl"
    broken.write_text(text.replace(marker, "rect locali 0.60 0.185 0.80 0.355\n" + marker))
    result = draw(broken, tmp_path / "out")
    assert result.returncode != 0, tail(result)
    assert "drc:" in result.stdout, tail(result)
