# romux_pgtbufn_1

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A when not TE_B and not SLEEP, else high impedance

**Size:** 7.68 x 7.56 um = 58.06 um^2, 16 sites of romux_dh

![romux_pgtbufn_1](romux_pgtbufn_1.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A | input | 7.407 | 7.37 |
| TE_B | input | 3.219 | 3.198 |
| SLEEP | input | 12.11 | 11.99 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A=0 TE_B=0 Z=0 | 37.53 | 614.6 |
| A=0 TE_B=0 Z=1 | 35.76 | 371 |
| A=0 TE_B=1 Z=0 | 50.72 | 613.6 |
| A=0 TE_B=1 Z=1 | 48.95 | 370 |
| A=1 TE_B=0 Z=0 | 39.88 | 613.2 |
| A=1 TE_B=0 Z=1 | 38.12 | 369.6 |
| A=1 TE_B=1 Z=0 | 51.84 | 486.2 |
| A=1 TE_B=1 Z=1 | 50.08 | 242.6 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A | combinational | 0.0966 | 0.0234 | 0.5789 | 0.4344 | 0.6547 | 0.4848 |
| A | combinational | 0.0966 | 0.0648 | 1.012 | 1.022 | 1.059 | 0.8552 |
| A | combinational | 0.0966 | 0.18 | 2.208 | 2.668 | 1.871 | 1.597 |
| A | combinational | 0.6408 | 0.0234 | 0.741 | 0.4367 | 0.8736 | 0.4894 |
| A | combinational | 0.6408 | 0.0648 | 1.176 | 1.022 | 1.282 | 0.8578 |
| A | combinational | 0.6408 | 0.18 | 2.371 | 2.661 | 2.098 | 1.601 |
| TE_B | three_state_enable | 0.0966 | 0.0234 | 1.304 | 0.4304 | 0.8397 | 0.6839 |
| TE_B | three_state_enable | 0.0966 | 0.0648 | 1.745 | 1.013 | 1.4 | 1.106 |
| TE_B | three_state_enable | 0.0966 | 0.18 | 2.943 | 2.653 | 2.317 | 1.744 |
| TE_B | three_state_enable | 0.6408 | 0.0234 | 1.472 | 0.4305 | 1.062 | 0.6583 |
| TE_B | three_state_enable | 0.6408 | 0.0648 | 1.914 | 1.014 | 1.613 | 1.091 |
| TE_B | three_state_enable | 0.6408 | 0.18 | 3.111 | 2.654 | 2.527 | 1.738 |
| TE_B | three_state_disable | 0.0966 | 0.0234 | 0.2016 | 0.02014 | 0.3887 | 0.01732 |
| TE_B | three_state_disable | 0.0966 | 0.0648 | 0.4334 | 0.01817 | 0.6415 | 0.01638 |
| TE_B | three_state_disable | 0.0966 | 0.18 | 1.069 | 0.01753 | 1.339 | 0.01555 |
| TE_B | three_state_disable | 0.6408 | 0.0234 | 0.2849 | 0.04417 | 0.5235 | 0.02124 |
| TE_B | three_state_disable | 0.6408 | 0.0648 | 0.5128 | 0.03683 | 0.778 | 0.01991 |
| TE_B | three_state_disable | 0.6408 | 0.18 | 1.151 | 0.03539 | 1.475 | 0.01941 |
