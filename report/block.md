# Routed block: muxblock

Run: `make report` at commit 396f61b3ec8c.

Written by romux/block.py (`make block-report`, part of `make report`) from `make block` (romux/block.py, blocks/muxblock/): yosys on the kit and romux typ Liberty, OpenROAD on CoreSite rows with romux_dh as an additional site, Metal1 follow-pins and TopMetal1 stripes, KLayout merge, kit DRC and LVS on the merged GDS.

| figure | value |
|---|---|
| core area | 15807 um2 |
| utilization | 39.505 % |
| routing violations | 0 |
| kit DRC (--no_density) | 0 violations |
| kit LVS | match |
| romux cells on a VDD follow-pin | 0 |
| STSCL row (5 cells, abutted) | 0 placement faults, romux deck 0 violations (RX.BT1 bias continuous) |
| worst slack (5 ns clock, typ, OpenRCX parasitics) | 3.145 ns |
| total leakage (kit + romux typ Liberty) | 48.20 nW |
| run time, synthesis to signed-off GDS | 151 s on 8 cores |

## Cells per master

| master | count |
|---|---|
| romux_aoimux2_1 | 1 |
| romux_aoimux2_2 | 1 |
| romux_aoimux2_4 | 1 |
| romux_c2scl | 1 |
| romux_fsmux2_1 | 1 |
| romux_fsmux2_2 | 1 |
| romux_keeper_1 | 1 |
| romux_pgtbufn_1 | 1 |
| romux_pgtbufn_2 | 1 |
| romux_scl2c | 1 |
| romux_sclbias | 1 |
| romux_sclmux2 | 1 |
| romux_sclmux4 | 1 |
| romux_tbufn_1 | 1 |
| romux_tbufn_2 | 1 |
| romux_tbufn_4 | 1 |
| romux_tgmux2_1 | 41 |
| romux_tgmux2_2 | 1 |
| romux_tgmux2_4 | 1 |
| romux_tgmux4_1 | 1 |
| romux_tgmux4_2 | 1 |
| romux_tinvn_1 | 1 |
| romux_tinvn_2 | 1 |
| romux_tinvn_4 | 1 |
| module | 1 |
| sg13g2_dfrbpq_1 | 56 |
| sg13g2_inv_1 | 35 |
| sg13g2_nand2_1 | 4 |
| sg13g2_nand3_1 | 4 |
| sg13g2_nor2_1 | 1 |
| sg13g2_nor2b_1 | 1 |
| sg13g2_nor3_1 | 3 |
| sg13g2_tiehi | 8 |
| sg13g2_tielo | 7 |
| sg13g2_xnor2_1 | 8 |
| sg13g2_xor2_1 | 6 |

![routed block](block.png)
