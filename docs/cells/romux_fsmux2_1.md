# romux_fsmux2_1

Run: `make area datasheets` at commit e45eeef05b4b.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 4.32 x 7.56 um = 32.66 um^2, 9 sites of romux_dh

![romux_fsmux2_1](romux_fsmux2_1.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 1.96 | 1.926 |
| A1 | input | 3.751 | 3.715 |
| S | input | 5.383 | 5.302 |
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
| A0 | combinational | 0.0966 | 0.0234 | 0.6894 | 0.5001 | 0.7654 | 0.3902 |
| A0 | combinational | 0.0966 | 0.0648 | 1.277 | 1.304 | 1.208 | 0.9456 |
| A0 | combinational | 0.0966 | 0.18 | 2.902 | 3.549 | 2.405 | 2.537 |
| A0 | combinational | 0.6408 | 0.0234 | 0.9062 | 0.5 | 0.9729 | 0.3903 |
| A0 | combinational | 0.6408 | 0.0648 | 1.494 | 1.305 | 1.417 | 0.9456 |
| A0 | combinational | 0.6408 | 0.18 | 3.12 | 3.545 | 2.615 | 2.539 |
| A1 | combinational | 0.0966 | 0.0234 | 0.6297 | 0.4963 | 0.685 | 0.3813 |
| A1 | combinational | 0.0966 | 0.0648 | 1.215 | 1.3 | 1.122 | 0.9424 |
| A1 | combinational | 0.0966 | 0.18 | 2.835 | 3.542 | 2.317 | 2.539 |
| A1 | combinational | 0.6408 | 0.0234 | 0.8363 | 0.4962 | 0.9098 | 0.3818 |
| A1 | combinational | 0.6408 | 0.0648 | 1.421 | 1.302 | 1.347 | 0.9422 |
| A1 | combinational | 0.6408 | 0.18 | 3.042 | 3.545 | 2.544 | 2.537 |
| S | combinational | 0.0966 | 0.0234 | 0.813 | 0.4996 | 1.003 | 0.4071 |
| S | combinational | 0.0966 | 0.0648 | 1.402 | 1.302 | 1.451 | 0.9577 |
| S | combinational | 0.0966 | 0.18 | 3.029 | 3.552 | 2.651 | 2.546 |
| S | combinational | 0.6408 | 0.0234 | 1.026 | 0.4986 | 1.17 | 0.4074 |
| S | combinational | 0.6408 | 0.0648 | 1.614 | 1.305 | 1.618 | 0.9578 |
| S | combinational | 0.6408 | 0.18 | 3.24 | 3.553 | 2.817 | 2.548 |
