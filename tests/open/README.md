# Open bars

The checks in this folder state bars of open issues (9, 13) that the library does not meet yet; they are
run by `make open-bars` (not by `make test`, whose CI must stay green to land) and fail until
the cells are laid to them. Nothing here is lowered or skipped: each test reads its bar from
the issue's data (`tech/area.yaml`, `tech/template.yaml` pins, the CDL) and names every cell
that misses it. When a check passes on every cell, it moves back to `tests/`.

| check | bar | cells that miss it (measured) |
|---|---|---|
| test_area.py | STSCL cells within their area bound (issue 9: sclmux2 at most 60 um2); the CMOS cells' bound (issue 8) is met and checked in tests/test_area_table.py | sclmux2 at the issue-9 mismatch sizes (28 sites, 101.6 um2, bound 60 um2: the two 0.5/4 loads in their own wells leave no room; docs/stscl_sizing.md) |
| test_fsmux2_delay.py | issue 13 item 3: romux_fsmux2_2 10 fF delay at typ within 2x of sg13g2_mux2_1 | fsmux2_2 (436 ps against 133 ps: 3.3x; its leakage bar is met and tested in tests/test_leak.py; no size meeting the leakage bar is faster than 2.97x: report/fsmux2_sweep.md) |

test_layout_coverage.py (every CDL cell has a layout) and test_layout_access.py (pins on the 0.48
Metal1 grid with two free Metal2 track crossings) pass on every cell and are back in `tests/`.
