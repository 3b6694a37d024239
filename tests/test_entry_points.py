"""A wrong kit stops every entry point with one line naming it ([spec: ci bad input named]): each make verb, each
`python -m romux.<module>`, the scripts and .ci/run, given PDK=nokit (a kit name this machine
does not have) or a PDK_ROOT that holds no ihp-sg13g2. make stops while it reads the Makefile
(romux.paths.kit_error), `python -m romux.<module>` on importing romux, before either does any
work; make runs with -n, so a check that failed to stop would still run nothing."""
import os
import re
import subprocess
import sys

import pytest

from romux.paths import ROOT, kit_error

SAMPLE = "romux_tgmux2_1"      # the stem of a pattern verb (lvs-%, char-%, ...)


def make_verbs() -> list[str]:
    """Every rule target of the Makefile and mk/*.mk, pattern verbs with a sample stem."""
    out = set()
    for f in [ROOT / "Makefile", *sorted((ROOT / "mk").glob("*.mk"))]:
        for m in re.finditer(r"(?m)^([a-z][\w%-]*)\s*:(?!=)", f.read_text()):
            out.add(m.group(1).replace("%", SAMPLE))
    return sorted(out)


def modules() -> list[str]:
    """Every romux module that runs as `python -m`."""
    out = []
    for p in sorted((ROOT / "romux").rglob("*.py")):
        if "__main__" in p.read_text():
            mod = ".".join(p.relative_to(ROOT).with_suffix("").parts)
            out.append(mod.removesuffix(".__main__").removesuffix(".__init__"))
    return sorted(set(out))


def _bad_envs(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir(exist_ok=True)
    # as a user's shell has it: no kit variables, and none of a calling make's (under make test,
    # MAKEFLAGS would make the sub-make print its directory)
    drop = ("PDK", "PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")
    base = {k: v for k, v in os.environ.items() if k not in drop}
    return {"nokit": (dict(base, PDK="nokit"), "PDK=nokit"),
            "no ihp-sg13g2": (dict(base, PDK_ROOT=str(empty)), f"PDK_ROOT={empty}")}


def _stops(cmd, tmp_path):
    for case, (env, name) in _bad_envs(tmp_path).items():
        p = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
        lines = [s for s in (p.stdout + p.stderr).splitlines() if s.strip()]
        assert p.returncode != 0, f"{cmd} with {case}: exit status 0"
        assert len(lines) == 1 and name in lines[0] and "romux:" in lines[0], (cmd, case, lines)


@pytest.mark.parametrize("verb", make_verbs())
def test_make_verb_stops_on_a_wrong_kit(verb, tmp_path):
    _stops(["make", "-n", verb], tmp_path)


@pytest.mark.parametrize("module", modules())
def test_module_stops_on_a_wrong_kit(module, tmp_path):
    _stops([sys.executable, "-m", module, "--help"], tmp_path)


@pytest.mark.parametrize("script", sorted(p.name for p in (ROOT / "scripts").glob("*.py")))
def test_script_stops_on_a_wrong_kit(script, tmp_path):
    _stops([sys.executable, str(ROOT / "scripts" / script)], tmp_path)


def test_ci_checks_the_kit_first():
    """.ci/run's first make call is the kit check (which make verbs above prove stops)."""
    calls = re.findall(r"(?m)^[^#\n]*\bmake\b[^\n]*", (ROOT / ".ci" / "run").read_text())
    assert calls and calls[0].split("||")[0].split() == ["make", "-s", "kit-check"], calls[:2]


def test_the_right_kit_and_another_kit_of_this_machine_pass(tmp_path):
    """ihp-sg13g2 passes; PDK naming another kit that is installed (the machine's default may)
    passes too: romux sets PDK=ihp-sg13g2 for its own runs."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    assert kit_error({"PDK_ROOT": root, "PDK": "ihp-sg13g2"}) is None
    assert kit_error({"PDK_ROOT": root}) is None
    other = tmp_path / "pdk"
    (other / "ihp-sg13g2").mkdir(parents=True)
    (other / "otherkit").mkdir()
    assert kit_error({"PDK_ROOT": str(other), "PDK": "otherkit"}) is None
    assert "PDK=nokit" in kit_error({"PDK_ROOT": str(other), "PDK": "nokit"})
