"""Small assertions shared by the tests in tests/ (not a test file: tests/run.py runs test_*.py)."""


def raises(exc, fn, *args):
    """fn(*args) must raise exc; returns its message."""
    try:
        fn(*args)
    except exc as e:
        return str(e)
    raise AssertionError(f"{fn.__name__} did not raise {exc.__name__}")


def close(got, want, tol, what):
    """got must lie within tol of want; what names the figure in the message."""
    assert abs(got - want) <= tol, f"{what}: {got!r}, expected {want!r} within {tol!r}"
