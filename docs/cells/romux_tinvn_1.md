# romux_tinvn_1

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** Y = not A when not TE_B, else high impedance

**Size:** 2.4 x 7.56 um = 18.14 um^2, 5 sites of romux_dh

![romux_tinvn_1](romux_tinvn_1.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A | input | 8.107 | 8.039 |
| TE_B | input | 7.387 | 7.482 |
| Y | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A=0 TE_B=0 Z=1 | 70.67 | 189.7 |
| A=0 TE_B=1 Z=0 | 109 | 736.4 |
| A=0 TE_B=1 Z=1 | 66.96 | 329.4 |
| A=1 TE_B=0 Z=0 | 99.94 | 656.4 |
| A=1 TE_B=1 Z=0 | 78.2 | 521.3 |
| A=1 TE_B=1 Z=1 | 81.75 | 415.6 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A | combinational | 0.0966 | 0.0234 | 0.2224 | 0.23 | 0.1761 | 0.1583 |
| A | combinational | 0.0966 | 0.0648 | 0.4622 | 0.5641 | 0.3463 | 0.3843 |
| A | combinational | 0.0966 | 0.18 | 1.125 | 1.488 | 0.8172 | 1.013 |
| A | combinational | 0.6408 | 0.0234 | 0.3758 | 0.292 | 0.3471 | 0.2287 |
| A | combinational | 0.6408 | 0.0648 | 0.6322 | 0.5821 | 0.5438 | 0.412 |
| A | combinational | 0.6408 | 0.18 | 1.297 | 1.493 | 1.017 | 1.013 |
| TE_B | three_state_enable | 0.0966 | 0.0234 | 0.1957 | 0.2295 | 0.1752 | 0.1581 |
| TE_B | three_state_enable | 0.0966 | 0.0648 | 0.4339 | 0.5627 | 0.3444 | 0.3838 |
| TE_B | three_state_enable | 0.0966 | 0.18 | 1.096 | 1.489 | 0.8147 | 1.012 |
| TE_B | three_state_enable | 0.6408 | 0.0234 | 0.373 | 0.3378 | 0.2574 | 0.157 |
| TE_B | three_state_enable | 0.6408 | 0.0648 | 0.6353 | 0.5918 | 0.4264 | 0.3816 |
| TE_B | three_state_enable | 0.6408 | 0.18 | 1.297 | 1.489 | 0.8955 | 1.011 |
| TE_B | three_state_disable | 0.0966 | 0.0234 | 0.2093 | 0.002893 | 0.1591 | 0.009785 |
| TE_B | three_state_disable | 0.0966 | 0.0648 | 0.4324 | 0.001638 | 0.3967 | 0.01134 |
| TE_B | three_state_disable | 0.0966 | 0.18 | 1.062 | 0.001393 | 1.051 | 0.01255 |
| TE_B | three_state_disable | 0.6408 | 0.0234 | 0.2651 | 0.3714 | 0.08432 | 0.5581 |
| TE_B | three_state_disable | 0.6408 | 0.0648 | 0.4832 | 0.09025 | 0.2988 | 0.5403 |
| TE_B | three_state_disable | 0.6408 | 0.18 | 1.11 | 0.07793 | 0.9469 | 0.5287 |
