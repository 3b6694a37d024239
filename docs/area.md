# Laid cells and their area

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/area.py (`make area`) from the library GDS (`make cells`); do not edit. Area from each cell's prBoundary (sites x 7.56 um); kit area from the kit LEF's SIZE; counterparts and bounds from `tech/area.yaml` (bound = ratio x scale x kit area, ratio 1.3 unless stated, or a fixed bound in um2).

| cell | sites | area um2 | kit counterpart | kit area um2 | ratio | bound um2 | within |
|---|---|---|---|---|---|---|---|
| romux_aoimux2_1 | 7 | 25.40 | sg13g2_mux2_1 | 18.14 | 1.40 | 23.59 | **no** |
| romux_aoimux2_2 | 7 | 25.40 | sg13g2_mux2_2 | 19.96 | 1.27 | 25.95 | yes |
| romux_aoimux2_4 | 9 | 32.66 | sg13g2_mux2_2 | 19.96 | 1.64 | 38.92 | yes |
| romux_c2scl | 26 | 94.35 | - | - | - | - | - |
| romux_fill_1 | 1 | 3.63 | - | - | - | - | - |
| romux_fill_2 | 2 | 7.26 | - | - | - | - | - |
| romux_fill_4 | 4 | 14.52 | - | - | - | - | - |
| romux_fill_scl_2 | 2 | 7.26 | - | - | - | - | - |
| romux_fill_scl_4 | 4 | 14.52 | - | - | - | - | - |
| romux_fsmux2_1 | 9 | 32.66 | sg13g2_mux2_1 | 18.14 | 1.80 | 36.29 | yes |
| romux_fsmux2_2 | 9 | 32.66 | sg13g2_mux2_2 | 19.96 | 1.64 | 39.92 | yes |
| romux_keeper_1 | 3 | 10.89 | sg13g2_sighold | 9.07 | 1.20 | 11.79 | yes |
| romux_pgtbufn_1 | 16 | 58.06 | sg13g2_ebufn_2 | 18.14 | 3.20 | 63.50 | yes |
| romux_pgtbufn_2 | 16 | 58.06 | sg13g2_ebufn_2 | 18.14 | 3.20 | 63.50 | yes |
| romux_scl2c | 24 | 87.09 | - | - | - | - | - |
| romux_sclbias | 70 | 254.02 | - | - | - | - | - |
| romux_sclmux2 | 28 | 101.61 | - | - | - | 60.00 | **no** |
| romux_sclmux4 | 43 | 156.04 | - | - | - | - | - |
| romux_tbufn_1 | 6 | 21.77 | sg13g2_ebufn_2 | 18.14 | 1.20 | 23.59 | yes |
| romux_tbufn_2 | 6 | 21.77 | sg13g2_ebufn_2 | 18.14 | 1.20 | 23.59 | yes |
| romux_tbufn_4 | 9 | 32.66 | sg13g2_ebufn_4 | 27.22 | 1.20 | 35.38 | yes |
| romux_tgmux2_1 | 7 | 25.40 | sg13g2_mux2_1 | 18.14 | 1.40 | 23.59 | **no** |
| romux_tgmux2_2 | 7 | 25.40 | sg13g2_mux2_2 | 19.96 | 1.27 | 25.95 | yes |
| romux_tgmux2_4 | 10 | 36.29 | sg13g2_mux2_2 | 19.96 | 1.82 | 38.92 | yes |
| romux_tgmux4_1 | 13 | 47.17 | sg13g2_mux4_1 | 38.10 | 1.24 | 49.53 | yes |
| romux_tgmux4_2 | 13 | 47.17 | sg13g2_mux4_1 | 38.10 | 1.24 | 59.44 | yes |
| romux_tinvn_1 | 5 | 18.14 | sg13g2_einvn_2 | 16.33 | 1.11 | 21.23 | yes |
| romux_tinvn_2 | 5 | 18.14 | sg13g2_einvn_2 | 16.33 | 1.11 | 21.23 | yes |
| romux_tinvn_4 | 8 | 29.03 | sg13g2_einvn_4 | 23.59 | 1.23 | 30.66 | yes |

Not laid yet (0): none.

## STSCL cells beside the reference cell pitch

Reference: Design of a standard cell library in STSCL technology (diploma thesis), section 9: cells on a 7.42 um vertical pitch. romux STSCL cells are 7.56 um tall (1.02x that pitch): two rows of the double-height template, with the bias tracks on Metal2 joined by abutment as the reference's bias rails are.

| cell | sites | width um | height um | reference pitch um | height / pitch | area um2 |
|---|---|---|---|---|---|---|
| romux_c2scl | 26 | 12.48 | 7.56 | 7.42 | 1.02 | 94.35 |
| romux_scl2c | 24 | 11.52 | 7.56 | 7.42 | 1.02 | 87.09 |
| romux_sclbias | 70 | 33.60 | 7.56 | 7.42 | 1.02 | 254.02 |
| romux_sclmux2 | 28 | 13.44 | 7.56 | 7.42 | 1.02 | 101.61 |
| romux_sclmux4 | 43 | 20.64 | 7.56 | 7.42 | 1.02 | 156.04 |
