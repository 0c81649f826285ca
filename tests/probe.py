import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "tests" / "characterise_probe.tcl"
FAILURE = re.compile(r"error: (?P<message>.*)\ncode: (?P<code>.*)\nraised in: (?P<raised>.*)\n\Z", re.S)


def output(result):
    return " | ".join((result.stdout + result.stderr).strip().splitlines()[-15:]) or "no output"


# characterise_probe.tcl loads char.tcl; a prefix can source more on top
class Probe:
    def __init__(self, prefix=""):
        self.prefix = prefix

    def run(self, script):
        return subprocess.run(["tclsh", str(PROBE), f"{self.prefix}{script}"], cwd=ROOT,
                              capture_output=True, text=True)

    def value(self, script):
        result = self.run(script)
        assert result.returncode == 0, output(result)
        return result.stdout.strip()

    def fails(self, script, procedure, message):
        result = self.run(script)
        assert result.returncode == 1, output(result)
        found = FAILURE.search(result.stderr)
        assert found, output(result)

        # an error command in the product, not a Tcl fault in it or in the script
        assert found["code"] == "NONE", output(result)
        assert found["raised"].split("::")[-1] == procedure, output(result)
        assert message in found["message"], output(result)
