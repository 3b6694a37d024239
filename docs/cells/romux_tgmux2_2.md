# romux_tgmux2_2

Run: `make area datasheets` at commit e45eeef05b4b.

Written by romux/datasheet.py (`make datasheets`); do not edit.

**Function:** X = A1 if S else A0

**Size:** 3.36 x 7.56 um = 25.4 um^2, 7 sites of romux_dh

![romux_tgmux2_2](romux_tgmux2_2.png)

## Pins

| pin | direction | C rise (fF) | C fall (fF) |
|---|---|---|---|
| A0 | input | 3.147 | 3.148 |
| A1 | input | 3.147 | 3.146 |
| S | input | 7.614 | 7.609 |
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
| A0 | combinational | 0.0966 | 0.0234 | 0.2059 | 0.07565 | 0.2293 | 0.07651 |
| A0 | combinational | 0.0966 | 0.0648 | 0.2702 | 0.1533 | 0.2901 | 0.1345 |
| A0 | combinational | 0.0966 | 0.18 | 0.4326 | 0.3808 | 0.4265 | 0.2983 |
| A0 | combinational | 0.6408 | 0.0234 | 0.3808 | 0.087 | 0.3962 | 0.08736 |
| A0 | combinational | 0.6408 | 0.0648 | 0.4482 | 0.1592 | 0.4605 | 0.1425 |
| A0 | combinational | 0.6408 | 0.18 | 0.6115 | 0.3827 | 0.5989 | 0.3015 |
| A1 | combinational | 0.0966 | 0.0234 | 0.2037 | 0.07544 | 0.2316 | 0.07659 |
| A1 | combinational | 0.0966 | 0.0648 | 0.268 | 0.1532 | 0.2922 | 0.1345 |
| A1 | combinational | 0.0966 | 0.18 | 0.4305 | 0.3815 | 0.4286 | 0.2983 |
| A1 | combinational | 0.6408 | 0.0234 | 0.3807 | 0.08703 | 0.3971 | 0.08746 |
| A1 | combinational | 0.6408 | 0.0648 | 0.448 | 0.1592 | 0.4614 | 0.1424 |
| A1 | combinational | 0.6408 | 0.18 | 0.6113 | 0.3834 | 0.5998 | 0.3014 |
| S | combinational | 0.0966 | 0.0234 | 0.211 | 0.07569 | 0.2302 | 0.07662 |
| S | combinational | 0.0966 | 0.0648 | 0.2753 | 0.1529 | 0.2908 | 0.1345 |
| S | combinational | 0.0966 | 0.18 | 0.438 | 0.382 | 0.4272 | 0.2984 |
| S | combinational | 0.6408 | 0.0234 | 0.3548 | 0.09454 | 0.3795 | 0.09402 |
| S | combinational | 0.6408 | 0.0648 | 0.4231 | 0.1628 | 0.4446 | 0.1464 |
| S | combinational | 0.6408 | 0.18 | 0.586 | 0.3844 | 0.5838 | 0.3035 |
