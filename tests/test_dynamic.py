import os
import shutil
import subprocess
from pathlib import Path

import pytest

from probe import Probe

ROOT = Path(__file__).resolve().parent.parent
CELL = "ilde_dfa_1"
DESCRIPTION = ROOT / "cells" / CELL / f"{CELL}.tcl"
WRITER = "characterise/verilog.tcl"
COMBINATIONAL = ROOT / "tests" / "faults" / "dfa_combinational_model.patch"
SPECIFY = ROOT / "tests" / "cases" / "verilog" / "ilde_ha_1_specify.tcl"

RAILS = ["A", "A_N", "B", "B_N", "CIN", "CIN_N"]
OUTPUTS = ["SUM", "SUM_N", "COUT", "COUT_N"]
LOW = {rail: 0 for rail in RAILS}
PRECHARGED = "0000"

PROBE = Probe()


def output(result):
    return " | ".join((result.stdout + result.stderr).strip().splitlines()[-15:]) or "no output"


def write(folder, *descriptions, writer=WRITER):
    return subprocess.run(["tclsh", str(writer), str(folder), *map(str, descriptions)], cwd=ROOT,
                          capture_output=True, text=True)


# descriptions

def edited(root, old, new):
    text = DESCRIPTION.read_text()
    assert text.count(old) == 1, old
    folder = root / CELL
    folder.mkdir(parents=True)
    path = folder / f"{CELL}.tcl"
    path.write_text(text.replace(old, new))
    return path


def line_of(path, text):
    numbers = [number for number, line in enumerate(path.read_text().splitlines(), 1)
               if line.strip() == text]
    assert len(numbers) == 1, text
    return numbers[0]


PRECHARGE = "precharge CLK"
LEGAL = "legal {A A_N} {B B_N} {CIN CIN_N}"
SUM = "function SUM {(A & B_N & CIN_N) | (A_N & B & CIN_N) | (A_N & B_N & CIN) | (A & B & CIN)}"
COUT = "function COUT {(A & B) | (A & CIN) | (B & CIN)}"
COUT_N = "function COUT_N {(A_N & B_N) | (A_N & CIN_N) | (B_N & CIN_N)}"

# the line that replaces OLD, the line the error names, and the message
MALFORMED = {
    "precharge_output": (PRECHARGE, "precharge SUM", None, "precharge pin SUM is not an input"),
    "precharge_undeclared": (PRECHARGE, "precharge CLOCK", None, "precharge pin CLOCK is not a declared pin"),
    "precharge_supply": (PRECHARGE, "precharge VPWR", None, "precharge pin VPWR is not a declared pin"),
    "precharge_without_pin": (PRECHARGE, "precharge", None, "expected: precharge PIN"),
    "precharge_two_pins": (PRECHARGE, "precharge CLK A", None, "expected: precharge PIN"),
    "second_precharge": (PRECHARGE, f"{PRECHARGE}\nprecharge A", "precharge A", "a second precharge line"),
    "legal_without_precharge": (PRECHARGE, "", LEGAL, "legal pairs in a cell without a precharge line"),
    "legal_undeclared": (LEGAL, "legal {A A_N} {B B_N} {CIN CI_N}", None,
                         "legal pair {CIN CI_N} names CI_N, which is not a declared pin"),
    "legal_output": (LEGAL, "legal {A A_N} {B B_N} {CIN COUT}", None,
                     "legal pair {CIN COUT} names COUT, which is not an input"),
    "legal_one_rail": (LEGAL, "legal {A A_N} {B B_N} {CIN}", None, "legal pair {CIN} does not name two rails"),
    "legal_three_rails": (LEGAL, "legal {A A_N} {B B_N} {CIN CIN_N CLK}", None,
                          "legal pair {CIN CIN_N CLK} does not name two rails"),
    "legal_rail_twice": (LEGAL, "legal {A A_N} {B B_N} {CIN CIN}", None, "legal pair {CIN CIN} names CIN twice"),
    "legal_rail_in_two_pairs": (LEGAL, "legal {A A_N} {B B_N} {CIN A_N}", None, "A_N is in two legal pairs"),
    "legal_precharge_pin": (LEGAL, "legal {A A_N} {B B_N} {CIN_N CLK}", None,
                            "legal pairs name CLK, the precharge pin"),
    "legal_input_unpaired": (LEGAL, "legal {A A_N} {B B_N}", "pin CIN input", "input CIN is in no legal pair"),
    "legal_empty": (LEGAL, "legal", None, "expected: legal {RAIL RAIL} ..."),
    "second_legal": (LEGAL, f"{LEGAL}\nlegal {{A A_N}}", "legal {A A_N}", "a second legal line"),
    "function_of_clock": (COUT, "function COUT {CLK & ((A & B) | (A & CIN) | (B & CIN))}", None,
                          "function of COUT uses CLK, the precharge pin"),
    "function_with_xor": (SUM, "function SUM {A ^ B ^ CIN}", None,
                          "function of SUM uses ^, and a dynamic cell allows only & and |"),
    "function_with_not": (COUT_N, "function COUT_N {!((A & B) | (A & CIN) | (B & CIN))}", None,
                          "function of COUT_N uses a negation, and a dynamic cell allows only & and |"),
    "function_with_tilde": (COUT_N, "function COUT_N {(~A & ~B) | (~A & ~CIN) | (~B & ~CIN)}", None,
                            "function of COUT_N uses a negation, and a dynamic cell allows only & and |"),
}


