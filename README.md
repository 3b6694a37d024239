# romux

A side-by-side study of 2:1 and 4:1 selection on IHP SG13G2 (sg13_lv devices, 1.2 V),
judged on standby leakage after extraction: transmission-gate, AOI, forced-stack,
tri-state with bus keeper, and subthreshold source-coupled (STSCL) muxes, with the kit's
sg13g2_mux2_1, sg13g2_mux4_1 and sg13g2_ebufn_2 measured beside them.

## Two commands

    make report    # runs the study into report/
    make test      # runs every test

Both create `.venv` (Python 3.11, from `requirements.txt`) when it is missing and first check
that ngspice 45, klayout, magic and openroad are on PATH and that `$PDK_ROOT/ihp-sg13g2`
exists (PDK_ROOT defaults to /opt/pdk); anything missing stops the run with one line naming
it and how to get it. Benches set `PDK=ihp-sg13g2` themselves (the machine default may name
another kit) and run beside a copy of the kit's `libs.tech/ngspice/.spiceinit`.

Smaller verbs: `make netlists`, `make truth`, `make leak` (typ and slow), `make leak125`
(tt, ss, ff at 1.20 V 125 C), `make check`, `make help`.
One cell at a glance: `.venv/bin/python -m romux.bench romux_tgmux2_1 A0=0 A1=1 S=1 --corner slow`.

## Tree

| path | what |
|---|---|
| `cells/<family>/<family>.yaml` | one record per cell family: pins in order with their direction, the logic function, the drive table and the schematic as device lines, each with its sizing reason. The CDL (LVS reference) and the ngspice netlist are generated from it (`build/cdl/romux.cdl`, `romux.spice`), never from layout. Layout generators sit beside it. |
| `tech/` | data every generator, bench and check reads: corners (`corners.yaml`), STSCL operating point (`stscl.yaml`), the double-height layout template with the kit rule values it answers to (`template.yaml`, picture in `docs/template.png`) |
| `layout/` | KLayout Ruby generator library (`lib/romux_layout.rb`), `build.rb` (library GDS), `arrays.rb` (abutment array for DRC), `xor.rb`, `nets.rb` (same-named labels are one metal net), `png.rb`, `template_png.rb` |
| `checks/` | romux's own KLayout deck (`romux.lvs`) and `damage.rb` (planted faults) |
| `romux/` | Python drivers: metadata, ngspice runner, benches, checks, report |
| `tests/` | pytest; `tests/cases/` holds test inputs the project writes, `tests/fixtures/` kit-derived ones |
| `build/` | everything generated (ignored by git) |
| `report/` | the short committed report |

## Cells

| cell | function | pins |
|---|---|---|
| romux_tgmux2_{1,2,4} | X = S ? A1 : A0, transmission gates | A0 A1 S X VDD VSS |
| romux_tgmux4_{1,2} | X = A[S1S0], two-level TG tree | A0 A1 A2 A3 S0 S1 X VDD VSS |
| romux_aoimux2_{1,2,4} | X = S ? A1 : A0, AOI22 + inverter | A0 A1 S X VDD VSS |
| romux_fsmux2_{1,2} | X = S ? A1 : A0, forced stacks (every device split in two) | A0 A1 S X VDD VSS |
| romux_tinvn_{1,2,4} | Y = !A when TE_B=0, else Z | A TE_B Y VDD VSS |
| romux_tbufn_{1,2,4} | X = A when TE_B=0, else Z | A TE_B X VDD VSS |
| romux_keeper_1 | bus keeper | Z VDD VSS |
| romux_sclmux2 | STSCL X = S ? A1 : A0 | A0_P A0_N A1_P A1_N S_P S_N X_P X_N VBN1 VBN2 VBP VDD VSS |
| romux_sclmux4 | STSCL X = A[S1S0] | A0_P .. A3_N S0_P S0_N S1_P S1_N X_P X_N VBN1 VBN2 VBP VDD VSS |
| romux_sclbias | bias: IREF (reference current in), VSW (= VDD - V_SW), SLEEP (high = standby) -> VBN1 VBN2 VBP | IREF VSW SLEEP VBN1 VBN2 VBP VDD VSS |
| romux_c2scl | CMOS A -> STSCL X | A X_P X_N VBN1 VBN2 VBP VDD VSS |
| romux_scl2c | STSCL A -> CMOS X; SLEEP high forces X=0 while the tails are off | A_P A_N SLEEP X VBN1 VBN2 VDD VSS |

The STSCL operating point (tail current, swing) is in `tech/stscl.yaml`; the corners in
`tech/corners.yaml` (typ: mos_tt 1.20 V 25 C; slow: mos_ss 1.08 V 125 C).

## The study (`make report`)

`report/README.md` ranks every rival by worst-state standby leakage (ff at 125 C, the case a
standby budget must hold) with typ, slow and 125 C figures, wake-up time and energy, delay
at 10 fF / 100 ps and an area estimate beside it; the kit cells sit in the same table.
Per-state currents are in `report/leakage_states.md`. Benches:

