# romux_sclbias

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** bus keeper (holds its pin at the last driven level)

**Size:** 33.6 x 7.56 um = 254 um^2, 70 sites of romux_dh

![romux_sclbias](romux_sclbias.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| IREF | input |  |  |
| VSW | input |  |  |
| SLEEP | input |  |  |
| VBN1 | bias |  |  |
| VBN2 | bias |  |  |
| VBP | bias |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| IREF=0 VSW=0 | 53.88 | 366.4 |
| IREF=0 VSW=1 | 53.88 | 366.4 |
| IREF=1 VSW=0 | 53.88 | 366.4 |
| IREF=1 VSW=1 | 53.88 | 366.4 |
