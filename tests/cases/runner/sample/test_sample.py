from harness import test


@test
def works():
    pass


@test
def plain_broken():
    assert False, "wrong answer"


@test
def crashes():
    return {}["key"]


@test
def listed_broken():
    assert False, "still broken"


@test
def listed_fixed():
    pass
