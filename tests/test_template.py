import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "template"
BUILD = ROOT / "build" / "tests" / "template"
CHECK = ROOT / "template" / "check.py"
DRIVER = ROOT / "magic" / "views.tcl"
OPENROAD = ["openroad", "-no_splash", "-no_init", "-exit", "-python"]
PDK = "sky130A"

GDS = BUILD / "gds"
LEF = BUILD / "lef"

# rules each case must trip, an empty set for a case that must pass
# base sits exactly at the rail, n-well and implant limits
EXPECTED = {
    "base": set(),
    "pin_row_085": set(),
    "pin_row_051": {"pin"},
    "pin_row_459": {"pin"},
    "pin_off_column": {"pin"},
    "pin_on_met1": {"pin"},
    "pin_met1_strap": set(),
    "width_off_site": {"width"},
    "rail_064": {"VGND rail"},
    "rail_068": {"VGND rail", "side edge", "row edge"},
    "rail_short": {"VPWR rail"},
    "strip_short": {"VGND rail"},
    "well_237": {"n-well"},
    "well_239": {"n-well"},
    "implant_237": {"implant edge"},
    "implant_239": {"implant edge"},
    "implant_outside": {"implant"},
    "implant_short": {"implant"},
    "implant_bands_core": {"implant edge"},
    "implant_bands_welltap": set(),
    "implant_bands_welltap_edge": {"implant edge"},
    "poly_0100": {"side edge"},
    "diff_0130": {"side edge"},
    "poly_bottom_0105": set(),
    "poly_bottom_0100": {"row edge"},
    "poly_top_0100": {"row edge"},
    "li1_0085": set(),
    "li1_0080": {"side edge"},
    "met1_0070": set(),
    "met1_0065": {"side edge"},
    "implant_reach_0185": {"implant"},
    "implant_island_0185": {"implant edge"},
    "mcon_0095": set(),
    "mcon_0090": {"side edge"},
    "rail_mcon_0145": set(),
    "rail_mcon_0140": {"VGND rail"},
    "rail_mcon_0030": {"VGND rail"},
    "rail_mcon_high": {"VGND rail"},
    "npc_0135": set(),
    "npc_0130": {"side edge"},
    "npc_bottom_0135": set(),
    "npc_bottom_0130": {"row edge"},
    "npc_polycont_0105": {"side edge"},
    "hvtp_0190": set(),
    "hvtp_0185": {"side edge"},
    "hvtp_top_0190": set(),
    "hvtp_top_0185": {"row edge"},
    "hvtp_keeper": {"side edge"},
    "via_in_cell": {"routing"},
    "met2_in_cell": {"routing"},
    "access_met1_over": {"pin"},
    "access_met1_0140": set(),
    "access_met1_0135": {"pin"},
    "access_met1_0075": {"pin"},
    "access_met1_0045": {"pin"},
    "access_met1_above_0140": set(),
    "access_met1_above_0135": {"pin"},
    "access_rail_0140": set(),
    "access_rail_0135": {"pin"},
    "rail_065": {"VGND rail"},
    "rail_067": {"VGND rail", "side edge", "row edge"},
    "well_2375": {"n-well"},
    "well_2385": {"n-well"},
    "implant_2375": {"implant edge"},
    "implant_2385": {"implant edge"},
    "well_top_0195": {"n-well"},
    "well_top_0185": {"n-well"},
    "well_side_0195": {"n-well"},
    "well_side_0185": {"n-well"},
    "implant_bottom_0195": {"implant"},
    "implant_top_0195": {"implant"},
    "implant_top_0185": {"implant"},
    "pin_use_power": {"pin"},
    "supply_without_vpb": {"supply"},
    "supply_without_vnb": {"supply"},
    "supply_vpwr_ground": {"supply"},
    "tap_with_vpb": {"supply"},
    "tap_with_signal_pin": {"supply"},
    "supply_vpb_on_pwell": {"supply"},
}


def real_cells():
    return sorted(folder.name for folder in (ROOT / "cells").iterdir()
                  if (folder / f"{folder.name}.mag").is_file())


# magic views, built once per session

