# romux_pgtbufn_2

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A when not TE_B and not SLEEP, else high impedance

**Size:** 7.68 x 7.56 um = 58.06 um^2, 16 sites of romux_dh

![romux_pgtbufn_2](romux_pgtbufn_2.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A | input | 7.4 | 7.328 |
| TE_B | input | 3.219 | 3.197 |
| SLEEP | input | 12.11 | 11.97 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A=0 TE_B=0 Z=0 | 38.46 | 668.6 |
| A=0 TE_B=0 Z=1 | 38.34 | 391 |
| A=0 TE_B=1 Z=0 | 51.65 | 667.5 |
| A=0 TE_B=1 Z=1 | 51.54 | 389.9 |
| A=1 TE_B=0 Z=0 | 40.81 | 667.2 |
| A=1 TE_B=0 Z=1 | 40.7 | 389.6 |
| A=1 TE_B=1 Z=0 | 52.77 | 540.2 |
| A=1 TE_B=1 Z=1 | 52.66 | 262.6 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A | combinational | 0.0966 | 0.0234 | 0.5743 | 0.3958 | 0.5899 | 0.4194 |
| A | combinational | 0.0966 | 0.0648 | 0.9448 | 0.8884 | 0.9138 | 0.7062 |
| A | combinational | 0.0966 | 0.18 | 1.959 | 2.284 | 1.549 | 1.245 |
| A | combinational | 0.6408 | 0.0234 | 0.7407 | 0.4002 | 0.8214 | 0.4197 |
| A | combinational | 0.6408 | 0.0648 | 1.114 | 0.8907 | 1.147 | 0.705 |
| A | combinational | 0.6408 | 0.18 | 2.127 | 2.278 | 1.782 | 1.244 |
| TE_B | three_state_enable | 0.0966 | 0.0234 | 1.371 | 0.3902 | 0.6614 | 0.5388 |
| TE_B | three_state_enable | 0.0966 | 0.0648 | 1.756 | 0.8798 | 1.103 | 0.8899 |
| TE_B | three_state_enable | 0.0966 | 0.18 | 2.775 | 2.27 | 1.842 | 1.403 |
| TE_B | three_state_enable | 0.6408 | 0.0234 | 1.536 | 0.3901 | 0.8943 | 0.5114 |
| TE_B | three_state_enable | 0.6408 | 0.0648 | 1.922 | 0.8797 | 1.323 | 0.8678 |
| TE_B | three_state_enable | 0.6408 | 0.18 | 2.94 | 2.27 | 2.055 | 1.393 |
| TE_B | three_state_disable | 0.0966 | 0.0234 | 0.2142 | 0.02235 | 0.4117 | 0.01957 |
| TE_B | three_state_disable | 0.0966 | 0.0648 | 0.4453 | 0.01964 | 0.66 | 0.01831 |
| TE_B | three_state_disable | 0.0966 | 0.18 | 1.072 | 0.01977 | 1.342 | 0.01759 |
| TE_B | three_state_disable | 0.6408 | 0.0234 | 0.307 | 0.04873 | 0.5519 | 0.02288 |
| TE_B | three_state_disable | 0.6408 | 0.0648 | 0.5322 | 0.03941 | 0.8018 | 0.02125 |
| TE_B | three_state_disable | 0.6408 | 0.18 | 1.161 | 0.03662 | 1.484 | 0.02066 |
