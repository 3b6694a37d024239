# romux_fsmux2: leakage against delay over its sizes

Run: `make report` at commit 396f61b3ec8c.

Written by romux/fsweep.py (`make fsweep`, part of `make report`); points in cells/fsmux2/fsmux2.yaml `sweep:`, data in build/fsweep/points.csv. Each point is the drive-2 record with the devices of each axis set to its widths (um, each series half; select inverter as recorded), schematic, run beside sg13g2_mux2_1 and the record's own cells on the library's benches unchanged: worst-state standby leakage over every input state (romux.leak) at ss125 (mos_ss 1.2 V 125 C) and the delay bench (romux.dynamic: A0, 10 fF, 100 ps ramp, mean of both edges) at typ.

sg13g2_mux2_1: 1517 pA, 133 ps. Bars ([spec: bar forced-stack leakage], [spec: bar forced-stack delay]): leakage at most 0.2x (303 pA), romux_fsmux2_2's delay within 2x (266 ps).

**No point meets both bars.** The lowest delay at any point meeting the leakage bar is 396 ps = **2.97x** sg13g2_mux2_1 (aoi 0.15/0.15, out 0.30/0.45; leakage 0.10x), against the 2x bar. At its aoi widths every other out width is slower, up to 4.92x at out 1.48/2.24. The least-leaky point meeting the delay bar, aoi 3.00/4.50, out 1.00/1.50 (1.92x), leaks 3.55x sg13g2_mux2_1's (18x the leakage bar). The fastest point, aoi 8.00/12.00, out 1.48/2.24, reaches 1.66x at 9.41x the leakage.

The delay bench drives A0 from an ideal source: the input capacitance of the wide points costs them nothing here, and would in a real chain.

Checked: sg13g2_mux2_1, romux_fsmux2_1, romux_fsmux2_2 (the record's drives at their sweep points) give the library benches' own figures within 0.005 (romux.leak.results, romux.dynamic.results).

## Pareto front

| point | aoi N/P | out N/P | leak ss125 worst pA | / ref | delay typ ps | / ref | leakage bar | record |
|---|---|---|---|---|---|---|---|---|
| fsweep_00 | 0.15/0.15 | 0.20/0.30 | 149 | 0.10 | 404 | 3.03 | met |  |
| fsweep_01 | 0.15/0.15 | 0.30/0.45 | 154 | 0.10 | 396 | 2.97 | met | romux_fsmux2_1 |
| fsweep_22 | 0.50/0.75 | 0.30/0.45 | 893 | 0.59 | 395 | 2.97 | over |  |
| fsweep_23 | 0.50/0.75 | 0.60/0.90 | 914 | 0.60 | 372 | 2.79 | over |  |
| fsweep_29 | 0.74/1.00 | 0.60/0.90 | 1218 | 0.80 | 337 | 2.53 | over |  |
| fsweep_32 | 1.00/1.50 | 0.60/0.90 | 1810 | 1.19 | 318 | 2.39 | over |  |
| fsweep_33 | 1.00/1.50 | 1.00/1.50 | 1841 | 1.21 | 314 | 2.35 | over |  |
| fsweep_35 | 2.00/3.00 | 0.60/0.90 | 3587 | 2.36 | 289 | 2.17 | over |  |
| fsweep_36 | 2.00/3.00 | 1.00/1.50 | 3618 | 2.38 | 271 | 2.03 | over |  |
| fsweep_37 | 2.00/3.00 | 1.48/2.24 | 3658 | 2.41 | 269 | 2.02 | over |  |
| fsweep_39 | 3.00/4.50 | 1.00/1.50 | 5389 | 3.55 | 256 | 1.92 | over |  |
| fsweep_41 | 8.00/12.00 | 1.00/1.50 | 14232 | 9.38 | 235 | 1.76 | over |  |
| fsweep_42 | 8.00/12.00 | 1.48/2.24 | 14273 | 9.41 | 221 | 1.66 | over |  |

## Every point: leakage / delay, each as a ratio to sg13g2_mux2_1

Rows: aoi N/P; columns: out N/P; **bold**: meets the leakage bar; blank: not swept.

| aoi \ out | 0.20/0.30 | 0.30/0.45 | 0.50/0.75 | 0.60/0.90 | 0.74/1.12 | 1.00/1.50 | 1.48/2.24 |
|---|---|---|---|---|---|---|---|
| 0.15/0.15 | **0.10 / 3.03** | **0.10 / 2.97** | **0.14 / 3.13** | **0.16 / 3.27** | **0.20 / 3.51** | 0.25 / 3.98 | 0.36 / 4.92 |
| 0.20/0.15 | **0.10 / 3.16** | **0.10 / 3.11** | **0.14 / 3.28** | **0.16 / 3.43** | **0.20 / 3.68** | 0.25 / 4.16 |  |
| 0.30/0.15 | **0.10 / 3.15** | **0.11 / 3.08** | **0.14 / 3.20** | **0.17 / 3.33** | 0.20 / 3.54 | 0.26 / 3.97 |  |
| 0.30/0.40 |  | 0.31 / 3.19 |  | 0.32 / 3.25 | 0.33 / 3.38 | 0.34 / 3.67 | 0.37 / 4.30 |
| 0.50/0.75 |  | 0.59 / 2.97 |  | 0.60 / 2.79 | 0.61 / 2.82 | 0.62 / 2.95 |  |
| 0.30/0.30 |  |  |  |  | 0.25 / 3.53 |  |  |
| 0.74/1.00 |  |  |  | 0.80 / 2.53 |  | 0.82 / 2.57 | 0.85 / 2.77 |
| 1.00/1.50 |  |  |  | 1.19 / 2.39 |  | 1.21 / 2.35 | 1.24 / 2.45 |
| 2.00/3.00 |  |  |  | 2.36 / 2.17 |  | 2.38 / 2.03 | 2.41 / 2.02 |
| 3.00/4.50 |  |  |  | 306.99 / 2.09 |  | 3.55 / 1.92 | 309.48 / 1.87 |
| 8.00/12.00 |  |  |  |  |  | 9.38 / 1.76 | 9.41 / 1.66 |

Post-layout figures of the record's cells: report/README.md, "Forced-stack mux2 against sg13g2_mux2_1" (extracted netlists).

![sweep](fsmux2_sweep.png)
