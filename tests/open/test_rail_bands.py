"""Bar ([spec: rail bands tri-state keeper STSCL]): every laid cell keeps the rail bands (tech/template.yaml
rail_bands: no Metal2..Metal5 or Via1..Via4 within reach of the platform's follow-pin via stack).
Not met: the cells of rail_bands pending (the tri-state family and the keeper cross the VDD line in
Metal2 or Metal3; the STSCL cells and fillers run the bias track VBN1 and their straps in the VSS
bands). tests/test_layout_template.py holds every other cell to the bands."""
from romux import layout as L


def test_every_laid_cell_keeps_the_rail_bands():
    L.build_once()
    facts = L.template_check()
    miss = {c: r["bands"] for c, r in facts.items() if r["bands"]}
    assert not miss, "; ".join(f"{c}: {m[0]}" + (f" (and {len(m) - 1} more)" if len(m) > 1 else "")
                               for c, m in sorted(miss.items()))
