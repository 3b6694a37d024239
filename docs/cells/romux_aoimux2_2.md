# romux_aoimux2_2

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 3.36 x 7.56 um = 25.4 um^2, 7 sites of romux_dh

![romux_aoimux2_2](romux_aoimux2_2.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 3.986 | 3.985 |
| A1 | input | 4.172 | 4.108 |
| S | input | 7.321 | 7.324 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A0=0 A1=0 S=0 | 241.4 | 1118 |
| A0=0 A1=0 S=1 | 243.4 | 1325 |
| A0=0 A1=1 S=0 | 258.3 | 1205 |
| A0=0 A1=1 S=1 | 268.3 | 1338 |
| A0=1 A1=0 S=0 | 199 | 1355 |
| A0=1 A1=0 S=1 | 238.1 | 1397 |
| A0=1 A1=1 S=0 | 219.4 | 1342 |
| A0=1 A1=1 S=1 | 272.9 | 1337 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A0 | combinational | 0.0966 | 0.0234 | 0.1753 | 0.06651 | 0.1835 | 0.05999 |
| A0 | combinational | 0.0966 | 0.0648 | 0.2361 | 0.1465 | 0.2368 | 0.1181 |
| A0 | combinational | 0.0966 | 0.18 | 0.3976 | 0.377 | 0.3677 | 0.2859 |
| A0 | combinational | 0.6408 | 0.0234 | 0.3371 | 0.07795 | 0.3277 | 0.07556 |
| A0 | combinational | 0.6408 | 0.0648 | 0.3993 | 0.1515 | 0.3864 | 0.1285 |
| A0 | combinational | 0.6408 | 0.18 | 0.5607 | 0.3785 | 0.5197 | 0.29 |
| A1 | combinational | 0.0966 | 0.0234 | 0.1581 | 0.06472 | 0.1725 | 0.05854 |
| A1 | combinational | 0.0966 | 0.0648 | 0.2182 | 0.1449 | 0.2245 | 0.1168 |
| A1 | combinational | 0.0966 | 0.18 | 0.379 | 0.3766 | 0.3543 | 0.2861 |
| A1 | combinational | 0.6408 | 0.0234 | 0.2914 | 0.0768 | 0.327 | 0.07371 |
| A1 | combinational | 0.6408 | 0.0648 | 0.3539 | 0.1506 | 0.3822 | 0.1258 |
| A1 | combinational | 0.6408 | 0.18 | 0.5147 | 0.3788 | 0.5138 | 0.2898 |
| S | combinational | 0.0966 | 0.0234 | 0.2141 | 0.06653 | 0.2577 | 0.06753 |
| S | combinational | 0.0966 | 0.0648 | 0.275 | 0.1465 | 0.3139 | 0.1254 |
| S | combinational | 0.0966 | 0.18 | 0.4364 | 0.3773 | 0.4468 | 0.2916 |
| S | combinational | 0.6408 | 0.0234 | 0.3224 | 0.08024 | 0.3708 | 0.08175 |
| S | combinational | 0.6408 | 0.0648 | 0.3832 | 0.1517 | 0.4266 | 0.1339 |
| S | combinational | 0.6408 | 0.18 | 0.5439 | 0.379 | 0.5584 | 0.2953 |
