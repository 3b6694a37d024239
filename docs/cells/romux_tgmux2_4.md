# romux_tgmux2_4

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 4.8 x 7.56 um = 36.29 um^2, 10 sites of romux_dh

![romux_tgmux2_4](romux_tgmux2_4.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 3.141 | 3.14 |
| A1 | input | 3.129 | 3.128 |
| S | input | 6.615 | 6.609 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A0=0 A1=0 S=0 | 342.4 | 1983 |
| A0=0 A1=0 S=1 | 366.6 | 2205 |
| A0=0 A1=1 S=0 | 408.7 | 2565 |
| A0=0 A1=1 S=1 | 300.9 | 1664 |
| A0=1 A1=0 S=0 | 276.7 | 1442 |
| A0=1 A1=0 S=1 | 432.9 | 2787 |
| A0=1 A1=1 S=0 | 259.2 | 1453 |
| A0=1 A1=1 S=1 | 283.4 | 1675 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A0 | combinational | 0.0966 | 0.0234 | 0.2237 | 0.07187 | 0.2596 | 0.08285 |
| A0 | combinational | 0.0966 | 0.0648 | 0.2656 | 0.1096 | 0.3034 | 0.1149 |
| A0 | combinational | 0.0966 | 0.18 | 0.3554 | 0.217 | 0.3886 | 0.1963 |
| A0 | combinational | 0.6408 | 0.0234 | 0.4121 | 0.084 | 0.4404 | 0.09338 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4568 | 0.1191 | 0.4861 | 0.1232 |
| A0 | combinational | 0.6408 | 0.18 | 0.5481 | 0.2215 | 0.5733 | 0.2008 |
| A1 | combinational | 0.0966 | 0.0234 | 0.2206 | 0.07136 | 0.262 | 0.08312 |
| A1 | combinational | 0.0966 | 0.0648 | 0.2623 | 0.1091 | 0.3057 | 0.1152 |
| A1 | combinational | 0.0966 | 0.18 | 0.3519 | 0.2171 | 0.3912 | 0.1966 |
| A1 | combinational | 0.6408 | 0.0234 | 0.4105 | 0.08378 | 0.4407 | 0.09338 |
| A1 | combinational | 0.6408 | 0.0648 | 0.455 | 0.1189 | 0.4865 | 0.1236 |
| A1 | combinational | 0.6408 | 0.18 | 0.5462 | 0.221 | 0.5737 | 0.2013 |
| S | combinational | 0.0966 | 0.0234 | 0.227 | 0.07188 | 0.2594 | 0.08308 |
| S | combinational | 0.0966 | 0.0648 | 0.2689 | 0.1097 | 0.3031 | 0.1152 |
| S | combinational | 0.0966 | 0.18 | 0.3586 | 0.2171 | 0.3886 | 0.1966 |
| S | combinational | 0.6408 | 0.0234 | 0.3888 | 0.09478 | 0.4264 | 0.1025 |
| S | combinational | 0.6408 | 0.0648 | 0.4355 | 0.1262 | 0.4731 | 0.1297 |
| S | combinational | 0.6408 | 0.18 | 0.5273 | 0.2241 | 0.5609 | 0.2043 |
