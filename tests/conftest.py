import pytest
import yaml

from romux import truth
from romux import layout as L
from romux.paths import ROOT, TECH


def pytest_sessionstart(session):
    """The controlling process starts every run from fresh simulations. Leakage results need no
    clearing: build/leak/ is keyed by decks, netlists and code (romux/simcache.py), so a stored
    result is only ever reused for exactly the inputs it was computed from."""
    if not hasattr(session.config, "workerinput"):
        truth.clear_cache()


@pytest.fixture(scope="session")
def truth_results():
    """Truth-table results per corner; simulated once per run, shared by all xdist workers."""
    from concurrent.futures import ThreadPoolExecutor
    corners = ("typ", "slow")
    with ThreadPoolExecutor(len(corners)) as ex:
        return dict(zip(corners, ex.map(truth.results, corners)))


# ---------------------------------------------------------------- layout template checks
TEMPLATE_CHECKS = ["boundary", "rails", "edges", "bias_band", "bands", "ties"]   # layout/template_check.rb


@pytest.fixture(scope="session")
def facts():
    L.build_once()
    return L.template_check()


def passing_pin(facts):
    """A laid CMOS cell clean on every check with a pin on the x grid and enough Metal2 access: the
    planted faults start from it, so each one flips a pass into a fail."""
    need = yaml.safe_load((TECH / "template.yaml").read_text())["pins"]["min_access"]
    bias = set(L.bias_cells())
    for c in [c for c in L.laid_cells() if c not in bias]:     # a CMOS cell: the bias-band case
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


# ---------------------------------------------------------------- CI summary
# One row per check (a test function, all its parameters together): items, pass/fail and the
# seconds of every phase (setup, call, teardown) summed over its items, printed at the end of
# the run and written to build/ci-summary.md (make ci-summary shows it).
_PHASES = {}


def pytest_runtest_logreport(report):
    """Nothing is skipped in this suite: a skipped item counts as a failure (romux.unmet --gate
    fails the run on it too)."""
    r = _PHASES.setdefault(report.nodeid, {"seconds": 0.0, "failed": False})
    r["seconds"] += report.duration or 0.0
    if report.failed or report.skipped:
        r["failed"] = True


def _damage_classes(phases: dict) -> list[str]:
    """One row per damage class (the `damage ...` rows of tech/spec.yaml): its planted faults'
    tests in this run, caught or not; a class none of whose tests ran says so."""
    from romux import unmet
    lines = ["| damage class | planted faults (tests) | caught |", "|---|---|---|"]
    for r in unmet.load():
        if not r["id"].startswith("damage "):
            continue
        hit = [i for sel in r["tests"] for i in unmet.matches(sel, phases)]
        bad = [i for i in hit if phases[i]["failed"]]
        res = "not run" if not hit else f"FAIL ({len(bad)} of {len(hit)})" if bad else f"all {len(hit)}"
        lines.append(f"| {r['id'][7:]}: {r['what']} | {len(hit)} | {res} |")
    return lines


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    from pathlib import Path
    from romux.paths import BUILD
    rows = {}
    for nodeid, r in _PHASES.items():
        c = rows.setdefault(nodeid.split("[")[0], {"items": 0, "failed": 0, "seconds": 0.0})
        c["items"] += 1
        c["failed"] += r["failed"]
        c["seconds"] += r["seconds"]
    if not rows:
        return
    lines = ["| check | items | result | seconds |", "|---|---|---|---|"]
    for check, c in sorted(rows.items(), key=lambda kv: -kv[1]["seconds"]):
        res = ("pass" if not c["failed"] else f"open bar, unmet ({c['failed']})"
               if check.startswith("tests/open/") else f"FAIL ({c['failed']})")
        lines.append(f"| {check} | {c['items']} | {res} | {c['seconds']:.1f} |")
    lines += ["", *_damage_classes(_PHASES)]
    text = "\n".join(lines) + "\n"
    BUILD.mkdir(parents=True, exist_ok=True)
    (Path(BUILD) / "ci-summary.md").write_text(text)
    terminalreporter.write_sep("=", "romux checks (build/ci-summary.md)")
    terminalreporter.write(text)
