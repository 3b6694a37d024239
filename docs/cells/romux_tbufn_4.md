# romux_tbufn_4

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A when not TE_B, else high impedance

**Size:** 4.32 x 7.56 um = 32.66 um^2, 9 sites of romux_dh

![romux_tbufn_4](romux_tbufn_4.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A | input | 3.118 | 3.113 |
| TE_B | input | 12.27 | 12.37 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A=0 TE_B=0 Z=0 | 360.9 | 2482 |
| A=0 TE_B=1 Z=0 | 199.7 | 1275 |
| A=0 TE_B=1 Z=1 | 213.9 | 851.3 |
| A=1 TE_B=0 Z=1 | 261.8 | 834.4 |
| A=1 TE_B=1 Z=0 | 343.9 | 2356 |
| A=1 TE_B=1 Z=1 | 175.8 | 727.8 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A | combinational | 0.0966 | 0.0234 | 0.1981 | 0.08045 | 0.2049 | 0.06712 |
| A | combinational | 0.0966 | 0.0648 | 0.2611 | 0.1634 | 0.254 | 0.1241 |
| A | combinational | 0.0966 | 0.18 | 0.4322 | 0.4004 | 0.3787 | 0.284 |
| A | combinational | 0.6408 | 0.0234 | 0.3871 | 0.08915 | 0.3885 | 0.07737 |
| A | combinational | 0.6408 | 0.0648 | 0.4515 | 0.1668 | 0.4402 | 0.1304 |
| A | combinational | 0.6408 | 0.18 | 0.6217 | 0.4004 | 0.5664 | 0.286 |
| TE_B | three_state_enable | 0.0966 | 0.0234 | 0.08287 | 0.07369 | 0.1261 | 0.06536 |
| TE_B | three_state_enable | 0.0966 | 0.0648 | 0.1449 | 0.156 | 0.1719 | 0.1203 |
| TE_B | three_state_enable | 0.0966 | 0.18 | 0.3151 | 0.3986 | 0.2947 | 0.2826 |
| TE_B | three_state_enable | 0.6408 | 0.0234 | 0.1539 | 0.19 | 0.251 | 0.08216 |
| TE_B | three_state_enable | 0.6408 | 0.0648 | 0.2934 | 0.2742 | 0.3005 | 0.1271 |
| TE_B | three_state_enable | 0.6408 | 0.18 | 0.5154 | 0.4558 | 0.4228 | 0.2824 |
| TE_B | three_state_disable | 0.0966 | 0.0234 | 0.2997 | 0.01778 | 0.1784 | 0.0005031 |
| TE_B | three_state_disable | 0.0966 | 0.0648 | 0.5268 | 0.01397 | 0.4297 | 0.0006767 |
| TE_B | three_state_disable | 0.0966 | 0.18 | 1.131 | 0.01294 | 1.071 | 0.0008707 |
| TE_B | three_state_disable | 0.6408 | 0.0234 | 0.3838 | 0.2715 | 0.173 | 0.6537 |
| TE_B | three_state_disable | 0.6408 | 0.0648 | 0.595 | 0.07025 | 0.366 | 0.6299 |
| TE_B | three_state_disable | 0.6408 | 0.18 | 1.216 | 0.05119 | 0.9885 | 0.6006 |
