import pytest

from romux import truth, leak


def pytest_sessionstart(session):
    """The controlling process starts every run from fresh simulations."""
    if not hasattr(session.config, "workerinput"):
        truth.clear_cache()
        leak.clear_cache()


@pytest.fixture(scope="session")
def truth_results():
    """Truth-table results per corner; simulated once per run, shared by all xdist workers."""
    from concurrent.futures import ThreadPoolExecutor
    corners = ("typ", "slow")
    with ThreadPoolExecutor(len(corners)) as ex:
        return dict(zip(corners, ex.map(truth.results, corners)))
