# romux_aoimux2_4

Run: `make area datasheets` at commit e45eeef05b4b.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 4.32 x 7.56 um = 32.66 um^2, 9 sites of romux_dh

![romux_aoimux2_4](romux_aoimux2_4.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 4.07 | 4.069 |
| A1 | input | 4.187 | 4.122 |
| S | input | 8.345 | 8.346 |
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
| A0 | combinational | 0.0966 | 0.0234 | 0.1959 | 0.05763 | 0.2149 | 0.05862 |
| A0 | combinational | 0.0966 | 0.0648 | 0.2335 | 0.09525 | 0.252 | 0.08922 |
| A0 | combinational | 0.0966 | 0.18 | 0.3193 | 0.2057 | 0.3286 | 0.1702 |
| A0 | combinational | 0.6408 | 0.0234 | 0.3804 | 0.07429 | 0.3811 | 0.07364 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4212 | 0.1061 | 0.4222 | 0.1019 |
| A0 | combinational | 0.6408 | 0.18 | 0.5078 | 0.21 | 0.5024 | 0.1776 |
| A1 | combinational | 0.0966 | 0.0234 | 0.1783 | 0.05515 | 0.2023 | 0.05793 |
| A1 | combinational | 0.0966 | 0.0648 | 0.2151 | 0.09329 | 0.2382 | 0.0878 |
| A1 | combinational | 0.0966 | 0.18 | 0.3001 | 0.2045 | 0.313 | 0.1688 |
| A1 | combinational | 0.6408 | 0.0234 | 0.3341 | 0.07023 | 0.3846 | 0.07558 |
| A1 | combinational | 0.6408 | 0.0648 | 0.3747 | 0.1043 | 0.4237 | 0.1012 |
| A1 | combinational | 0.6408 | 0.18 | 0.4615 | 0.2094 | 0.5009 | 0.1762 |
| S | combinational | 0.0966 | 0.0234 | 0.2367 | 0.05761 | 0.302 | 0.07099 |
| S | combinational | 0.0966 | 0.0648 | 0.2744 | 0.09532 | 0.3429 | 0.1021 |
| S | combinational | 0.0966 | 0.18 | 0.3603 | 0.2057 | 0.424 | 0.1827 |
| S | combinational | 0.6408 | 0.0234 | 0.3508 | 0.07653 | 0.4209 | 0.08633 |
| S | combinational | 0.6408 | 0.0648 | 0.3884 | 0.108 | 0.4614 | 0.1134 |
| S | combinational | 0.6408 | 0.18 | 0.4741 | 0.2104 | 0.5419 | 0.1884 |
