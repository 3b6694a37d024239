# romux_tgmux2_1

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 3.36 x 7.56 um = 25.4 um^2, 7 sites of romux_dh

![romux_tgmux2_1](romux_tgmux2_1.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 3.142 | 3.137 |
| A1 | input | 3.115 | 3.112 |
| S | input | 6.613 | 6.603 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A0=0 A1=0 S=0 | 141.9 | 662.3 |
| A0=0 A1=0 S=1 | 166.1 | 884.5 |
| A0=0 A1=1 S=0 | 208.2 | 1244 |
| A0=0 A1=1 S=1 | 200.7 | 1296 |
| A0=1 A1=0 S=0 | 176.5 | 1074 |
| A0=1 A1=0 S=1 | 232.4 | 1466 |
| A0=1 A1=1 S=0 | 159 | 1085 |
| A0=1 A1=1 S=1 | 183.2 | 1307 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A0 | combinational | 0.0966 | 0.0234 | 0.2048 | 0.1121 | 0.2141 | 0.09484 |
| A0 | combinational | 0.0966 | 0.0648 | 0.3215 | 0.2772 | 0.3106 | 0.2138 |
| A0 | combinational | 0.0966 | 0.18 | 0.6435 | 0.7454 | 0.5677 | 0.5584 |
| A0 | combinational | 0.6408 | 0.0234 | 0.361 | 0.119 | 0.3632 | 0.1043 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4784 | 0.2797 | 0.4627 | 0.2186 |
| A0 | combinational | 0.6408 | 0.18 | 0.8003 | 0.7452 | 0.7204 | 0.5593 |
| A1 | combinational | 0.0966 | 0.0234 | 0.2019 | 0.1117 | 0.2158 | 0.0948 |
| A1 | combinational | 0.0966 | 0.0648 | 0.3186 | 0.2779 | 0.3122 | 0.2139 |
| A1 | combinational | 0.0966 | 0.18 | 0.6405 | 0.7452 | 0.5697 | 0.5581 |
| A1 | combinational | 0.6408 | 0.0234 | 0.3594 | 0.1191 | 0.3629 | 0.1042 |
| A1 | combinational | 0.6408 | 0.0648 | 0.4768 | 0.2797 | 0.4624 | 0.2187 |
| A1 | combinational | 0.6408 | 0.18 | 0.798 | 0.7435 | 0.7202 | 0.5594 |
| S | combinational | 0.0966 | 0.0234 | 0.2141 | 0.1122 | 0.2185 | 0.09483 |
| S | combinational | 0.0966 | 0.0648 | 0.3308 | 0.2778 | 0.3151 | 0.2138 |
| S | combinational | 0.0966 | 0.18 | 0.6524 | 0.7454 | 0.5728 | 0.5584 |
| S | combinational | 0.6408 | 0.0234 | 0.3327 | 0.1219 | 0.3454 | 0.1074 |
| S | combinational | 0.6408 | 0.0648 | 0.4487 | 0.2802 | 0.4412 | 0.2209 |
| S | combinational | 0.6408 | 0.18 | 0.7699 | 0.7462 | 0.6973 | 0.5606 |
