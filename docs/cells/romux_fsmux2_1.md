# romux_fsmux2_1

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 4.32 x 7.56 um = 32.66 um^2, 9 sites of romux_dh

![romux_fsmux2_1](romux_fsmux2_1.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 1.781 | 1.75 |
| A1 | input | 2.102 | 2.072 |
| S | input | 3.829 | 3.746 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A0=0 A1=0 S=0 | 28.83 | 111.3 |
| A0=0 A1=0 S=1 | 28.62 | 121.9 |
| A0=0 A1=1 S=0 | 27.39 | 115.1 |
| A0=0 A1=1 S=1 | 25.58 | 72.36 |
| A0=1 A1=0 S=0 | 21.96 | 138.1 |
| A0=1 A1=0 S=1 | 27.18 | 125.7 |
| A0=1 A1=1 S=0 | 24.22 | 120.1 |
| A0=1 A1=1 S=1 | 25.8 | 72.19 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A0 | combinational | 0.0966 | 0.0234 | 0.6444 | 0.4967 | 0.693 | 0.3799 |
| A0 | combinational | 0.0966 | 0.0648 | 1.23 | 1.303 | 1.131 | 0.9411 |
| A0 | combinational | 0.0966 | 0.18 | 2.853 | 3.547 | 2.327 | 2.538 |
| A0 | combinational | 0.6408 | 0.0234 | 0.8556 | 0.4964 | 0.8984 | 0.3803 |
| A0 | combinational | 0.6408 | 0.0648 | 1.444 | 1.299 | 1.335 | 0.9413 |
| A0 | combinational | 0.6408 | 0.18 | 3.066 | 3.55 | 2.533 | 2.537 |
| A1 | combinational | 0.0966 | 0.0234 | 0.5944 | 0.4931 | 0.6252 | 0.3736 |
| A1 | combinational | 0.0966 | 0.0648 | 1.179 | 1.3 | 1.06 | 0.9391 |
| A1 | combinational | 0.0966 | 0.18 | 2.801 | 3.538 | 2.255 | 2.537 |
| A1 | combinational | 0.6408 | 0.0234 | 0.7925 | 0.4934 | 0.8485 | 0.374 |
| A1 | combinational | 0.6408 | 0.0648 | 1.378 | 1.3 | 1.284 | 0.9393 |
| A1 | combinational | 0.6408 | 0.18 | 3 | 3.547 | 2.478 | 2.538 |
| S | combinational | 0.0966 | 0.0234 | 0.7493 | 0.4957 | 0.8987 | 0.3941 |
| S | combinational | 0.0966 | 0.0648 | 1.337 | 1.301 | 1.34 | 0.9516 |
| S | combinational | 0.0966 | 0.18 | 2.961 | 3.551 | 2.538 | 2.546 |
| S | combinational | 0.6408 | 0.0234 | 0.95 | 0.4955 | 1.052 | 0.3944 |
| S | combinational | 0.6408 | 0.0648 | 1.537 | 1.302 | 1.493 | 0.9516 |
| S | combinational | 0.6408 | 0.18 | 3.16 | 3.549 | 2.692 | 2.546 |
