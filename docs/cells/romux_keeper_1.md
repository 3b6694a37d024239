# romux_keeper_1

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** bus keeper (holds its pin at the last driven level)

**Size:** 1.44 x 7.56 um = 10.89 um^2, 3 sites of romux_dh

![romux_keeper_1](romux_keeper_1.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| Z | inout | 5.421 | 4.502 |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| Z=0 | 36.52 | 75.65 |
| Z=1 | 44.13 | 305.4 |