def build_views():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return "PDK_ROOT is not set"
    magicrc = Path(pdk_root) / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc"
    if not magicrc.is_file():
        return f"no {PDK}.magicrc under PDK_ROOT"

    cases = sorted(path.stem for path in CASES.glob("*.mag"))
    missing = sorted(set(EXPECTED) - set(cases))
    if missing:
        return f"no case file for {', '.join(missing)}"
    unknown = sorted(set(cases) - set(EXPECTED))
    if unknown:
        return f"no expected result for {', '.join(unknown)}"

    mags = [CASES / f"{case}.mag" for case in cases]
    mags += [ROOT / "cells" / cell / f"{cell}.mag" for cell in real_cells()]
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    environment = dict(os.environ,
                       CELLS=" ".join(str(mag.relative_to(ROOT)) for mag in mags),
                       OUT=str(BUILD.relative_to(ROOT)))
    log = BUILD / "magic.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc),
                                     str(DRIVER)],
                                    cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        return f"cannot run magic: {error}"
    where = f"see {log.relative_to(ROOT)}"
    if result.returncode != 0:
        return f"magic exited with status {result.returncode}, {where}"
    pattern = magic_errors()
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if re.search(pattern, line, re.IGNORECASE)]
    if errors:
        return f"magic reported '{errors[0].strip()}', {where}"
    return ""


