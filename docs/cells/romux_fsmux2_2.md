# romux_fsmux2_2

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 4.32 x 7.56 um = 32.66 um^2, 9 sites of romux_dh

![romux_fsmux2_2](romux_fsmux2_2.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 1.781 | 1.752 |
| A1 | input | 2.103 | 2.068 |
| S | input | 3.815 | 3.728 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A0=0 A1=0 S=0 | 53.62 | 207.6 |
| A0=0 A1=0 S=1 | 53.41 | 218.2 |
| A0=0 A1=1 S=0 | 52.18 | 211.4 |
| A0=0 A1=1 S=1 | 42.76 | 89.98 |
| A0=1 A1=0 S=0 | 39.13 | 155.7 |
| A0=1 A1=0 S=1 | 51.96 | 222.1 |
| A0=1 A1=1 S=0 | 41.4 | 137.7 |
| A0=1 A1=1 S=1 | 42.97 | 89.81 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A0 | combinational | 0.0966 | 0.0234 | 0.5592 | 0.2853 | 0.6949 | 0.2534 |
| A0 | combinational | 0.0966 | 0.0648 | 0.8626 | 0.6913 | 0.9413 | 0.5206 |
| A0 | combinational | 0.0966 | 0.18 | 1.69 | 1.834 | 1.549 | 1.294 |
| A0 | combinational | 0.6408 | 0.0234 | 0.7777 | 0.2851 | 0.9006 | 0.254 |
| A0 | combinational | 0.6408 | 0.0648 | 1.082 | 0.6898 | 1.147 | 0.5206 |
| A0 | combinational | 0.6408 | 0.18 | 1.908 | 1.84 | 1.755 | 1.294 |
| A1 | combinational | 0.0966 | 0.0234 | 0.5102 | 0.2821 | 0.6332 | 0.2456 |
| A1 | combinational | 0.0966 | 0.0648 | 0.8121 | 0.6887 | 0.8728 | 0.5141 |
| A1 | combinational | 0.0966 | 0.18 | 1.636 | 1.835 | 1.478 | 1.294 |
| A1 | combinational | 0.6408 | 0.0234 | 0.7242 | 0.283 | 0.8593 | 0.2462 |
| A1 | combinational | 0.6408 | 0.0648 | 1.026 | 0.6888 | 1.099 | 0.5144 |
| A1 | combinational | 0.6408 | 0.18 | 1.852 | 1.836 | 1.704 | 1.293 |
| S | combinational | 0.0966 | 0.0234 | 0.6597 | 0.2855 | 0.9436 | 0.2796 |
| S | combinational | 0.0966 | 0.0648 | 0.9645 | 0.6913 | 1.2 | 0.5452 |
| S | combinational | 0.0966 | 0.18 | 1.793 | 1.838 | 1.815 | 1.313 |
| S | combinational | 0.6408 | 0.0234 | 0.8611 | 0.2849 | 1.097 | 0.2798 |
| S | combinational | 0.6408 | 0.0648 | 1.166 | 0.6911 | 1.355 | 0.5452 |
| S | combinational | 0.6408 | 0.18 | 1.994 | 1.838 | 1.969 | 1.313 |
