# Open bars

Each test here states a bar the library does not meet yet, one test a bar, reading its bar from
the data that sets it (`tech/area.yaml`, `tech/stscl.yaml`, `romux.checks`, `romux.postlayout`)
and failing with its measured figure and the cells that miss it. Nothing here is lowered or
skipped.

They run in `make test`, in the same pytest session as every other test (so they share its
simulations), and `make open-bars` runs them alone. Their failures do not fail CI: each is the
proof named by a row of `tech/spec.yaml`, and that row stays on the list of unmet figures that
`make unmet` prints (CI prints it at the end of every run) with the failure's figure. What does
fail CI (`romux.unmet --gate`): an open bar that passes (it moves into `tests/` and its row off
the list), an open bar that fails by anything but its assertion (a bar must measure, not crash),
and an open bar that no row of `tech/spec.yaml` names.

| test | bar | spec row | what misses |
|---|---|---|---|
| test_area_cmos.py | the CMOS cells relaid within the rail bands within their area bound (`tech/area.yaml` over_bound) | bar area relaid mux2 | romux_tgmux2_1 and romux_aoimux2_1 at 7 sites: no 6-site arrangement found whose VDD-line crossings (GatPoly only) pass no PMOS they do not gate |
| test_area.py | every laid STSCL cell within its area bound (`tech/area.yaml`: romux_sclmux2 at most 60 um2) | bar area sclmux2 | romux_sclmux2 at its mismatch sizes: its two 0.5/4 loads in their own wells leave no room under the bound (docs/stscl_sizing.md) |
| test_fsmux2_delay.py | romux_fsmux2_2's 10 fF delay at typ within 2x of sg13g2_mux2_1's, both extracted | bar forced-stack delay | no size meeting the leakage bar is within 2x (report/fsmux2_sweep.md) |
| test_stscl_swing.py | the STSCL truth table (swing at least 0.8 V_SW, CMOS outputs within 10 % of the rails) at every bench corner: tech/corners.yaml and the 15 PVT corners | bar STSCL swing every corner | romux_sclmux4's swing and romux_scl2c's output at ff125 |

The measured figures are not typed here: each CI run prints them in its list of unmet figures
(`make unmet`, `build/unmet.md`), from the failing assertion of that run.
