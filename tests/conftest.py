from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MISS = "miss:test:"


def pytest_addoption(parser):
    parser.addoption("--pending", default=str(ROOT / "signoff" / "pending"),
                     help="pending list whose miss:test: rows mark expected failures "
                          "(default signoff/pending)")


def read_pending(path):
    listed = {}
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise pytest.UsageError(f"cannot read the pending list {path}: {error}")
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise pytest.UsageError(f"{path}:{number}: row without a reason: {line.strip()}")
        key, reason = fields
        if key.startswith(MISS):
            listed[key[len(MISS):]] = reason.strip()
    return listed


def test_name(item):
    module = item.path.stem.removeprefix("test_")
    name = item.name.removeprefix("test_")
    return f"{module}.{name}"


class StaleRows(pytest.Item):
    def __init__(self, rows, **kwargs):
        super().__init__(**kwargs)
        self.rows = rows

    def runtest(self):
        raise AssertionError("; ".join(
            f"the row {MISS}{name} names no test and must be removed" for name in self.rows))

    def repr_failure(self, excinfo):
        return str(excinfo.value)

    def reportinfo(self):
        return self.path, None, "pending rows"


def pytest_configure(config):
    config.stash[LISTED] = read_pending(config.getoption("pending"))


LISTED = pytest.StashKey[dict]()


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    listed = config.stash[LISTED]
    found = set()
    modules = set()
    for item in items:
        name = test_name(item)
        found.add(name)
        modules.add(name.split(".", 1)[0])
        if name in listed:
            # strict, so a listed test that passes fails the run until its row goes
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {listed[name]}", strict=True))

    # a row hides nothing when its test is gone, so it fails like a passing listed test
    whole = config.args_source == pytest.Config.ArgsSource.TESTPATHS
    selected = not config.option.keyword and not config.option.markexpr
    stale = sorted(name for name in set(listed) - found
                   if selected and (whole or name.split(".", 1)[0] in modules))
    if stale:
        items.append(StaleRows.from_parent(session, name="pending", rows=stale))
