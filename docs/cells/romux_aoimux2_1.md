# romux_aoimux2_1

Run: `make area datasheets` at commit e45eeef05b4b.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 2.88 x 7.56 um = 21.77 um^2, 6 sites of romux_dh

![romux_aoimux2_1](romux_aoimux2_1.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 4.069 | 4.069 |
| A1 | input | 4.177 | 4.117 |
| S | input | 8.408 | 8.414 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A0=0 A1=0 S=0 | 174.6 | 678.1 |
| A0=0 A1=0 S=1 | 176.6 | 885 |
| A0=0 A1=1 S=0 | 191.5 | 765 |
| A0=0 A1=1 S=1 | 234.9 | 1216 |
| A0=1 A1=0 S=0 | 165.6 | 1233 |
| A0=1 A1=0 S=1 | 171.3 | 956.6 |
| A0=1 A1=1 S=0 | 186 | 1219 |
| A0=1 A1=1 S=1 | 239.5 | 1214 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A0 | combinational | 0.0966 | 0.0234 | 0.1926 | 0.1099 | 0.1924 | 0.08771 |
| A0 | combinational | 0.0966 | 0.0648 | 0.309 | 0.276 | 0.2865 | 0.2077 |
| A0 | combinational | 0.0966 | 0.18 | 0.6299 | 0.7411 | 0.5423 | 0.5518 |
| A0 | combinational | 0.6408 | 0.0234 | 0.3397 | 0.1145 | 0.3252 | 0.1001 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4565 | 0.2777 | 0.4231 | 0.2133 |
| A0 | combinational | 0.6408 | 0.18 | 0.7774 | 0.7393 | 0.6795 | 0.5528 |
| A1 | combinational | 0.0966 | 0.0234 | 0.1739 | 0.1081 | 0.1792 | 0.08619 |
| A1 | combinational | 0.0966 | 0.0648 | 0.2896 | 0.2749 | 0.2726 | 0.2075 |
| A1 | combinational | 0.0966 | 0.18 | 0.6097 | 0.7403 | 0.5282 | 0.5521 |
| A1 | combinational | 0.6408 | 0.0234 | 0.2911 | 0.114 | 0.3146 | 0.09487 |
| A1 | combinational | 0.6408 | 0.0648 | 0.4071 | 0.2758 | 0.4098 | 0.2119 |
| A1 | combinational | 0.6408 | 0.18 | 0.7274 | 0.7408 | 0.6661 | 0.554 |
| S | combinational | 0.0966 | 0.0234 | 0.2356 | 0.11 | 0.2656 | 0.09254 |
| S | combinational | 0.0966 | 0.0648 | 0.3522 | 0.2758 | 0.3614 | 0.2115 |
| S | combinational | 0.0966 | 0.18 | 0.6731 | 0.7409 | 0.6177 | 0.5545 |
| S | combinational | 0.6408 | 0.0234 | 0.3482 | 0.1148 | 0.383 | 0.1008 |
| S | combinational | 0.6408 | 0.0648 | 0.4643 | 0.2766 | 0.4781 | 0.2162 |
| S | combinational | 0.6408 | 0.18 | 0.7843 | 0.7396 | 0.7342 | 0.5556 |
