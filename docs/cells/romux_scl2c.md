# romux_scl2c

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A

**Size:** 11.52 x 7.56 um = 87.09 um^2, 24 sites of romux_dh

![romux_scl2c](romux_scl2c.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A_P | input |  |  |
| A_N | input |  |  |
| SLEEP | input |  |  |
| X | output |  |  |
| VBN1 | bias |  |  |
| VBN2 | bias |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A=0 | 122.1 | 907 |
| A=1 | 122.1 | 907.1 |

## STSCL operating point

- tail current 10 nA per gate, swing V_SW 220 mV (tech/stscl.yaml)
- delay t_pd FO1 143 ns, maximum rate f_max FO1 1.35 MHz at typ (report/stscl.md)
