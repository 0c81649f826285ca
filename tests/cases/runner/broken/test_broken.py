from harness import test

raise ImportError("no such module")
