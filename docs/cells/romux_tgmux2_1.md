# romux_tgmux2_1

Run: `make area datasheets` at commit e45eeef05b4b.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 2.88 x 7.56 um = 21.77 um^2, 6 sites of romux_dh

![romux_tgmux2_1](romux_tgmux2_1.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 3.147 | 3.146 |
| A1 | input | 3.147 | 3.145 |
| S | input | 7.6 | 7.6 |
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
| A0 | combinational | 0.0966 | 0.0234 | 0.2161 | 0.1124 | 0.2289 | 0.09722 |
| A0 | combinational | 0.0966 | 0.0648 | 0.3332 | 0.2766 | 0.3272 | 0.2147 |
| A0 | combinational | 0.0966 | 0.18 | 0.6552 | 0.7442 | 0.5848 | 0.5576 |
| A0 | combinational | 0.6408 | 0.0234 | 0.38 | 0.12 | 0.3851 | 0.1066 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4982 | 0.2783 | 0.4864 | 0.2198 |
| A0 | combinational | 0.6408 | 0.18 | 0.8196 | 0.7425 | 0.7451 | 0.5584 |
| A1 | combinational | 0.0966 | 0.0234 | 0.2141 | 0.1124 | 0.231 | 0.09733 |
| A1 | combinational | 0.0966 | 0.0648 | 0.3311 | 0.2761 | 0.3293 | 0.2148 |
| A1 | combinational | 0.0966 | 0.18 | 0.6532 | 0.7445 | 0.5869 | 0.5577 |
| A1 | combinational | 0.6408 | 0.0234 | 0.38 | 0.1198 | 0.3859 | 0.1066 |
| A1 | combinational | 0.6408 | 0.0648 | 0.4981 | 0.2795 | 0.4872 | 0.2198 |
| A1 | combinational | 0.6408 | 0.18 | 0.8196 | 0.7433 | 0.7455 | 0.5588 |
| S | combinational | 0.0966 | 0.0234 | 0.2235 | 0.1126 | 0.2316 | 0.09728 |
| S | combinational | 0.0966 | 0.0648 | 0.3406 | 0.2771 | 0.3298 | 0.2148 |
| S | combinational | 0.0966 | 0.18 | 0.6625 | 0.7445 | 0.5873 | 0.5579 |
| S | combinational | 0.6408 | 0.0234 | 0.3448 | 0.1232 | 0.3599 | 0.1106 |
| S | combinational | 0.6408 | 0.0648 | 0.4633 | 0.2797 | 0.461 | 0.2223 |
| S | combinational | 0.6408 | 0.18 | 0.7848 | 0.7435 | 0.7199 | 0.5599 |
