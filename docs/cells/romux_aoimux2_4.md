# romux_aoimux2_4

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 4.32 x 7.56 um = 32.66 um^2, 9 sites of romux_dh

![romux_aoimux2_4](romux_aoimux2_4.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 3.987 | 3.988 |
| A1 | input | 4.178 | 4.116 |
| S | input | 7.323 | 7.322 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A0=0 A1=0 S=0 | 375.1 | 1999 |
| A0=0 A1=0 S=1 | 377.1 | 2206 |
| A0=0 A1=1 S=0 | 391.9 | 2086 |
| A0=0 A1=1 S=1 | 335.1 | 1584 |
| A0=1 A1=0 S=0 | 265.8 | 1601 |
| A0=1 A1=0 S=1 | 371.8 | 2277 |
| A0=1 A1=1 S=0 | 286.2 | 1587 |
| A0=1 A1=1 S=1 | 339.8 | 1583 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A0 | combinational | 0.0966 | 0.0234 | 0.1937 | 0.05718 | 0.2113 | 0.05788 |
| A0 | combinational | 0.0966 | 0.0648 | 0.2311 | 0.09482 | 0.248 | 0.08833 |
| A0 | combinational | 0.0966 | 0.18 | 0.3167 | 0.2051 | 0.3241 | 0.1694 |
| A0 | combinational | 0.6408 | 0.0234 | 0.3771 | 0.0742 | 0.3763 | 0.07327 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4178 | 0.1058 | 0.4172 | 0.1014 |
| A0 | combinational | 0.6408 | 0.18 | 0.5042 | 0.2093 | 0.497 | 0.177 |
| A1 | combinational | 0.0966 | 0.0234 | 0.177 | 0.05488 | 0.2003 | 0.05735 |
| A1 | combinational | 0.0966 | 0.0648 | 0.2137 | 0.09297 | 0.2359 | 0.08719 |
| A1 | combinational | 0.0966 | 0.18 | 0.2985 | 0.2042 | 0.3103 | 0.1683 |
| A1 | combinational | 0.6408 | 0.0234 | 0.3323 | 0.07009 | 0.3819 | 0.07506 |
| A1 | combinational | 0.6408 | 0.0648 | 0.3727 | 0.1041 | 0.421 | 0.1012 |
| A1 | combinational | 0.6408 | 0.18 | 0.4593 | 0.2092 | 0.4978 | 0.1755 |
| S | combinational | 0.0966 | 0.0234 | 0.2313 | 0.05716 | 0.2952 | 0.07046 |
| S | combinational | 0.0966 | 0.0648 | 0.2688 | 0.09469 | 0.3357 | 0.1014 |
| S | combinational | 0.0966 | 0.18 | 0.3546 | 0.2051 | 0.4164 | 0.1821 |
| S | combinational | 0.6408 | 0.0234 | 0.3422 | 0.07638 | 0.4093 | 0.08593 |
| S | combinational | 0.6408 | 0.0648 | 0.3832 | 0.1077 | 0.4495 | 0.1132 |
| S | combinational | 0.6408 | 0.18 | 0.4693 | 0.2102 | 0.5296 | 0.1875 |
