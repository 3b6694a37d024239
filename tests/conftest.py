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


# ---------------------------------------------------------------- CI summary
# One row per check (a test function, all its parameters together): items, pass/fail and the
# seconds of every phase (setup, call, teardown) summed over its items, printed at the end of
# the run and written to build/ci-summary.md (make ci-summary shows it).
_PHASES = {}


def pytest_runtest_logreport(report):
    r = _PHASES.setdefault(report.nodeid, {"seconds": 0.0, "failed": False, "skipped": False})
    r["seconds"] += report.duration or 0.0
    xpass = hasattr(report, "wasxfail") and report.passed and report.when == "call"
    xfail = hasattr(report, "wasxfail") and report.skipped
    if (report.failed and not xfail) or xpass:
        r["failed"] = True
    if report.skipped and not xfail:
        r["skipped"] = True


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    from pathlib import Path
    from romux.paths import BUILD
    rows = {}
    for nodeid, r in _PHASES.items():
        c = rows.setdefault(nodeid.split("[")[0], {"items": 0, "failed": 0, "skipped": 0, "seconds": 0.0})
        c["items"] += 1
        c["failed"] += r["failed"]
        c["skipped"] += r["skipped"]
        c["seconds"] += r["seconds"]
    if not rows:
        return
    lines = ["| check | items | result | seconds |", "|---|---|---|---|"]
    for check, c in sorted(rows.items(), key=lambda kv: -kv[1]["seconds"]):
        res = f"FAIL ({c['failed']})" if c["failed"] else ("skipped" if c["skipped"] == c["items"] else "pass")
        lines.append(f"| {check} | {c['items']} | {res} | {c['seconds']:.1f} |")
    text = "\n".join(lines) + "\n"
    BUILD.mkdir(parents=True, exist_ok=True)
    (Path(BUILD) / "ci-summary.md").write_text(text)
    terminalreporter.write_sep("=", "romux checks (build/ci-summary.md)")
    terminalreporter.write(text)
