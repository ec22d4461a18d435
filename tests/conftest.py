import pytest

COMPARISONS = pytest.StashKey[list]()


def pytest_configure(config):
    config.stash[COMPARISONS] = []


@pytest.fixture
def compared(request):
    """Keeps a hand figure and the simulated one for the summary at the end of the run."""
    rows = request.config.stash[COMPARISONS]
    expected_miss = request.node.get_closest_marker("xfail") is not None

    def record(figure, hand, simulated, unit, tolerance, names=("hand", "simulated")):
        rows.append((request.node.name, figure, hand, simulated, unit, tolerance, names, expected_miss))

    return record


def pytest_terminal_summary(terminalreporter, config):
    rows = config.stash.get(COMPARISONS, [])
    if not rows:
        return
    terminalreporter.section("hand against simulation")
    for test, figure, first, second, unit, tolerance, names, expected_miss in rows:
        note = ", listed miss" if expected_miss else ""
        terminalreporter.write_line(f"{test}: {figure}, {names[0]} {first:.4g} {unit}, {names[1]} {second:.4g} {unit} "
                                    f"(within {tolerance}{note})")