@pytest.mark.parametrize("case", MALFORMED)
def test_malformed_dynamic_description_fails(tmp_path, case):
    old, new, named, message = MALFORMED[case]
    description = edited(tmp_path, old, new)
    line = line_of(description, named or new)
    out = tmp_path / "out"
    result = write(out, description)
    assert result.returncode == 1, output(result)
    assert f"verilog: {description}:{line}: {message}" in result.stderr, output(result)
    assert not out.exists() or not any(out.iterdir()), output(result)


# pins must be declared before the lines that name them, as for functions
def test_precharge_before_its_pin_fails(tmp_path):
    description = edited(tmp_path, "class core\n", f"class core\n{PRECHARGE}\n")
    result = write(tmp_path / "out", description)
    assert result.returncode == 1, output(result)
    assert f"{description}:3: precharge pin CLK is not a declared pin" in result.stderr, output(result)


def read_back(path):
    return PROBE.value(f"set d [description::read {{{path}}}]\n"
                       "list [description::dynamic $d] [dict get $d precharge] [dict get $d legal]")


PAIRS = "{A A_N} {B B_N} {CIN CIN_N}"

# the line that replaces OLD, and what the description reads back as
VALID = {
    "as_committed": (PRECHARGE, PRECHARGE, f"1 CLK {{{PAIRS}}}"),
    "dynamic_lines_last": (f"{PRECHARGE}\n{LEGAL}\n", "", f"1 CLK {{{PAIRS}}}"),
    "rails_reversed": (LEGAL, "legal {A_N A} {B_N B} {CIN_N CIN}", "1 CLK {{A_N A} {B_N B} {CIN_N CIN}}"),
    "precharge_without_legal": (f"{LEGAL}\n", "", "1 CLK {}"),
}


@pytest.mark.parametrize("case", VALID)
def test_valid_dynamic_description_is_read(tmp_path, case):
    old, new, expected = VALID[case]
    description = edited(tmp_path, old, new)
    if case == "dynamic_lines_last":
        description.write_text(description.read_text() + old)
    assert read_back(description) == expected
    result = write(tmp_path / "out", description)
    assert result.returncode == 0, output(result)
    assert (tmp_path / "out" / f"{CELL}.v").is_file(), output(result)


@pytest.mark.parametrize("cell", ["ilde_fa_1", "ilde_ha_1", "ilde_tap_1"])
def test_static_cells_are_not_dynamic(cell):
    assert read_back(ROOT / "cells" / cell / f"{cell}.tcl") == "0 {} {}"


# model

