# romux cells

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); one page per laid cell.

| cell | kind | function | page |
|---|---|---|---|
| romux_aoimux2_1 | logic | X = A1 if S else A0 | [romux_aoimux2_1](romux_aoimux2_1.md) |
| romux_aoimux2_2 | logic | X = A1 if S else A0 | [romux_aoimux2_2](romux_aoimux2_2.md) |
| romux_aoimux2_4 | logic | X = A1 if S else A0 | [romux_aoimux2_4](romux_aoimux2_4.md) |
| romux_c2scl | c2scl | X = A | [romux_c2scl](romux_c2scl.md) |
| romux_fsmux2_1 | logic | X = A1 if S else A0 | [romux_fsmux2_1](romux_fsmux2_1.md) |
| romux_fsmux2_2 | logic | X = A1 if S else A0 | [romux_fsmux2_2](romux_fsmux2_2.md) |
| romux_keeper_1 | keeper | keeper | [romux_keeper_1](romux_keeper_1.md) |
| romux_pgtbufn_1 | tristate | X = A | [romux_pgtbufn_1](romux_pgtbufn_1.md) |
| romux_pgtbufn_2 | tristate | X = A | [romux_pgtbufn_2](romux_pgtbufn_2.md) |
| romux_scl2c | scl2c | X = A | [romux_scl2c](romux_scl2c.md) |
| romux_sclbias | bias | bias | [romux_sclbias](romux_sclbias.md) |
| romux_sclmux2 | stscl | X = A1 if S else A0 | [romux_sclmux2](romux_sclmux2.md) |
| romux_sclmux4 | stscl | X = [A0, A1, A2, A3][2*S1 + S0] | [romux_sclmux4](romux_sclmux4.md) |
| romux_tbufn_1 | tristate | X = A | [romux_tbufn_1](romux_tbufn_1.md) |
| romux_tbufn_2 | tristate | X = A | [romux_tbufn_2](romux_tbufn_2.md) |
| romux_tbufn_4 | tristate | X = A | [romux_tbufn_4](romux_tbufn_4.md) |
| romux_tgmux2_1 | logic | X = A1 if S else A0 | [romux_tgmux2_1](romux_tgmux2_1.md) |
| romux_tgmux2_2 | logic | X = A1 if S else A0 | [romux_tgmux2_2](romux_tgmux2_2.md) |
| romux_tgmux2_4 | logic | X = A1 if S else A0 | [romux_tgmux2_4](romux_tgmux2_4.md) |
| romux_tgmux4_1 | logic | X = [A0, A1, A2, A3][2*S1 + S0] | [romux_tgmux4_1](romux_tgmux4_1.md) |
| romux_tgmux4_2 | logic | X = [A0, A1, A2, A3][2*S1 + S0] | [romux_tgmux4_2](romux_tgmux4_2.md) |
| romux_tinvn_1 | tristate | Y = not A | [romux_tinvn_1](romux_tinvn_1.md) |
| romux_tinvn_2 | tristate | Y = not A | [romux_tinvn_2](romux_tinvn_2.md) |
| romux_tinvn_4 | tristate | Y = not A | [romux_tinvn_4](romux_tinvn_4.md) |
