# romux_sclmux2

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 13.44 x 7.56 um = 101.6 um^2, 28 sites of romux_dh

![romux_sclmux2](romux_sclmux2.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0_P | input |  |  |
| A0_N | input |  |  |
| A1_P | input |  |  |
| A1_N | input |  |  |
| S_P | input |  |  |
| S_N | input |  |  |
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
| A0=0 A1=0 S=0 | 7.113 | 62.75 |
| A0=0 A1=0 S=1 | 7.113 | 62.75 |
| A0=0 A1=1 S=0 | 7.113 | 62.85 |
| A0=0 A1=1 S=1 | 7.113 | 62.85 |
| A0=1 A1=0 S=0 | 7.113 | 62.85 |
| A0=1 A1=0 S=1 | 7.113 | 62.85 |
| A0=1 A1=1 S=0 | 7.113 | 62.75 |
| A0=1 A1=1 S=1 | 7.113 | 62.75 |

## STSCL operating point

- tail current 10 nA per gate, swing V_SW 220 mV (tech/stscl.yaml)
- delay t_pd FO1 143 ns, maximum rate f_max FO1 1.35 MHz at typ (report/stscl.md)
