import pytest
import yaml

from romux import truth, leak
from romux import layout as L
from romux.paths import ROOT, TECH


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


# ---------------------------------------------------------------- layout template checks
TEMPLATE_CHECKS = ["boundary", "rails", "edges", "bias_band"]   # layout/template_check.rb


@pytest.fixture(scope="session")
def facts():
    L.build_once()
    return L.template_check()


def passing_pin(facts):
    """A laid cell clean on every check with a pin on the x grid and enough Metal2 access: the
    planted faults start from it, so each one flips a pass into a fail."""
    need = yaml.safe_load((TECH / "template.yaml").read_text())["pins"]["min_access"]
    for c in L.laid_cells():
        f = facts[c]
        if any(f[k] for k in TEMPLATE_CHECKS):
            continue
        for net, p in f["pins"].items():
            if p.get("on_grid") and len(p.get("access", [])) >= need:
                return c, net
    pytest.fail("no laid cell has a clean pin to plant the faults on")


@pytest.fixture(scope="session")
def planted(facts, tmp_path_factory):
    cell, pin = passing_pin(facts)
    out = tmp_path_factory.mktemp("template") / "cases.gds"
    L.klayout(ROOT / "tests" / "cases" / "template_cases.rb", input=L.LIB, cell=cell, pin=pin, out=out)
    return cell, pin, L.template_check(out)
