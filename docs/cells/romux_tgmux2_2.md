# romux_tgmux2_2

Run: `make area datasheets` at commit 8e5eaf637b90.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 3.36 x 7.56 um = 25.4 um^2, 7 sites of romux_dh

![romux_tgmux2_2](romux_tgmux2_2.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 3.142 | 3.14 |
| A1 | input | 3.113 | 3.108 |
| S | input | 6.613 | 6.607 |
| X | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Standby leakage per input state

| state | typ (pA) | slow (pA) |
|---|---|---|
| A0=0 A1=0 S=0 | 208.8 | 1103 |
| A0=0 A1=0 S=1 | 233 | 1325 |
| A0=0 A1=1 S=0 | 275 | 1684 |
| A0=0 A1=1 S=1 | 234.1 | 1418 |
| A0=1 A1=0 S=0 | 209.9 | 1196 |
| A0=1 A1=0 S=1 | 299.2 | 1906 |
| A0=1 A1=1 S=0 | 192.4 | 1207 |
| A0=1 A1=1 S=1 | 216.6 | 1429 |

## Timing at typ (Liberty table points)

| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |
|---|---|---|---|---|---|---|---|
| A0 | combinational | 0.0966 | 0.0234 | 0.1981 | 0.07615 | 0.2193 | 0.0757 |
| A0 | combinational | 0.0966 | 0.0648 | 0.2609 | 0.1541 | 0.2775 | 0.1336 |
| A0 | combinational | 0.0966 | 0.18 | 0.4227 | 0.3833 | 0.4122 | 0.2993 |
| A0 | combinational | 0.6408 | 0.0234 | 0.3685 | 0.0875 | 0.3818 | 0.08694 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4338 | 0.1603 | 0.4434 | 0.1419 |
| A0 | combinational | 0.6408 | 0.18 | 0.596 | 0.3841 | 0.5802 | 0.3024 |
| A1 | combinational | 0.0966 | 0.0234 | 0.1949 | 0.07576 | 0.2212 | 0.07589 |
| A1 | combinational | 0.0966 | 0.0648 | 0.2576 | 0.1542 | 0.2795 | 0.1338 |
| A1 | combinational | 0.0966 | 0.18 | 0.4195 | 0.3838 | 0.4143 | 0.2994 |
| A1 | combinational | 0.6408 | 0.0234 | 0.3669 | 0.08732 | 0.3818 | 0.0875 |
| A1 | combinational | 0.6408 | 0.0648 | 0.432 | 0.1603 | 0.4435 | 0.142 |
| A1 | combinational | 0.6408 | 0.18 | 0.5944 | 0.3852 | 0.5802 | 0.3024 |
| S | combinational | 0.0966 | 0.0234 | 0.2053 | 0.07611 | 0.222 | 0.0758 |
| S | combinational | 0.0966 | 0.0648 | 0.268 | 0.154 | 0.2802 | 0.1337 |
| S | combinational | 0.0966 | 0.18 | 0.4301 | 0.3837 | 0.4151 | 0.2993 |
| S | combinational | 0.6408 | 0.0234 | 0.3407 | 0.09456 | 0.3642 | 0.094 |
| S | combinational | 0.6408 | 0.0648 | 0.4065 | 0.163 | 0.4264 | 0.1454 |
| S | combinational | 0.6408 | 0.18 | 0.5684 | 0.3863 | 0.5637 | 0.3045 |
