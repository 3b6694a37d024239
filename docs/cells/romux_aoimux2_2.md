# romux_aoimux2_2

Run: `make area datasheets` at commit e45eeef05b4b.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 3.36 x 7.56 um = 25.4 um^2, 7 sites of romux_dh

![romux_aoimux2_2](romux_aoimux2_2.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 4.069 | 4.069 |
| A1 | input | 4.181 | 4.116 |
| S | input | 8.348 | 8.348 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A0=0 A1=0 S=0 | 241.4 | 1118 |
| A0=0 A1=0 S=1 | 243.4 | 1325 |
| A0=0 A1=1 S=0 | 258.3 | 1205 |
| A0=0 A1=1 S=1 | 268.3 | 1338 |
| A0=1 A1=0 S=0 | 199 | 1355 |
| A0=1 A1=0 S=1 | 238.1 | 1397 |
| A0=1 A1=1 S=0 | 219.4 | 1342 |
| A0=1 A1=1 S=1 | 272.9 | 1337 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A0 | combinational | 0.0966 | 0.0234 | 0.1775 | 0.06688 | 0.1868 | 0.06063 |
| A0 | combinational | 0.0966 | 0.0648 | 0.2384 | 0.1468 | 0.2405 | 0.1187 |
| A0 | combinational | 0.0966 | 0.18 | 0.4002 | 0.3783 | 0.3717 | 0.2863 |
| A0 | combinational | 0.6408 | 0.0234 | 0.341 | 0.07831 | 0.3326 | 0.07612 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4032 | 0.1516 | 0.3918 | 0.1294 |
| A0 | combinational | 0.6408 | 0.18 | 0.5647 | 0.3799 | 0.5255 | 0.2903 |
| A1 | combinational | 0.0966 | 0.0234 | 0.1594 | 0.06485 | 0.1744 | 0.05904 |
| A1 | combinational | 0.0966 | 0.0648 | 0.2195 | 0.1456 | 0.2266 | 0.1172 |
| A1 | combinational | 0.0966 | 0.18 | 0.3805 | 0.377 | 0.3568 | 0.2862 |
| A1 | combinational | 0.6408 | 0.0234 | 0.2935 | 0.077 | 0.3298 | 0.07389 |
| A1 | combinational | 0.6408 | 0.0648 | 0.3561 | 0.1509 | 0.3853 | 0.1262 |
| A1 | combinational | 0.6408 | 0.18 | 0.5173 | 0.3786 | 0.517 | 0.29 |
| S | combinational | 0.0966 | 0.0234 | 0.2195 | 0.06698 | 0.2644 | 0.06813 |
| S | combinational | 0.0966 | 0.0648 | 0.2804 | 0.147 | 0.3209 | 0.126 |
| S | combinational | 0.0966 | 0.18 | 0.442 | 0.3774 | 0.4541 | 0.2919 |
| S | combinational | 0.6408 | 0.0234 | 0.3325 | 0.08057 | 0.3822 | 0.08265 |
| S | combinational | 0.6408 | 0.0648 | 0.3935 | 0.1521 | 0.4384 | 0.1344 |
| S | combinational | 0.6408 | 0.18 | 0.5543 | 0.3789 | 0.5706 | 0.2958 |
