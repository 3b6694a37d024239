# romux_tinvn_2

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** Y = not A when not TE_B, else high impedance

**Size:** 2.4 x 7.56 um = 18.14 um^2, 5 sites of romux_dh

![romux_tinvn_2](romux_tinvn_2.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A | input | 10.89 | 10.76 |
| TE_B | input | 10.45 | 10.56 |
| Y | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A=0 TE_B=0 Z=1 | 120.3 | 307.1 |
| A=0 TE_B=1 Z=0 | 172.7 | 1178 |
| A=0 TE_B=1 Z=1 | 88.62 | 364.4 |
| A=1 TE_B=0 Z=0 | 178.8 | 1241 |
| A=1 TE_B=1 Z=0 | 111.1 | 748.2 |
| A=1 TE_B=1 Z=1 | 118.2 | 536.8 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A | combinational | 0.0966 | 0.0234 | 0.1431 | 0.1272 | 0.1211 | 0.09055 |
| A | combinational | 0.0966 | 0.0648 | 0.2638 | 0.2943 | 0.2071 | 0.2034 |
| A | combinational | 0.0966 | 0.18 | 0.5963 | 0.7593 | 0.4434 | 0.5186 |
| A | combinational | 0.6408 | 0.0234 | 0.2705 | 0.2047 | 0.261 | 0.1689 |
| A | combinational | 0.6408 | 0.0648 | 0.4269 | 0.3439 | 0.3884 | 0.2636 |
| A | combinational | 0.6408 | 0.18 | 0.7676 | 0.7664 | 0.6416 | 0.5335 |
| TE_B | three_state_enable | 0.0966 | 0.0234 | 0.1233 | 0.1221 | 0.1367 | 0.09165 |
| TE_B | three_state_enable | 0.0966 | 0.0648 | 0.243 | 0.2931 | 0.2217 | 0.2032 |
| TE_B | three_state_enable | 0.0966 | 0.18 | 0.5745 | 0.7573 | 0.4572 | 0.518 |
| TE_B | three_state_enable | 0.6408 | 0.0234 | 0.2511 | 0.2411 | 0.245 | 0.09923 |
| TE_B | three_state_enable | 0.6408 | 0.0648 | 0.4347 | 0.3777 | 0.3301 | 0.2028 |
| TE_B | three_state_enable | 0.6408 | 0.18 | 0.7755 | 0.7683 | 0.5638 | 0.5161 |
| TE_B | three_state_disable | 0.0966 | 0.0234 | 0.2411 | 0.01359 | 0.1915 | 0.004397 |
| TE_B | three_state_disable | 0.0966 | 0.0648 | 0.4558 | 0.01098 | 0.4304 | 0.005623 |
| TE_B | three_state_disable | 0.0966 | 0.18 | 1.063 | 0.009849 | 1.068 | 0.006892 |
| TE_B | three_state_disable | 0.6408 | 0.0234 | 0.3185 | 0.3201 | 0.1424 | 0.6246 |
| TE_B | three_state_disable | 0.6408 | 0.0648 | 0.5245 | 0.3254 | 0.3493 | 0.5953 |
| TE_B | three_state_disable | 0.6408 | 0.18 | 1.139 | 0.07014 | 0.9799 | 0.5627 |
