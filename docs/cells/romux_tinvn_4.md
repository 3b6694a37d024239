# romux_tinvn_4

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** Y = not A when not TE_B, else high impedance

**Size:** 3.84 x 7.56 um = 29.03 um^2, 8 sites of romux_dh

![romux_tinvn_4](romux_tinvn_4.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A | input | 15.62 | 15.35 |
| TE_B | input | 12.27 | 12.37 |
| Y | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A=0 TE_B=0 Z=1 | 216.5 | 540 |
| A=0 TE_B=1 Z=0 | 298.6 | 2062 |
| A=0 TE_B=1 Z=1 | 130.5 | 433.4 |
| A=1 TE_B=0 Z=0 | 339.8 | 2409 |
| A=1 TE_B=1 Z=0 | 178.6 | 1202 |
| A=1 TE_B=1 Z=1 | 192.8 | 779 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A | combinational | 0.0966 | 0.0234 | 0.1068 | 0.07764 | 0.09919 | 0.06073 |
| A | combinational | 0.0966 | 0.0648 | 0.1696 | 0.1615 | 0.1454 | 0.1181 |
| A | combinational | 0.0966 | 0.18 | 0.3403 | 0.3985 | 0.2683 | 0.2806 |
| A | combinational | 0.6408 | 0.0234 | 0.2089 | 0.154 | 0.2104 | 0.1304 |
| A | combinational | 0.6408 | 0.0648 | 0.3084 | 0.2315 | 0.2942 | 0.1892 |
| A | combinational | 0.6408 | 0.18 | 0.5086 | 0.4298 | 0.454 | 0.3239 |
| TE_B | three_state_enable | 0.0966 | 0.0234 | 0.08287 | 0.07308 | 0.126 | 0.06497 |
| TE_B | three_state_enable | 0.0966 | 0.0648 | 0.1445 | 0.1551 | 0.1716 | 0.1191 |
| TE_B | three_state_enable | 0.0966 | 0.18 | 0.3145 | 0.3971 | 0.2937 | 0.2803 |
| TE_B | three_state_enable | 0.6408 | 0.0234 | 0.1537 | 0.1894 | 0.2509 | 0.08197 |
| TE_B | three_state_enable | 0.6408 | 0.0648 | 0.2929 | 0.2736 | 0.3002 | 0.1265 |
| TE_B | three_state_enable | 0.6408 | 0.18 | 0.515 | 0.4552 | 0.4218 | 0.2803 |
| TE_B | three_state_disable | 0.0966 | 0.0234 | 0.2996 | 0.02025 | 0.1783 | 0.001336 |
| TE_B | three_state_disable | 0.0966 | 0.0648 | 0.5264 | 0.01509 | 0.4296 | 0.001723 |
| TE_B | three_state_disable | 0.0966 | 0.18 | 1.131 | 0.01371 | 1.071 | 0.002012 |
| TE_B | three_state_disable | 0.6408 | 0.0234 | 0.3837 | 0.2718 | 0.173 | 0.6509 |
| TE_B | three_state_disable | 0.6408 | 0.0648 | 0.5948 | 0.07636 | 0.366 | 0.6278 |
| TE_B | three_state_disable | 0.6408 | 0.18 | 1.216 | 0.05195 | 0.9885 | 0.5985 |