- `romux/truth.py`: full truth tables (typ, slow); tri-state outputs proven high-impedance
  against a 1 MOhm weak source; STSCL cells biased by `romux_sclbias`; keeper hold transient.
- `romux/leak.py`: standby current of every input state of every cell, one ngspice session
  per corner (the session loads 8 small circuits in turn and solves each from scratch).
- `romux/dynamic.py`: delay and wake-up (STSCL from SLEEP falling, tri-state from TE_B falling).
- `romux/stscl.py` (`make stscl`, part of `make report`): the STSCL design study into
  `build/stscl/*.csv` and `report/stscl.md`: drain-tied load sweep and n_p fit, operating
  point, bias loop over 15 PVT corners, DC transfer and butterfly noise margin, speed against
  tail current, converters, 200-run mismatch Monte Carlo. `tech/stscl.yaml` holds the
  operating point (V_SW is single-ended: output low = VDD - V_SW), the study settings and the
  proof tolerances.

Only the markdown and small PNGs of `report/` are committed; raw data stays in `build/`.

## Layout chain

Every romux cell is double height (site `romux_dh`, 0.48 x 7.56 um; VSS on both outer Metal1
rails, VDD in the middle; taps in every cell, so no tap cell). Generators are
`cells/<family>/<family>.rb`, one per family with drive as a parameter, run by KLayout
(`klayout -zz -r`) through `romux/layout.py`. Laid so far: romux_tgmux2_{1,2,4},
romux_tbufn_1, romux_sclmux2, romux_sclmux4, romux_c2scl, romux_scl2c, romux_fill_{1,2,4},
the STSCL fillers romux_fill_scl_{2,4} (bias tracks, no VDD well) (plus whatever
`make cells` lists). `make areas` writes build/layout/areas.md (sites and area of every laid
cell beside the template's `area_bounds`).

    make cells          # GDS into build/gds/ (never committed)
    make drc            # one kit DRC run (--no_density) over every cell, every pair abutted
                        # in R0/MX/MY and a filled double row
    make lvs            # kit LVS, deep mode, against build/cdl/romux.cdl; verdict read from the log
    make xor            # Activ/GatPoly/Metal1 XOR against every kit cell: no equal cell allowed
    make nets           # each Metal2 label name is one net by metal alone
    make deck           # romux's own deck on the rule cases, every laid cell and the array
    make png            # build/png/
    make drc-romux_tgmux2_1, make lvs-romux_sclmux2, make deck-romux_sclmux2, make png-<cell>

STSCL layout: each drain-tied load is a thin well (`Cell#thin_load`: one horizontal PMOS,
the ntap beside its drain, tied to it by Metal1, so LVS sees the bulk on the drain net); the
X_N load sits in the upper half over the tail, the X_P load in the lower half, NW.b1 apart
vertically and `load_keepout` from both side edges. The NMOS tree is split over both halves;
nets joining the halves go on Metal3 (Via2 at both ends). Every W/L comes from the family's
yaml: a tail too tall to sit under its load moves beside it, and a longer one widens the cell.
Sites / area (`make areas`): romux_sclmux2 16 / 58.1 um2 (bound 60, template `area_bounds`),
romux_sclmux4 37 / 134.3, romux_c2scl 20 / 72.6, romux_scl2c 24 / 87.1, romux_sclbias 48 / 174.2 um2. c2scl's complement inverter and scl2c's mirrors and
inverters sit in a VDD well that matches the CMOS band (c2scl: a band at its left edge; scl2c:
the lower half, stopping above the ntap). The bias tracks VBN1/VBN2/VBP run full width on
Metal2 in both halves and are joined by Metal3 straps. Fault tags for planted-fault tests:
`tie:MLx`, `tail:MTx`, `bias:<net>:left|right`, `strap:<net>`; `layout/faults.rb` draws many
omit-variants as `<cell>__<label>` top cells in one GDS (`make scl-faults`).

STSCL row (`romux/scl_row.py`, `layout/scl_row.rb`, `make scl-row`; the rows also sit in the
library's DRC array, so the one library DRC run judges them): the cells of `ROW`
abutted in R0, in MX and with `romux_fill_scl_2` after the first, each instance's pins labelled
`I<k>_<pin>`; kit DRC (one run), kit LVS against `row_cdl()` (written from the cell list:
only rails and bias tracks shared), romux's deck; and the chain c2scl -> sclmux2 -> sclmux4 ->
scl2c with sclbias (`chain_spice()`) in ngspice at typ and slow, woken from SLEEP.

romux's own deck (`checks/romux.lvs`, KLayout LVS-mode Ruby, flat extraction as the kit's
LVS derives devices, rule numbers and IDs from `tech/template.yaml` `romux_deck:`):
**NW.b1** (a drain-tied load well at least 1.8 um from any well on another net; the kit DRC
joins source and drain and misses it), **RX.LW1** (a load well holds exactly one PMOS),
**RX.BT1** (bias tracks run each bias cell's full width and continue across abutments),
**RX.TS1** (tail-stack series count equals the CDL's). Each rule has a must-pass and a
must-fail layout drawn by `tests/cases/deck_cases.rb`. `python -m romux.deck LIB.gds` checks
any library.