# the same error lines that fail the views build in the Makefile
def magic_errors():
    found = re.search(r"^MAGIC_ERRORS = (.+)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert found, "the Makefile defines no MAGIC_ERRORS"
    return found.group(1)


@pytest.fixture(scope="session")
def built():
    problem = build_views()
    assert not problem, problem

    def views(cell="base"):
        for view in (GDS / f"{cell}.gds", LEF / f"{cell}.lef"):
            if not view.is_file() or view.stat().st_size == 0:
                raise AssertionError(f"magic wrote no {view.relative_to(ROOT)}, "
                                     f"see {BUILD.relative_to(ROOT)}/magic.log")
    return views


# running the check

def check(*cells, gds=GDS, lef=LEF, site=None, environment=None):
    command = OPENROAD + [str(CHECK), "--gds", str(gds), "--lef", str(lef)]
    if site is not None:
        command += ["--site", str(site)]
    return subprocess.run(command + list(cells), cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def output(result):
    return " | ".join((result.stdout + result.stderr).strip().splitlines()) or "no output"


def rules(result, cell):
    found = set()
    for line in result.stdout.splitlines():
        fields = line.split(": ", 2)
        if fields[0] == cell and len(fields) == 3:
            found.add(fields[1])
    return found


def expect_pass(cell, **options):
    result = check(cell, **options)
    assert result.returncode == 0 and result.stdout.strip() == f"{cell}: pass", output(result)


def expect_faults(cell, wanted, **options):
    result = check(cell, **options)
    assert result.returncode != 0, f"exit status 0: {output(result)}"
    found = rules(result, cell)
    assert found == wanted, f"expected {', '.join(sorted(wanted))}, got {output(result)}"
    assert f"{cell}: {len(result.stdout.splitlines()) - 1} faults" in result.stdout, output(result)


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_case(case, built):
    built(case)
    if EXPECTED[case]:
        expect_faults(case, EXPECTED[case])
    else:
        expect_pass(case)


@pytest.mark.parametrize("cell", real_cells())
def test_cell(cell, built):
    built(cell)
    expect_pass(cell)


# broken inputs, derived from the base case

def inputs(name, gds_text=None, lef_text=None):
    folder = BUILD / "inputs" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if gds_text is not None:
        (folder / "base.gds").write_bytes(gds_text)
    if lef_text is not None:
        (folder / "base.lef").write_text(lef_text)
    return folder


def base_lef():
    return (LEF / "base.lef").read_text()


def base_gds():
    return (GDS / "base.gds").read_bytes()


def with_licon(name, left):
    layout = db.Layout()
    layout.read(str(GDS / "base.gds"))
    licon = layout.layer(66, 44)
    layout.cell("base").shapes(licon).insert(db.Box(left, 2800, left + 170, 2970))
    folder = inputs(name)
    layout.write(str(folder / "base.gds"))
    return folder


# magic puts every licon inside poly, diffusion or tap, so these two are drawn into the base gds
def test_licon_0085(built):
    built()
    expect_pass("base", gds=with_licon("licon_0085", 85))


def test_licon_0080(built):
    built()
    folder = with_licon("licon_0080", 80)
    expect_faults("base", {"side edge"}, gds=folder)
    assert "licon 0.080 from the left edge" in check("base", gds=folder).stdout


@pytest.mark.parametrize("name, layer", [("via2", (69, 44)), ("met3", (70, 20)), ("via3", (70, 44)),
                                         ("met4", (71, 20)), ("via4", (71, 44)), ("met5", (72, 20))])
def test_routing_layer(built, name, layer):
    built()
    layout = db.Layout()
    layout.read(str(GDS / "base.gds"))
    layout.cell("base").shapes(layout.layer(*layer)).insert(db.Box(300, 3000, 600, 3300))
    folder = inputs(f"routing_{name}")
    layout.write(str(folder / "base.gds"))
    expect_faults("base", {"routing"}, gds=folder)
    assert f"routing: {name} in the cell" in check("base", gds=folder).stdout


def test_gds_missing(built):
    built()
    folder = inputs("gds_missing")
    expect_faults("base", {"input"}, gds=folder)


def test_gds_truncated(built):
    built()
    data = base_gds()
    folder = inputs("gds_truncated", gds_text=data[:len(data) // 2])
    expect_faults("base", {"input"}, gds=folder)


def test_gds_without_boundary(built):
    built()
    layout = db.Layout()
    layout.read(str(GDS / "base.gds"))
    layout.delete_layer(layout.find_layer(db.LayerInfo(235, 4)))
    folder = inputs("gds_without_boundary")
    layout.write(str(folder / "base.gds"))
    expect_faults("base", {"boundary"}, gds=folder)


def test_gds_without_cell(built):
    built("pin_row_085")
    folder = inputs("gds_without_cell", gds_text=(GDS / "pin_row_085.gds").read_bytes())
    expect_faults("base", {"input"}, gds=folder)


def test_lef_missing(built):
    built()
    folder = inputs("lef_missing")
    expect_faults("base", {"input"}, lef=folder)


def test_lef_empty(built):
    built()
    folder = inputs("lef_empty", lef_text="")
    expect_faults("base", {"input"}, lef=folder)


def test_lef_truncated(built):
    built()
    lines = base_lef().splitlines(keepends=True)
    folder = inputs("lef_truncated", lef_text="".join(lines[:len(lines) // 2]))
    expect_faults("base", {"input"}, lef=folder)


def test_lef_without_end_library(built):
    built()
    text = base_lef()
    assert text.rstrip().endswith("END LIBRARY"), "base.lef does not end with END LIBRARY"
    folder = inputs("lef_without_end_library", lef_text=text.rstrip()[:-len("END LIBRARY")])
    expect_faults("base", {"input"}, lef=folder)


# each edit of base.lef and the rule it must trip
LEF_EDITS = {
    "garbled_number": ("  SIZE 0.920 BY 5.100 ;", "  SIZE 0.920 BY 5.1O0 ;", "input"),
    "off_grid_0.9205": ("  SIZE 0.920 BY", "  SIZE 0.9205 BY", "input"),
    "off_grid_0.9201": ("  SIZE 0.920 BY", "  SIZE 0.9201 BY", "input"),
    "garbled_line": ("    USE SIGNAL ;", "    U\x1bSE SIG\x7fNAL ; ;", "input"),
    "unknown_layer": ("      LAYER li1 ;\n        RECT 0.645", "      LAYER lix ;\n        RECT 0.645",
                      "input"),
    "without_size": ("  SIZE 0.920 BY 5.100 ;\n", "", "lef"),
    "site_unithd": ("  SITE ilde_15t ;\n", "  SITE unithd ;\n", "site"),
    "site_nosite": ("  SITE ilde_15t ;\n", "  SITE nosite ;\n", "site"),
    "origin": ("  ORIGIN 0.000 0.000 ;\n", "  ORIGIN 0.005 0.000 ;\n", "lef"),
}


@pytest.mark.parametrize("edit", sorted(LEF_EDITS))
def test_lef_edit(built, edit):
    built()
    old, new, rule = LEF_EDITS[edit]
    text = base_lef()
    assert old in text, f"base.lef has no {old.strip()!r}"
    folder = inputs(f"lef_{edit}", lef_text=text.replace(old, new, 1))
    expect_faults("base", {rule}, lef=folder)


# pin A of base.lef, whose port and pin shape cover one access point, (0.690, 2.210)
PORT_A = "        RECT 0.645 2.125 0.815 2.295 ;\n"
PORT_MOVES = {
    "right_0045": ("0.690 2.125 0.860 2.295", True),
    "right_0050": ("0.695 2.125 0.865 2.295", False),
    "left_0125": ("0.520 2.125 0.690 2.295", True),
    "left_0130": ("0.515 2.125 0.685 2.295", False),
    "up_0085": ("0.645 2.210 0.815 2.380", True),
    "up_0090": ("0.645 2.215 0.815 2.385", False),
    "down_0085": ("0.645 2.040 0.815 2.210", True),
    "down_0090": ("0.645 2.035 0.815 2.205", False),
}


@pytest.mark.parametrize("move", sorted(PORT_MOVES))
def test_lef_port_moved(built, move):
    built()
    rect, passes = PORT_MOVES[move]
    text = base_lef()
    assert PORT_A in text, "base.lef has no port rectangle of pin A"
    folder = inputs(f"lef_port_{move}", lef_text=text.replace(PORT_A, f"        RECT {rect} ;\n", 1))
    if passes:
        expect_pass("base", lef=folder)
    else:
        expect_faults("base", {"pin"}, lef=folder)
        assert "A has no access point on its LEF port" in check("base", lef=folder).stdout


def test_lef_port_on_met1_alone(built):
    built()
    text = base_lef()
    old = "      LAYER li1 ;\n" + PORT_A
    assert old in text, "base.lef has no li1 port of pin A"
    folder = inputs("lef_port_met1", lef_text=text.replace(old, "      LAYER met1 ;\n" + PORT_A, 1))
    expect_faults("base", {"pin"}, lef=folder)
    assert "A has no access point on its LEF port" in check("base", lef=folder).stdout


# SUM of ilde_fa_1 is one li1 column whose only access column is x = 3.91
def test_real_lef_port_off_its_access_column(built):
    built("ilde_fa_1")
    text = (LEF / "ilde_fa_1.lef").read_text()
    old = "        RECT 3.785 1.665 3.955 3.010 ;\n"
    start, end = text.find("  PIN SUM\n"), text.find("  END SUM\n")
    assert 0 < start < end and old in text[start:end], "ilde_fa_1.lef has no SUM port at x = 3.785"
    moved = text[:start] + text[start:end].replace(old, "        RECT 3.735 1.665 3.905 3.010 ;\n") + text[end:]
    folder = BUILD / "inputs" / "fa_port_moved"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "ilde_fa_1.lef").write_text(moved)
    expect_faults("ilde_fa_1", {"pin"}, lef=folder)
    assert "SUM has no access point on its LEF port" in check("ilde_fa_1", lef=folder).stdout


def test_lef_without_signal_pin(built):
    built()
    text = base_lef()
    start, end = text.find("  PIN A\n"), text.find("  END A\n")
    assert 0 < start < end, "base.lef has no PIN A"
    folder = inputs("lef_without_signal_pin", lef_text=text[:start] + text[end + len("  END A\n"):])
    expect_faults("base", {"pin"}, lef=folder)


def test_lef_without_macro(built):
    built("pin_row_085")
    folder = inputs("lef_without_macro", lef_text=(LEF / "pin_row_085.lef").read_text())
    expect_faults("base", {"input"}, lef=folder)


def test_site_lef_missing(built):
    built()
    expect_no_run(check("base", site=BUILD / "inputs" / "no_site.lef"))


def expect_no_run(result):
    assert result.returncode != 0, f"exit status 0: {output(result)}"
    assert "base: pass" not in result.stdout, output(result)
    assert result.stdout.startswith("template: "), output(result)


def test_pdk_root_unset(built):
    built()
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    expect_no_run(check("base", environment=environment))


def test_tech_lef_missing(built):
    built()
    folder = inputs("tech_lef_missing")
    expect_no_run(check("base", environment=dict(os.environ, PDK_ROOT=str(folder))))


def test_one_failing_cell_fails_the_run(built):
    built()
    built("pin_row_051")
    result = check("base", "pin_row_051")
    assert result.returncode != 0, f"exit status 0: {output(result)}"
    assert "base: pass" in result.stdout, output(result)
    assert "pin_row_051: 1 faults" in result.stdout, output(result)
