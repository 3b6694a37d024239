# romux_c2scl

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A

**Size:** 12.48 x 7.56 um = 94.35 um^2, 26 sites of romux_dh

![romux_c2scl](romux_c2scl.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A | input |  |  |
| X_P | output |  |  |
| X_N | output |  |  |
| VBN1 | bias |  |  |
| VBN2 | bias |  |  |
| VBP | bias |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A=0 | 28.8 | 133.8 |
| A=1 | 53 | 355.9 |

## STSCL operating point

- tail current 10 nA per gate, swing V_SW 220 mV (tech/stscl.yaml)
- delay t_pd FO1 143 ns, maximum rate f_max FO1 1.35 MHz at typ (report/stscl.md)
