import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# a Tcl bench sourced into tclsh, with the script's error turned into exit status 1
class Bench:
    def __init__(self, path, cases):
        self.path = Path(path)
        self.cases = Path(cases)

    def tcl(self, script):
        program = (f"source {{{self.path}}}\n"
                   f"if {{[catch {{{script}}} result]}} {{ puts stderr \"error: $result\"; exit 1 }}\n"
                   "puts $result\n")
        return subprocess.run(["tclsh"], input=program, cwd=ROOT, capture_output=True, text=True)

    def value(self, script):
        result = self.tcl(script)
        assert result.returncode == 0, result.stderr
        return result.stdout.strip()

    def numbers(self, script):
        return [float(word) for word in self.value(script).split()]

    def fails(self, script, message):
        result = self.tcl(script)
        assert result.returncode == 1, result.stdout + result.stderr
        assert result.stderr.startswith("error: "), result.stderr
        assert message in result.stderr, result.stderr

    def case(self, *parts):
        return "{" + str(self.cases.joinpath(*parts)) + "}"


def near(hand, share=1e-9):
    return pytest.approx(hand, rel=share, abs=0)
