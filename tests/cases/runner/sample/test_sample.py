def test_works():
    pass


def test_plain_broken():
    assert False, "wrong answer"


def test_crashes():
    return {}["key"]


def test_exits():
    raise SystemExit(0)


def test_listed_broken():
    assert False, "still broken"


def test_listed_fixed():
    pass
