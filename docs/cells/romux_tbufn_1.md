# romux_tbufn_1

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A when not TE_B, else high impedance

**Size:** 2.88 x 7.56 um = 21.77 um^2, 6 sites of romux_dh

![romux_tbufn_1](romux_tbufn_1.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A | input | 4.075 | 4.078 |
| TE_B | input | 7.052 | 7.149 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A=0 TE_B=0 Z=0 | 121 | 728.6 |
| A=0 TE_B=1 Z=0 | 99.29 | 593.5 |
| A=0 TE_B=1 Z=1 | 102.8 | 487.8 |
| A=1 TE_B=0 Z=1 | 116 | 484 |
| A=1 TE_B=1 Z=0 | 154.3 | 1031 |
| A=1 TE_B=1 Z=1 | 112.2 | 623.8 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A | combinational | 0.0966 | 0.0234 | 0.2631 | 0.2321 | 0.2242 | 0.1605 |
| A | combinational | 0.0966 | 0.0648 | 0.5006 | 0.5663 | 0.3931 | 0.3861 |
| A | combinational | 0.0966 | 0.18 | 1.162 | 1.494 | 0.8633 | 1.014 |
| A | combinational | 0.6408 | 0.0234 | 0.397 | 0.2312 | 0.3547 | 0.1623 |
| A | combinational | 0.6408 | 0.0648 | 0.6343 | 0.5658 | 0.5237 | 0.3859 |
| A | combinational | 0.6408 | 0.18 | 1.296 | 1.495 | 0.994 | 1.015 |
| TE_B | three_state_enable | 0.0966 | 0.0234 | 0.1971 | 0.2316 | 0.1769 | 0.16 |
| TE_B | three_state_enable | 0.0966 | 0.0648 | 0.4353 | 0.5649 | 0.3463 | 0.3858 |
| TE_B | three_state_enable | 0.0966 | 0.18 | 1.097 | 1.491 | 0.8166 | 1.013 |
| TE_B | three_state_enable | 0.6408 | 0.0234 | 0.375 | 0.3391 | 0.26 | 0.1586 |
| TE_B | three_state_enable | 0.6408 | 0.0648 | 0.6367 | 0.5941 | 0.4292 | 0.3836 |
| TE_B | three_state_enable | 0.6408 | 0.18 | 1.298 | 1.49 | 0.8985 | 1.013 |
| TE_B | three_state_disable | 0.0966 | 0.0234 | 0.2111 | 0.002492 | 0.1604 | 0.01 |
| TE_B | three_state_disable | 0.0966 | 0.0648 | 0.4343 | 0.001141 | 0.398 | 0.01158 |
| TE_B | three_state_disable | 0.0966 | 0.18 | 1.064 | 0.0008559 | 1.053 | 0.01283 |
| TE_B | three_state_disable | 0.6408 | 0.0234 | 0.2673 | 0.3673 | 0.08565 | 0.5564 |
| TE_B | three_state_disable | 0.6408 | 0.0648 | 0.4854 | 0.1174 | 0.3001 | 0.5395 |
| TE_B | three_state_disable | 0.6408 | 0.18 | 1.113 | 0.08086 | 0.9481 | 0.5284 |
