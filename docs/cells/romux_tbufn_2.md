# romux_tbufn_2

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A when not TE_B, else high impedance

**Size:** 2.88 x 7.56 um = 21.77 um^2, 6 sites of romux_dh

![romux_tbufn_2](romux_tbufn_2.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A | input | 3.111 | 3.106 |
| TE_B | input | 7.7 | 7.794 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A=0 TE_B=0 Z=0 | 201 | 1313 |
| A=0 TE_B=1 Z=0 | 132.7 | 820.6 |
| A=0 TE_B=1 Z=1 | 139.9 | 608.9 |
| A=1 TE_B=0 Z=1 | 164.6 | 600.7 |
| A=1 TE_B=1 Z=0 | 217.5 | 1473 |
| A=1 TE_B=1 Z=1 | 133.4 | 658.4 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A | combinational | 0.0966 | 0.0234 | 0.2011 | 0.1242 | 0.187 | 0.09069 |
| A | combinational | 0.0966 | 0.0648 | 0.3228 | 0.2924 | 0.2751 | 0.2051 |
| A | combinational | 0.0966 | 0.18 | 0.659 | 0.7641 | 0.5154 | 0.5254 |
| A | combinational | 0.6408 | 0.0234 | 0.3493 | 0.1273 | 0.3301 | 0.09678 |
| A | combinational | 0.6408 | 0.0648 | 0.471 | 0.2937 | 0.4197 | 0.2073 |
| A | combinational | 0.6408 | 0.18 | 0.8074 | 0.7621 | 0.6604 | 0.5256 |
| TE_B | three_state_enable | 0.0966 | 0.0234 | 0.118 | 0.1198 | 0.1329 | 0.08968 |
| TE_B | three_state_enable | 0.0966 | 0.0648 | 0.2394 | 0.292 | 0.2201 | 0.2046 |
| TE_B | three_state_enable | 0.0966 | 0.18 | 0.5749 | 0.7616 | 0.46 | 0.5248 |
| TE_B | three_state_enable | 0.6408 | 0.0234 | 0.2429 | 0.2441 | 0.2316 | 0.09484 |
| TE_B | three_state_enable | 0.6408 | 0.0648 | 0.4306 | 0.3781 | 0.3189 | 0.203 |
| TE_B | three_state_enable | 0.6408 | 0.18 | 0.7758 | 0.772 | 0.5586 | 0.5232 |
| TE_B | three_state_disable | 0.0966 | 0.0234 | 0.2346 | 0.009698 | 0.158 | 0.005189 |
| TE_B | three_state_disable | 0.0966 | 0.0648 | 0.4546 | 0.008743 | 0.3953 | 0.006811 |
| TE_B | three_state_disable | 0.0966 | 0.18 | 1.068 | 0.008402 | 1.031 | 0.008022 |
| TE_B | three_state_disable | 0.6408 | 0.0234 | 0.3043 | 0.05845 | 0.126 | 0.6229 |
| TE_B | three_state_disable | 0.6408 | 0.0648 | 0.5168 | 0.04987 | 0.3232 | 0.5931 |
| TE_B | three_state_disable | 0.6408 | 0.18 | 1.135 | 0.04827 | 0.948 | 0.5603 |
