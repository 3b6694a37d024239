"""Datasheets: one page per laid cell with every section, an index listing every cell, and a
cell without layout listed as "not laid" (planted by hiding one laid cell)."""
import pytest

from romux import cells as C
from romux import datasheet as D
from romux import layout as L
from romux import characterize as K

LAID = [c for c in L.laid_cells() if not c.startswith("romux_fill")]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    L.build_once()
    K.results_all()            # shared characterization (build/char/)
    d = tmp_path_factory.mktemp("ds")
    D.write(docs=d / "docs", pdf=d / "pdf")
    return d


@pytest.mark.parametrize("cell", LAID)
def test_page(written, cell):
    md = (written / "docs" / f"{cell}.md").read_text()
    for sec in ("**Function:**", "**Size:**", "## Pins", "## Standby leakage per input state", f"({cell}.png)"):
        assert sec in md, (cell, sec)
    c = C.get(cell)
    if c.kind in K.CMOS_KINDS and c.kind != "keeper":
        assert "## Timing at typ" in md and "fF" in md
    if c.kind == "stscl":
        assert "## STSCL operating point" in md
    assert (written / "pdf" / f"{cell}.pdf").stat().st_size > 1000
    assert (written / "docs" / f"{cell}.png").exists()


def test_index_lists_every_cell(written):
    idx = (written / "docs" / "README.md").read_text()
    for c in C.romux_cells():
        assert f"| {c.name} |" in idx
        if c.name not in LAID:
            assert f"| {c.name} | {c.kind} |" in idx and idx.split(f"| {c.name} |")[1].split("\n")[0].endswith("not laid |")


def test_planted_unlaid_cell_is_listed_not_laid(tmp_path, monkeypatch):
    hidden = LAID[0]
    L.build_once()
    monkeypatch.setattr(D, "_laid", lambda: set(L.laid_cells()) - {hidden})
    D.write(docs=tmp_path / "docs", pdf=tmp_path / "pdf")
    line = [l for l in (tmp_path / "docs" / "README.md").read_text().splitlines() if l.startswith(f"| {hidden} |")][0]
    assert line.endswith("not laid |") and not (tmp_path / "docs" / f"{hidden}.md").exists()
