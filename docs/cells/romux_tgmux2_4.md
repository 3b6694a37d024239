# romux_tgmux2_4

Run: `make area datasheets` at commit e45eeef05b4b.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 4.8 x 7.56 um = 36.29 um^2, 10 sites of romux_dh

![romux_tgmux2_4](romux_tgmux2_4.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 3.147 | 3.143 |
| A1 | input | 3.146 | 3.142 |
| S | input | 7.633 | 7.622 |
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
| A0 | combinational | 0.0966 | 0.0234 | 0.2307 | 0.07247 | 0.2686 | 0.08381 |
| A0 | combinational | 0.0966 | 0.0648 | 0.2745 | 0.1106 | 0.3143 | 0.1165 |
| A0 | combinational | 0.0966 | 0.18 | 0.3659 | 0.2175 | 0.4019 | 0.1976 |
| A0 | combinational | 0.6408 | 0.0234 | 0.4219 | 0.08384 | 0.4517 | 0.0935 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4684 | 0.1195 | 0.4995 | 0.1242 |
| A0 | combinational | 0.6408 | 0.18 | 0.5614 | 0.2214 | 0.5885 | 0.2018 |
| A1 | combinational | 0.0966 | 0.0234 | 0.2288 | 0.07223 | 0.2708 | 0.08395 |
| A1 | combinational | 0.0966 | 0.0648 | 0.2724 | 0.1104 | 0.3167 | 0.1166 |
| A1 | combinational | 0.0966 | 0.18 | 0.3638 | 0.2171 | 0.4042 | 0.1976 |
| A1 | combinational | 0.6408 | 0.0234 | 0.4217 | 0.08375 | 0.4527 | 0.0933 |
| A1 | combinational | 0.6408 | 0.0648 | 0.4682 | 0.1193 | 0.5005 | 0.1243 |
| A1 | combinational | 0.6408 | 0.18 | 0.5611 | 0.2214 | 0.5895 | 0.2017 |
| S | combinational | 0.0966 | 0.0234 | 0.2326 | 0.0725 | 0.2667 | 0.08395 |
| S | combinational | 0.0966 | 0.0648 | 0.2764 | 0.1105 | 0.3124 | 0.1166 |
| S | combinational | 0.0966 | 0.18 | 0.3678 | 0.2175 | 0.3999 | 0.1975 |
| S | combinational | 0.6408 | 0.0234 | 0.3971 | 0.09481 | 0.435 | 0.1023 |
| S | combinational | 0.6408 | 0.0648 | 0.4461 | 0.1274 | 0.4841 | 0.1307 |
| S | combinational | 0.6408 | 0.18 | 0.5399 | 0.2245 | 0.574 | 0.2049 |