def model(folder, writer=WRITER):
    result = write(folder, DESCRIPTION, writer=writer)
    assert result.returncode == 0, output(result)
    return folder / f"{CELL}.v"


@pytest.fixture(scope="module")
def latching(tmp_path_factory):
    return model(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def combinational(tmp_path_factory):
    copy = tmp_path_factory.mktemp("patched")
    shutil.copytree(ROOT / "characterise", copy / "characterise")
    with open(COMBINATIONAL) as patch:
        result = subprocess.run(["patch", "-p1", "--forward", "-d", str(copy)], stdin=patch,
                                capture_output=True, text=True)
    assert result.returncode == 0, output(result)
    return model(tmp_path_factory.mktemp("model"), writer=copy / "characterise" / "verilog.tcl")


def rails(a, b, cin):
    return {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b, "CIN": cin, "CIN_N": 1 - cin}


def evaluated(a, b, cin):
    total = a + b + cin
    return f"{total % 2}{1 - total % 2}{int(total >= 2)}{int(total < 2)}"


VECTORS = [(a, b, cin) for a in (0, 1) for b in (0, 1) for cin in (0, 1)]


# each step drives CLK and the rails, waits 1 ns and prints the outputs
def bench(steps, power):
    inputs = ["CLK", *RAILS]
    connections = [f".{pin}({pin})" for pin in inputs + OUTPUTS]
    if power:
        connections += [".VPWR(1'b1)", ".VGND(1'b0)", ".VPB(1'b1)", ".VNB(1'b0)"]
    lines = []
    for number, (clock, levels, _) in enumerate(steps):
        values = {"CLK": clock, **levels}
        assignments = " ".join(f"{pin} = 1'b{values[pin]};" for pin in inputs)
        lines.append(f"        {assignments}\n"
                     f'        #1 $display("step {number} %b%b%b%b", {", ".join(OUTPUTS)});')
    body = "\n".join(lines)
    return f"""`timescale 1ns / 1ps
module bench;
    reg {", ".join(inputs)};
    wire {", ".join(OUTPUTS)};
    {CELL} dut ({", ".join(connections)});
    initial begin
        #1;
{body}
        $finish;
    end
endmodule
"""


def simulate(model, steps, folder, power=False):
    source = folder / "bench.v"
    source.write_text(bench(steps, power))
    compiled = folder / "bench.vvp"
    defines = ["-DUSE_POWER_PINS"] if power else []
    result = subprocess.run(["iverilog", "-g2005", *defines, "-o", str(compiled), str(model), str(source)],
                            capture_output=True, text=True)
    assert result.returncode == 0, output(result)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert result.returncode == 0, output(result)
    seen = [line.split()[2] for line in result.stdout.splitlines() if line.startswith("step ")]
    assert len(seen) == len(steps), output(result)
    return seen


def mismatches(model, steps, folder, power=False):
    found = []
    for number, got in enumerate(simulate(model, steps, folder, power)):
        clock, levels, expected = steps[number]
        if got != expected:
            driven = "".join(str(levels[rail]) for rail in RAILS)
            found.append(f"step {number} (CLK {clock}, rails {driven}): {got} for {expected}")
    return found


# every vector from precharge, with the rails valid before CLK rises
def settled_steps():
    steps = []
    for vector in VECTORS:
        steps += [(0, LOW, PRECHARGED), (0, rails(*vector), PRECHARGED),
                  (1, rails(*vector), evaluated(*vector))]
    return steps + [(0, LOW, PRECHARGED)]


# rails that rise just after CLK, as in a row fed by the row before
def late_steps():
    steps = []
    for vector in VECTORS:
        steps += [(0, LOW, PRECHARGED), (1, LOW, PRECHARGED), (1, rails(*vector), evaluated(*vector))]
    return steps


# design review S3: A, B, CIN = 100 has evaluated, then A falls and A_N rises
# while CLK is still high
def s3_steps():
    return [(0, LOW, PRECHARGED), (0, rails(1, 0, 0), PRECHARGED),
            (1, rails(1, 0, 0), "1001"),
            (1, rails(0, 0, 0), "1101"),
            (0, rails(0, 0, 0), PRECHARGED)]


# the row before precharges, so every rail falls while this row holds
def held_steps():
    steps = []
    for vector in VECTORS:
        steps += [(0, LOW, PRECHARGED), (0, rails(*vector), PRECHARGED),
                  (1, rails(*vector), evaluated(*vector)), (1, LOW, evaluated(*vector))]
    return steps + [(0, LOW, PRECHARGED)]


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
def test_legal_vectors_evaluate_one_hot(tmp_path, latching, power):
    steps = settled_steps()
    assert sum(1 for clock, _, _ in steps if clock) == 8
    assert mismatches(latching, steps, tmp_path, power) == []


def test_rails_rising_after_the_clock_evaluate(tmp_path, latching):
    assert mismatches(latching, late_steps(), tmp_path) == []


def test_s3_input_change_during_evaluation_leaves_both_rails_high(tmp_path, latching):
    assert mismatches(latching, s3_steps(), tmp_path) == []


def test_outputs_hold_when_the_rails_fall(tmp_path, latching):
    assert mismatches(latching, held_steps(), tmp_path) == []


def test_model_holds_state_in_regs(latching):
    text = latching.read_text()
    for pin in OUTPUTS:
        assert f"    reg {pin};\n" in text, text
        assert f"assign {pin} " not in text, text
    assert "    specify\n" not in text, text
    assert "// no specify block, because dynamic cells are not characterised yet" in text, text


# an unknown clock may clear a set rail, but a clear rail stays low
def test_unknown_clock_gives_x_only_where_a_rail_could_move(tmp_path, latching):
    steps = [(0, LOW, PRECHARGED), (0, rails(1, 1, 0), PRECHARGED), (1, rails(1, 1, 0), "0110"),
             ("x", rails(1, 1, 0), "0xx0"), (0, rails(1, 1, 0), PRECHARGED)]
    assert mismatches(latching, steps, tmp_path) == []


# an unknown CIN may set SUM, which stays unknown until precharge, while the
# rails already set stay high
def test_unknown_rail_gives_x_only_on_rails_not_yet_set(tmp_path, latching):
    unknown = {**rails(1, 1, 0), "CIN": "x"}
    steps = [(0, LOW, PRECHARGED), (1, unknown, "x110"), (1, rails(1, 1, 0), "x110"),
             (0, LOW, PRECHARGED), (1, rails(1, 1, 0), "0110"), (1, unknown, "x110"),
             (0, LOW, PRECHARGED)]
    assert mismatches(latching, steps, tmp_path) == []


# planted fault: a combinational model passes every legal vector and fails S3

def test_combinational_model_passes_the_legal_vectors(tmp_path, combinational):
    assert mismatches(combinational, settled_steps(), tmp_path) == []


def test_combinational_model_fails_s3(tmp_path, combinational):
    found = mismatches(combinational, s3_steps(), tmp_path)
    assert len(found) == 1 and found[0].startswith("step 3 ") and " 0101 for 1101" in found[0], found


def test_combinational_model_fails_the_held_outputs(tmp_path, combinational):
    found = mismatches(combinational, held_steps(), tmp_path)
    assert len(found) == 8 and all(" 0000 for " in line for line in found), found


def test_fault_patch_says_it_is_a_test_bug():
    first = COMBINATIONAL.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), first


