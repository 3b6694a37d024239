# romux_aoimux2_1

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 3.36 x 7.56 um = 25.4 um^2, 7 sites of romux_dh

![romux_aoimux2_1](romux_aoimux2_1.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 3.986 | 3.985 |
| A1 | input | 4.172 | 4.109 |
| S | input | 7.32 | 7.324 |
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
| A0 | combinational | 0.0966 | 0.0234 | 0.1905 | 0.1089 | 0.1895 | 0.08671 |
| A0 | combinational | 0.0966 | 0.0648 | 0.307 | 0.2751 | 0.2834 | 0.2068 |
| A0 | combinational | 0.0966 | 0.18 | 0.6279 | 0.7405 | 0.539 | 0.5508 |
| A0 | combinational | 0.6408 | 0.0234 | 0.3363 | 0.1134 | 0.3208 | 0.0988 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4531 | 0.277 | 0.4185 | 0.2123 |
| A0 | combinational | 0.6408 | 0.18 | 0.7743 | 0.7411 | 0.675 | 0.552 |
| A1 | combinational | 0.0966 | 0.0234 | 0.1729 | 0.1071 | 0.1778 | 0.0853 |
| A1 | combinational | 0.0966 | 0.0648 | 0.2885 | 0.2738 | 0.2713 | 0.2066 |
| A1 | combinational | 0.0966 | 0.18 | 0.6087 | 0.7394 | 0.5267 | 0.5512 |
| A1 | combinational | 0.6408 | 0.0234 | 0.2897 | 0.1133 | 0.3128 | 0.09408 |
| A1 | combinational | 0.6408 | 0.0648 | 0.4058 | 0.2749 | 0.4079 | 0.2111 |
| A1 | combinational | 0.6408 | 0.18 | 0.726 | 0.7398 | 0.6645 | 0.553 |
| S | combinational | 0.0966 | 0.0234 | 0.2301 | 0.1086 | 0.2591 | 0.09153 |
| S | combinational | 0.0966 | 0.0648 | 0.3465 | 0.2746 | 0.3548 | 0.2105 |
| S | combinational | 0.0966 | 0.18 | 0.667 | 0.739 | 0.6111 | 0.5537 |
| S | combinational | 0.6408 | 0.0234 | 0.3375 | 0.1137 | 0.3715 | 0.1002 |
| S | combinational | 0.6408 | 0.0648 | 0.4535 | 0.2757 | 0.4664 | 0.2153 |
| S | combinational | 0.6408 | 0.18 | 0.7738 | 0.7396 | 0.722 | 0.5546 |
