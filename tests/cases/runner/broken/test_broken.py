raise ImportError("no such module")