# characterisation and make in a copy of the project

def rules(*descriptions):
    return subprocess.run(["tclsh", "characterise/rules.tcl", "tt_025C_1v80 ss_100C_1v80", *descriptions],
                          cwd=ROOT, capture_output=True, text=True)


def test_rules_leave_the_dynamic_cell_out():
    result = rules("cells/ilde_ha_1/ilde_ha_1.tcl", str(DESCRIPTION.relative_to(ROOT)))
    assert result.returncode == 0, output(result)
    assert CELL not in result.stdout.replace(f"CHAR_DYNAMIC = {CELL}\n", ""), result.stdout
    assert "build/char/tt_025C_1v80/ilde_ha_1/A.search/results.tcl:" in result.stdout, result.stdout
    assert "CHAR_CELLS = ilde_ha_1\n" in result.stdout, result.stdout


def test_rules_of_static_cells_name_no_dynamic_cell():
    result = rules("cells/ilde_ha_1/ilde_ha_1.tcl")
    assert result.returncode == 0, output(result)
    assert "CHAR_DYNAMIC = \n" in result.stdout, result.stdout


def make_tree(root, cells):
    shutil.copy(ROOT / "Makefile", root)
    shutil.copytree(ROOT / "characterise", root / "characterise")
    shutil.copytree(ROOT / "magic", root / "magic", ignore=shutil.ignore_patterns("__pycache__"))
    (root / "signoff").mkdir()
    listed = ", ".join(f'"{cell}"' for cell in cells)
    (root / "signoff" / "ilde.toml").write_text(f"[library]\ncells = [{listed}]\n")
    for cell in cells:
        (root / "cells" / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / f"{cell}.tcl", root / "cells" / cell)


