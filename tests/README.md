# Tests

The tests are run from the project root with `$PYTHON_EXE -m pytest`, and `make check` runs them after it has brought build/ up to date. pytest's exit status is the result. A test that reads a built view takes it from build/, and a test that needs a tool, a file or the PDK fails, rather than skips, when it is missing.

## Inputs

tests/cases/ holds the project's own test inputs, in a folder named after the test module that reads them (tests/cases/sta for tests/test_sta.py). Files taken from elsewhere, such as a kit's view or another tool's example, go in tests/fixtures/ with a note of their origin. Where the making of a folder's files is not obvious from its test, a README.md in the folder gives the command and commit that made them.

## Stored tool output

Some cases are the output of ngspice, OpenSTA, OpenROAD or signoff, stored so that a reader can be tested without the tool. Such a file is committed as plain text under a name that ends in .txt (logs/clean.txt, ngspice_ok.txt), whatever the tool called it. The tool's own suffix may stay in front of .txt where it names the format (half.spef.txt). The exception is a file that the code under test opens by a fixed name inside a folder (run_0001.txt, results.tcl, report.json), which keeps that name, and the folder then names the case.

The rule keeps every case visible to git. .gitignore hides *.log, *.spef, *.def, *.raw, *.odb and *.gds wherever a tool writes them, and a case is never added past it with `git add -f`. tests/test_cases.py fails on a file in tests/cases/ or tests/fixtures/ that .gitignore would hide or that ends in .out.

## Expected failures

A row `miss:test:MODULE.NAME` in signoff/pending marks a test that is known to fail, with its reason. The test is then expected to fail, strictly, so that it fails the run once it passes and its row must go. A row that names no test also fails the run.
