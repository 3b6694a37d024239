# romux_fsmux2_2

Run: `make area datasheets` at commit e45eeef05b4b.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 4.32 x 7.56 um = 32.66 um^2, 9 sites of romux_dh

![romux_fsmux2_2](romux_fsmux2_2.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 1.96 | 1.922 |
| A1 | input | 3.751 | 3.712 |
| S | input | 5.384 | 5.297 |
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
| A0 | combinational | 0.0966 | 0.0234 | 0.6023 | 0.2898 | 0.7596 | 0.2648 |
| A0 | combinational | 0.0966 | 0.0648 | 0.9078 | 0.6934 | 1.014 | 0.5301 |
| A0 | combinational | 0.0966 | 0.18 | 1.736 | 1.84 | 1.627 | 1.298 |
| A0 | combinational | 0.6408 | 0.0234 | 0.8222 | 0.2908 | 0.9679 | 0.2649 |
| A0 | combinational | 0.6408 | 0.0648 | 1.128 | 0.6937 | 1.222 | 0.5304 |
| A0 | combinational | 0.6408 | 0.18 | 1.957 | 1.837 | 1.836 | 1.298 |
| A1 | combinational | 0.0966 | 0.0234 | 0.5443 | 0.2861 | 0.6864 | 0.2556 |
| A1 | combinational | 0.0966 | 0.0648 | 0.8473 | 0.6904 | 0.9323 | 0.5219 |
| A1 | combinational | 0.0966 | 0.18 | 1.672 | 1.838 | 1.54 | 1.295 |
| A1 | combinational | 0.6408 | 0.0234 | 0.7606 | 0.2868 | 0.912 | 0.256 |
| A1 | combinational | 0.6408 | 0.0648 | 1.064 | 0.69 | 1.158 | 0.5218 |
| A1 | combinational | 0.6408 | 0.18 | 1.89 | 1.836 | 1.766 | 1.296 |
| S | combinational | 0.0966 | 0.0234 | 0.7212 | 0.2908 | 1.039 | 0.2929 |
| S | combinational | 0.0966 | 0.0648 | 1.028 | 0.692 | 1.306 | 0.5579 |
| S | combinational | 0.0966 | 0.18 | 1.858 | 1.84 | 1.926 | 1.319 |
| S | combinational | 0.6408 | 0.0234 | 0.9342 | 0.2902 | 1.206 | 0.2934 |
| S | combinational | 0.6408 | 0.0648 | 1.241 | 0.693 | 1.473 | 0.5576 |
| S | combinational | 0.6408 | 0.18 | 2.071 | 1.839 | 2.093 | 1.318 |