def make(root, *arguments):
    # an outer make passes its flags and job server down, which must not reach this one
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=root,
                          env=environment, capture_output=True, text=True)


# results of the static cell's characterisation, which make is told not to run
def given(root, *paths):
    options = []
    for path in paths:
        target = root / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("")
        options.append(f"--assume-old={path}")
    return options


LIBERTY = ["build/lib/ilde__tt_025C_1v80.lib", "build/lib/ilde__ss_100C_1v80.lib"]
NOTE = f"note: {CELL} is dynamic and is left out of characterisation and Liberty"


def test_make_liberty_has_no_run_folder_of_the_dynamic_cell(tmp_path):
    make_tree(tmp_path, ["ilde_ha_1", CELL])
    # a dry run needs only the sources to exist
    for cell in ["ilde_ha_1", CELL]:
        for source in [f"cells/{cell}/{cell}.mag"]:
            (tmp_path / source).parent.mkdir(exist_ok=True)
            (tmp_path / source).write_text("")
    result = make(tmp_path, "build/char/rules.mk")
    assert result.returncode == 0, output(result)
    result = make(tmp_path, "-n", "liberty")
    assert result.returncode == 0, output(result)
    commands = result.stdout
    assert "characterise/char.tcl search cells/ilde_ha_1/ilde_ha_1.tcl" in commands, output(result)
    assert "characterise/liberty.tcl library" in commands, output(result)
    assert f"cells/{CELL}" not in commands and f"/{CELL}/" not in commands, output(result)


def test_make_notes_the_dynamic_cell_and_writes_its_model(tmp_path):
    make_tree(tmp_path, ["ilde_ha_1", CELL])
    result = make(tmp_path, "liberty", *given(tmp_path, *LIBERTY))
    assert result.returncode == 0, output(result)
    assert result.stdout.splitlines().count(NOTE) == 1, output(result)
    assert not any((tmp_path / "build" / "char").glob(f"*/{CELL}")), output(result)

    specify = "build/char/tt_025C_1v80/ilde_ha_1/specify.tcl"
    options = given(tmp_path, specify)
    shutil.copy(SPECIFY, tmp_path / specify)
    result = make(tmp_path, "verilog", *options)
    assert result.returncode == 0, output(result)
    models = tmp_path / "build" / "verilog"
    assert sorted(path.name for path in models.iterdir()) == [f"{CELL}.v", "ilde_ha_1.v"], output(result)
    text = (models / f"{CELL}.v").read_text()
    assert text.startswith(f"// generated by characterise/verilog.tcl from cells/{CELL}/{CELL}.tcl; do not edit\n")
    assert "(A => SUM)" in (models / "ilde_ha_1.v").read_text(), output(result)


def test_make_liberty_of_static_cells_prints_no_note(tmp_path):
    make_tree(tmp_path, ["ilde_ha_1"])
    result = make(tmp_path, "liberty", *given(tmp_path, *LIBERTY))
    assert result.returncode == 0, output(result)
    assert "note:" not in result.stdout, output(result)
