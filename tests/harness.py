TESTS = []


def add(module, name, function):
    prefix = module.rsplit(".", 1)[-1].removeprefix("test_")
    TESTS.append((f"{prefix}.{name}", function))


def test(function):
    add(function.__module__, function.__name__, function)
    return function
