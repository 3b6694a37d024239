# romux: comparison after and before layout

Run: `make report` at commit 396f61b3ec8c.

Written by romux/report.py (`make report`); every number names its bench. The first table is post-layout (extracted netlists, romux/postlayout.py) with the pre-layout figures beside it; the tables after it are schematic-level (pre-layout).

Corners: **typ** mos_tt 1.2 V 25 C; **slow** mos_ss 1.08 V 125 C; **tt125** mos_tt 1.2 V 125 C; **ss125** mos_ss 1.2 V 125 C; **ff125** mos_ff 1.2 V 125 C

STSCL operating point (tech/stscl.yaml): I_tail = 10 nA, V_SW = 220 mV; the STSCL rows add 1/16 of a romux_sclbias (its standby leakage and area).

## Post-layout ranking (extracted netlists)

Every figure is post-layout, with the pre-layout (schematic) figure and the change beside it: `post (pre, change)`. Laid romux cells are Magic netlists (`make extract`): R+C for delay and wake-up, devices + C for leakage (at DC the extracted resistors carry pA: R+C gave the same currents within 2.5% at typ in twice the time); the kit's mux2_1, mux4_1 and ebufn_2 are extracted by the same extractor from the kit's own GDS. The benches are the schematic ones (`romux.leak`, `romux.dynamic`) run unchanged on these netlists (romux/postlayout.py, decks in build/post/leak/sim/ and build/post/dynamic/sim/). Ranked by worst-state standby leakage at ff125, wake-up cost beside it. Area: the laid prBoundary (kit cells: the kit's); pre-layout area is the device-sum estimate.

Delay: data input, 10 fF load, 100 ps ramp; leakage in pA, average / worst state.

| rank | topology | cell | leak ff125 avg / worst | wake-up time (typ) | wake-up energy (typ) | leak typ avg / worst | leak slow avg / worst | delay typ | delay slow | area um2 | note |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | STSCL mux2 (+1/16 bias cell) | romux_sclmux2 | 2777.2 (2777.5, -0%) / 2777.3 (2777.6, -0%) | 16288.10 ns (4704.73 ns, +246%) | 490.8 fJ (180.2 fJ, +172%) | 10.5 (10.5, +0%) / 10.5 (10.5, +0%) | 85.4 (85.7, -0%) / 85.5 (85.8, -0%) | 420 ns (281 ns, +50%) | 421 ns (279 ns, +51%) | 117.5 (23.5, +399%) |  |
| 2 | STSCL mux4 (+1/16 bias cell) | romux_sclmux4 | 2782.4 (2781.1, +0%) / 2782.5 (2781.1, +0%) | 18620.50 ns (4914.32 ns, +279%) | 564.2 fJ (189.3 fJ, +198%) | 10.5 (10.5, +0%) / 10.5 (10.5, +0%) | 91.6 (90.4, +1%) / 91.7 (90.5, +1%) | n/a | n/a | 171.9 (33.7, +411%) |  |
| 3 | power-gated tri-state buffer | romux_pgtbufn_1 | 2737.8 (2738.2, -0%) / 3069.7 (3070.0, -0%) | 3.64 ns (2.77 ns, +32%) | 96.7 fJ (79.7 fJ, +21%) | 44.1 (44.1, -0%) / 51.8 (51.8, -0%) | 459.8 (460.1, -0%) / 614.5 (614.6, -0%) | 432 ps (422 ps, +2%) | 682 ps (664 ps, +3%) | 58.1 (30.1, +93%) |  |
| 4 | power-gated tri-state buffer, drive 2 | romux_pgtbufn_2 | 3177.2 (3177.6, -0%) / 3330.3 (3330.6, -0%) | 3.54 ns (2.69 ns, +32%) | 93.0 fJ (77.6 fJ, +20%) | 45.9 (45.9, -0%) / 52.8 (52.8, -0%) | 496.7 (497.1, -0%) / 668.5 (668.6, -0%) | 417 ps (432 ps, -3%) | 638 ps (661 ps, -3%) | 58.1 (30.4, +91%) |  |
| 5 | forced-stack mux2 | romux_fsmux2_1 | 3809.0 (3809.2, -0%) / 4711.5 (4711.8, -0%) | 0 (static) | 0 | 26.2 (26.2, -0%) / 28.8 (28.8, +0%) | 109.5 (109.6, -0%) / 138.1 (138.1, -0%) | 478 ps (396 ps, +21%) | 814 ps (667 ps, +22%) | 32.7 (24.6, +33%) |  |
| 6 | tri-state inverter | romux_tinvn_1 | 15854.4 (15854.4, -0%) / 26363.4 (26363.4, -0%) | 0.39 ns (0.32 ns, +21%) | 38.4 fJ (29.9 fJ, +28%) | 84.4 (84.4, -0%) / 109.0 (109.0, +0%) | 474.7 (474.8, -0%) / 736.4 (736.4, +0%) | 120 ps (105 ps, +14%) | 181 ps (158 ps, +15%) | 18.1 (6.6, +173%) |  |
| 7 | tri-state buffer | romux_tbufn_1 | 22950.2 (22950.3, -0%) / 37387.6 (37387.6, -0%) | 0.39 ns (0.32 ns, +23%) | 38.9 fJ (29.9 fJ, +30%) | 117.6 (117.6, +0%) / 154.3 (154.3, +0%) | 658.0 (658.1, -0%) / 1030.8 (1030.8, +0%) | 162 ps (140 ps, +16%) | 243 ps (209 ps, +16%) | 21.8 (8.8, +147%) |  |
| 8 | kit mux2 | sg13g2_mux2_1 | 33139.5 (33139.7, -0%) / 43496.8 (43496.8, +0%) | 0 (static) | 0 | 195.2 (195.2, -0%) / 217.3 (217.3, +0%) | 969.6 (969.8, -0%) / 1371.3 (1371.3, +0%) | 146 ps (133 ps, +10%) | 221 ps (202 ps, +10%) | 18.1 (pre n/a) |  |
| 9 | AOI mux2 | romux_aoimux2_1 | 34260.5 (34260.8, -0%) / 44068.9 (44068.9, +0%) | 0 (static) | 0 | 192.5 (192.5, -0%) / 239.5 (239.5, +0%) | 1020.6 (1020.8, -0%) / 1232.7 (1232.7, -0%) | 140 ps (132 ps, +5%) | 210 ps (200 ps, +5%) | 25.4 (13.3, +91%) |  |
| 10 | TG mux2 | romux_tgmux2_1 | 38640.4 (38640.7, -0%) / 54714.8 (54715.1, -0%) | 0 (static) | 0 | 183.5 (183.5, -0%) / 232.4 (232.4, -0%) | 1126.9 (1127.2, -0%) / 1465.9 (1466.1, -0%) | 156 ps (141 ps, +11%) | 238 ps (213 ps, +12%) | 25.4 (13.1, +95%) |  |
| 11 | kit tri-state buffer | sg13g2_ebufn_2 | 34653.4 (34654.3, -0%) / 55086.2 (55086.2, +0%) | 0.23 ns (0.21 ns, +13%) | 43.9 fJ (36.7 fJ, +20%) | 187.2 (187.2, -0%) / 266.4 (267.1, -0%) | 1052.1 (1052.1, +0%) / 1939.6 (1939.6, +0%) | 114 ps (101 ps, +12%) | 166 ps (146 ps, +14%) | 18.1 (pre n/a) |  |
| 12 | tri-state inverter pair + keeper | bench_tinvmux2 | 47883.0 (47883.2, -0%) / 57472.3 (57472.3, +0%) | 0.39 ns (0.32 ns, +21%) | 38.4 fJ (29.9 fJ, +28%) | 242.8 (242.8, -0%) / 290.7 (290.7, +0%) | 1297.4 (1297.5, -0%) / 1762.8 (1762.8, -0%) | 191 ps (148 ps, +29%) | 286 ps (218 ps, +31%) | 49.3 (19.6, +151%) |  |
| 13 | tri-state buffer pair + keeper | bench_tbufmux2 | 62075.3 (62075.5, -0%) / 71664.4 (71664.4, +0%) | 0.39 ns (0.32 ns, +23%) | 38.9 fJ (29.9 fJ, +30%) | 309.2 (309.2, +0%) / 357.1 (357.1, +0%) | 1664.0 (1664.1, -0%) / 2129.4 (2129.4, -0%) | 236 ps (182 ps, +29%) | 353 ps (270 ps, +31%) | 56.6 (24.0, +136%) |  |
| 14 | kit mux4 | sg13g2_mux4_1 | 65674.3 (65674.8, -0%) / 95797.5 (95798.0, -0%) | 0 (static) | 0 | 361.9 (361.9, -0%) / 454.4 (454.4, -0%) | 2156.2 (2156.7, -0%) / 3147.6 (3147.7, -0%) | 247 ps (206 ps, +20%) | 388 ps (322 ps, +20%) | 38.1 (pre n/a) |  |
| 15 | TG mux4 | romux_tgmux4_1 | 74394.3 (74394.8, -0%) / 108310.1 (108311.1, -0%) | 0 (static) | 0 | 350.8 (350.8, -0%) / 453.7 (453.7, +0%) | 2267.9 (2268.3, -0%) / 3014.2 (3014.6, -0%) | 253 ps (203 ps, +25%) | 398 ps (317 ps, +25%) | 47.2 (28.2, +67%) |  |

## Forced-stack mux2 against sg13g2_mux2_1 (extracted netlists)

Worst-state standby at ss125 (bar: at most 0.2 of mux2_1's) and the delay at typ with 10 fF (bar for romux_fsmux2_2: within 2x of mux2_1's); sizes and the leakage-delay sweep in cells/fsmux2/fsmux2.yaml.

| cell | leak ss125 worst | / mux2_1 | delay typ 10 fF | / mux2_1 |
|---|---|---|---|---|
| sg13g2_mux2_1 | 1517 pA | 1.00 | 146 ps | 1.00 |
| romux_fsmux2_1 | 154 pA | 0.10 | 478 ps | 3.27 |
| romux_fsmux2_2 | 245 pA | 0.16 | 505 ps | 3.45 |

## STSCL measured on extracted netlists

romux/stscl/measured.py on the post-layout netlist (R+C), bias cell extracted and fed I_tail (its IREF) at x1, x10, x100 the operating point (I_tail = 10 nA, V_SW = 220 mV, tech/stscl.yaml). Each gate under test drives one load (FO1) or four (FO4), each load on its own copy of the gate: STSCL outputs drive romux_sclmux2 A0 data inputs (S = 0), romux_scl2c's CMOS output drives sg13g2_mux2_1 A0 inputs (S = 0). Inputs: sclmux2 A0 (S = 0); sclmux4 the A0 data path (S1 = S0 = 0); scl2c A; all three driven by an sclmux2 (a real STSCL edge); c2scl's CMOS A driven by sg13g2_mux2_1 (a real CMOS edge).

- **Delay**: mean of rise and fall, from the input's 50 % (the differential crossing; c2scl: A at VDD/2) to the output's (the differential crossing; scl2c: X at VDD/2), one rising and one falling edge far enough apart for every output to settle (checked; a row that has not is run again with twice the time).
- **Swing**: STSCL outputs single-ended, half the settled differential high - low of the FO1 output; scl2c the settled high - low of its CMOS output X.
- **Tail current**: the FO1 gate's own supply current, settled, mean of both input states; scl2c with A = 1 only (with A = 0 its output mirror carries a copy of the tail too, so it draws twice the tail).
- **Max toggle**: square-wave bursts (3 periods each, ideal full-swing drive at the input) from 2^-3 to 2^1 times 1/(2 delay FO1) of the same row, 2 per octave. STSCL outputs: the frequency at which the swing reached at the end of each half period (just before the next input edge; lowest high minus highest low over the burst's second half) falls through 80% of the settled swing, interpolated in log f between the last burst reaching it and the next, which does not. scl2c's X swings rail to rail or not at all: the highest burst frequency at which X still swings (max - min over a burst's second half) 80% of its settled swing, after a third run splits the bracketing step into 8 (the next burst, 1/16 octave higher, does not).

| cell | corner | I_tail set | swing mV | tail current nA | delay FO1 | delay FO4 | max toggle FO1 | max toggle FO4 |
|---|---|---|---|---|---|---|---|---|
| romux_c2scl | typ | x1 (10 nA) | 221 | 10.16 | 295.8 ns | 441.5 ns | 678 kHz | 411 kHz |
| romux_c2scl | typ | x10 (100 nA) | 224 | 100.48 | 31.6 ns | 46.5 ns | 5.12 MHz | 3.13 MHz |
| romux_c2scl | typ | x100 (1000 nA) | 368 | 996.69 | 5.2 ns | 7.8 ns | 26.9 MHz | 16.9 MHz |
| romux_c2scl | slow | x1 (10 nA) | 226 | 10.74 | 288.8 ns | 430.9 ns | 672 kHz | 411 kHz |
| romux_c2scl | slow | x10 (100 nA) | 249 | 100.56 | 33.6 ns | 50.3 ns | 4.72 MHz | 2.92 MHz |
| romux_c2scl | slow | x100 (1000 nA) | 458 | 994.41 | 6.3 ns | 9.7 ns | 23 MHz | 14.1 MHz |
| romux_scl2c | typ | x1 (10 nA) | 1200 (CMOS X) | 10.44 | 518.1 ns | 518.1 ns | 1.31 MHz | 1.31 MHz |
| romux_scl2c | typ | x10 (100 nA) | 1200 (CMOS X) | 101.98 | 56.5 ns | 56.6 ns | 12.5 MHz | 12.5 MHz |
| romux_scl2c | typ | x100 (1000 nA) | 1200 (CMOS X) | 1006.80 | 8.9 ns | 9.0 ns | 102 MHz | 102 MHz |
| romux_scl2c | slow | x1 (10 nA) | 1080 (CMOS X) | 11.91 | 464.9 ns | 465.0 ns | 1.34 MHz | 1.34 MHz |
| romux_scl2c | slow | x10 (100 nA) | 1080 (CMOS X) | 103.81 | 57.8 ns | 57.9 ns | 12.2 MHz | 12.2 MHz |
| romux_scl2c | slow | x100 (1000 nA) | 1080 (CMOS X) | 1014.33 | 10.0 ns | 10.0 ns | 96.1 MHz | 96.1 MHz |
| romux_sclmux2 | typ | x1 (10 nA) | 220 | 10.12 | 298.9 ns | 436.3 ns | 618 kHz | 383 kHz |
| romux_sclmux2 | typ | x10 (100 nA) | 222 | 100.30 | 30.8 ns | 45.3 ns | 4.68 MHz | 2.98 MHz |
| romux_sclmux2 | typ | x100 (1000 nA) | 363 | 995.59 | 5.3 ns | 7.8 ns | 23.7 MHz | 15.3 MHz |
| romux_sclmux2 | slow | x1 (10 nA) | 217 | 10.51 | 312.5 ns | 448.4 ns | 574 kHz | 372 kHz |
| romux_sclmux2 | slow | x10 (100 nA) | 242 | 100.17 | 35.7 ns | 51.8 ns | 4.06 MHz | 2.64 MHz |
| romux_sclmux2 | slow | x100 (1000 nA) | 418 | 993.24 | 6.7 ns | 9.8 ns | 19.9 MHz | 12.9 MHz |
| romux_sclmux4 | typ | x1 (10 nA) | 219 | 10.12 | 461.4 ns | 605.6 ns | 387 kHz | 281 kHz |
| romux_sclmux4 | typ | x10 (100 nA) | 221 | 100.24 | 46.8 ns | 61.9 ns | 3.05 MHz | 2.2 MHz |
| romux_sclmux4 | typ | x100 (1000 nA) | 356 | 994.46 | 8.0 ns | 10.5 ns | 15.9 MHz | 11.6 MHz |
| romux_sclmux4 | slow | x1 (10 nA) | 212 | 10.48 | 475.8 ns | 614.1 ns | 369 kHz | 276 kHz |
| romux_sclmux4 | slow | x10 (100 nA) | 238 | 100.03 | 54.2 ns | 70.8 ns | 2.59 MHz | 1.92 MHz |
| romux_sclmux4 | slow | x100 (1000 nA) | 385 | 990.72 | 9.7 ns | 12.9 ns | 14.7 MHz | 10.7 MHz |

## Pre-layout ranking by worst-state standby leakage at ff125 (pA)

| rank | topology | cell | leak typ avg / worst | leak slow avg / worst | leak tt125 worst | leak ss125 worst | leak ff125 worst | wake-up time | wake-up energy | delay | area um2 | truth typ+slow |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | STSCL mux2 (+1/16 bias cell) | romux_sclmux2 | 10.5 / 10.5 | 85.7 / 85.8 | 648.0 | 92.8 | 2777.6 | 4704.73 ns | 180.2 fJ | 281 ns | 117.5 | pass |
| 2 | STSCL mux4 (+1/16 bias cell) | romux_sclmux4 | 10.5 / 10.5 | 90.4 / 90.5 | 651.1 | 98.1 | 2781.1 | 4914.32 ns | 189.3 fJ | n/a | 171.9 | pass |
| 3 | power-gated tri-state buffer | romux_pgtbufn_1 | 44.1 / 51.8 | 460.1 / 614.6 | 1186.8 | 672.7 | 3070.0 | 2.77 ns | 79.7 fJ | 422 ps | 58.1 | pass |
| 4 | power-gated tri-state buffer, drive 2 | romux_pgtbufn_2 | 45.9 / 52.8 | 497.1 / 668.6 | 1295.9 | 730.3 | 3330.6 | 2.69 ns | 77.6 fJ | 432 ps | 58.1 | pass |
| 5 | forced-stack mux2 | romux_fsmux2_1 | 26.2 / 28.8 | 109.6 / 138.1 | 751.1 | 154.2 | 4711.8 | 0 (static) | 0 | 396 ps | 32.7 | pass |
| 6 | tri-state inverter | romux_tinvn_1 | 84.4 / 109.0 | 474.8 / 736.4 | 4946.2 | 814.3 | 26363.4 | 0.32 ns | 29.9 fJ | 105 ps | 18.1 | pass |
| 7 | tri-state buffer | romux_tbufn_1 | 117.6 / 154.3 | 658.1 / 1030.8 | 6968.8 | 1140.0 | 37387.6 | 0.32 ns | 29.9 fJ | 140 ps | 21.8 | pass |
| 8 | kit mux2 | sg13g2_mux2_1 | 195.2 / 217.3 | 969.8 / 1371.3 | 8547.9 | 1517.4 | 43496.8 | 0 (static) | 0 | 133 ps | 18.1 (kit LEF) | pass |
| 9 | AOI mux2 | romux_aoimux2_1 | 192.5 / 239.5 | 1020.8 / 1232.7 | 8489.8 | 1358.3 | 44068.9 | 0 (static) | 0 | 132 ps | 25.4 | pass |
| 10 | TG mux2 | romux_tgmux2_1 | 183.5 / 232.4 | 1127.2 / 1466.1 | 10367.6 | 1619.0 | 54715.1 | 0 (static) | 0 | 141 ps | 25.4 | pass |
| 11 | kit tri-state buffer | sg13g2_ebufn_2 | 187.2 / 267.1 | 1052.1 / 1939.6 | 10774.0 | 2135.9 | 55086.2 | 0.21 ns | 36.7 fJ | 101 ps | 18.1 (kit LEF) | pass |
| 12 | tri-state inverter pair + keeper | bench_tinvmux2 | 242.8 / 290.7 | 1297.5 / 1762.8 | 11055.0 | 1952.9 | 57472.3 | 0.32 ns | 29.9 fJ | 148 ps | not laid | pass |
| 13 | tri-state buffer pair + keeper | bench_tbufmux2 | 309.2 / 357.1 | 1664.1 / 2129.4 | 13772.5 | 2357.5 | 71664.4 | 0.32 ns | 29.9 fJ | 182 ps | not laid | pass |
| 14 | kit mux4 | sg13g2_mux4_1 | 361.9 / 454.4 | 2156.7 / 3147.7 | 18737.7 | 3487.2 | 95798.0 | 0 (static) | 0 | 206 ps | 38.1 (kit LEF) | pass |
| 15 | TG mux4 | romux_tgmux4_1 | 350.8 / 453.7 | 2268.3 / 3014.6 | 20680.7 | 3332.3 | 108311.1 | 0 (static) | 0 | 203 ps | 47.2 | pass |

Benches behind each column:
- leakage: `romux.leak` (`make leak`, `make leak125`), decks build/sim/leak_<corner>/; one ngspice session per corner, every input state; total = I_VDD + current delivered by input sources at a non-zero level; tri-state outputs held by an ideal source at the bus level; STSCL in standby (SLEEP high, reference off).
- delay: `romux.dynamic` deck build/sim/delay_cmos_typ (CMOS: data input A0/A, 10 fF load, 100 ps ramp, mean of both edges at 50%) and build/sim/stscl_dyn_typ (STSCL: differential A0 step, same load per output, zero crossing), typ corner.
- wake-up: `romux.dynamic` decks build/sim/stscl_dyn_typ (SLEEP falling with the reference switched on, bias cell and one STSCL mux on its own supply, to 80% V_SW) and build/sim/tri_wake_typ (TE_B falling, bus held opposite by romux_keeper_1, to 90% of the rail); energy = VDD x charge drawn from VDD. Static CMOS cells have no standby state: zero by construction. The composites use their driver's figure.
- area: the laid cell's prBoundary in the library GDS (`make cells`; per cell with its kit counterpart in docs/area.md, `make area`), 'not laid' until the cell's generator exists; kit cells from the kit LEF's SIZE.
- truth: `romux.truth` (`make truth`), full truth table at typ and slow.

## STSCL with its bias cell shared over N gates (average standby, pA)

| corner | sclmux2 alone | N=1 | N=16 | N=256 | bias cell alone | sclmux2 active current |
|---|---|---|---|---|---|---|
| typ | 7.1 | 61.0 | 10.5 | 7.3 | 53.9 | 10.12 nA |
| slow | 62.8 | 429.2 | 85.7 | 64.2 | 366.4 | 10.50 nA |
| tt125 | 514.9 | 2643.3 | 647.9 | 523.2 | 2128.4 | 11.43 nA |
| ss125 | 67.4 | 473.0 | 92.8 | 69.0 | 405.6 | 10.61 nA |
| ff125 | 2094.8 | 13018.1 | 2777.5 | 2137.5 | 10923.3 | 12.79 nA |

## Every cell (pA; average and worst state)

| cell | typ avg | typ worst | slow avg | slow worst | tt125 avg | tt125 worst | ss125 avg | ss125 worst | ff125 avg | ff125 worst | worst state at typ |
|---|---|---|---|---|---|---|---|---|---|---|---|
| romux_keeper_1 | 40.3 | 44.1 | 190.5 | 305.4 | 1606.3 | 2635.8 | 207.0 | 328.1 | 10852.1 | 18608.2 | {'Z': 1} |
| romux_c2scl | 40.9 | 53.0 | 244.8 | 355.9 | 1863.9 | 2527.7 | 268.7 | 392.1 | 9133.7 | 13062.7 | {'A': 1} |
| romux_scl2c | 122.1 | 122.1 | 907.0 | 907.1 | 6570.6 | 6570.8 | 977.8 | 977.8 | 38934.5 | 38936.2 | {'A': 1} |
| romux_sclbias | 53.9 | 53.9 | 366.4 | 366.4 | 2128.4 | 2128.4 | 405.6 | 405.6 | 10923.3 | 10923.3 | {'IREF': 0, 'VSW': 1} |
| romux_aoimux2_1 | 192.5 | 239.5 | 1020.8 | 1232.7 | 6852.9 | 8489.8 | 1130.9 | 1358.3 | 34260.8 | 44068.9 | {'A0': 1, 'A1': 1, 'S': 1} |
| romux_aoimux2_2 | 242.6 | 272.9 | 1302.3 | 1396.8 | 8878.3 | 9893.5 | 1442.1 | 1545.1 | 44377.8 | 50499.8 | {'A0': 1, 'A1': 1, 'S': 1} |
| romux_aoimux2_4 | 342.8 | 391.9 | 1865.4 | 2277.3 | 12929.2 | 15754.5 | 2064.5 | 2521.7 | 64612.4 | 81297.8 | {'A0': 0, 'A1': 1, 'S': 0} |
| romux_fsmux2_1 | 26.2 | 28.8 | 109.6 | 138.1 | 582.1 | 751.1 | 121.7 | 154.2 | 3809.2 | 4711.8 | {'A0': 0, 'A1': 0, 'S': 0} |
| romux_fsmux2_2 | 47.2 | 53.6 | 166.6 | 222.1 | 854.5 | 1171.0 | 185.4 | 245.4 | 4964.2 | 6556.9 | {'A0': 0, 'A1': 0, 'S': 0} |
| romux_tgmux2_1 | 183.5 | 232.4 | 1127.2 | 1466.1 | 7595.3 | 10367.6 | 1245.0 | 1619.0 | 38640.7 | 54715.1 | {'A0': 1, 'A1': 0, 'S': 1} |
| romux_tgmux2_2 | 233.6 | 299.2 | 1408.7 | 1906.4 | 9620.7 | 13298.6 | 1556.1 | 2107.2 | 48759.2 | 70124.7 | {'A0': 1, 'A1': 0, 'S': 1} |
| romux_tgmux2_4 | 333.9 | 432.9 | 1971.8 | 2786.9 | 13671.7 | 19160.5 | 2178.6 | 3083.8 | 68996.9 | 100944.9 | {'A0': 1, 'A1': 0, 'S': 1} |
| sg13g2_mux2_1 | 195.2 | 217.3 | 969.8 | 1371.3 | 6644.1 | 8547.9 | 1074.5 | 1517.4 | 33139.7 | 43496.8 | {'A0': 0, 'A1': 1, 'S': 1} |
| romux_pgtbufn_1 | 44.1 | 51.8 | 460.1 | 614.6 | 967.7 | 1186.8 | 506.2 | 672.7 | 2738.2 | 3070.0 | {'A': 1, 'TE_B': 1, 'Z': 0} |
| romux_pgtbufn_2 | 45.9 | 52.8 | 497.1 | 668.6 | 1102.0 | 1295.9 | 545.2 | 730.3 | 3177.6 | 3330.6 | {'A': 1, 'TE_B': 1, 'Z': 0} |
| romux_tbufn_1 | 117.6 | 154.3 | 658.1 | 1030.8 | 4473.1 | 6968.8 | 727.0 | 1140.0 | 22950.3 | 37387.6 | {'A': 1, 'TE_B': 1, 'Z': 0} |
| romux_tbufn_2 | 164.8 | 217.5 | 912.4 | 1472.7 | 6007.4 | 9891.7 | 1008.1 | 1628.3 | 30401.3 | 52724.7 | {'A': 1, 'TE_B': 1, 'Z': 0} |
| romux_tbufn_4 | 259.3 | 360.9 | 1421.0 | 2481.6 | 9076.1 | 15737.5 | 1570.4 | 2751.6 | 45303.6 | 83398.7 | {'A': 0, 'TE_B': 0, 'Z': 0} |
| romux_tinvn_1 | 84.4 | 109.0 | 474.8 | 736.4 | 3114.3 | 4946.2 | 524.7 | 814.3 | 15854.4 | 26363.4 | {'A': 0, 'TE_B': 1, 'Z': 0} |
| romux_tinvn_2 | 131.6 | 178.8 | 729.3 | 1240.5 | 4648.7 | 7869.8 | 806.0 | 1375.2 | 23304.0 | 41702.6 | {'A': 1, 'TE_B': 0, 'Z': 0} |
| romux_tinvn_4 | 226.1 | 339.8 | 1237.7 | 2409.3 | 7717.3 | 13714.9 | 1368.1 | 2672.7 | 38205.4 | 72374.5 | {'A': 1, 'TE_B': 0, 'Z': 0} |
| sg13g2_ebufn_2 | 187.2 | 267.1 | 1052.1 | 1939.6 | 6929.9 | 10774.0 | 1163.1 | 2135.9 | 34654.3 | 55086.2 | {'A': 0, 'TE_B': 0, 'Z': 0} |
| romux_sclmux2 | 7.1 | 7.1 | 62.8 | 62.9 | 514.9 | 514.9 | 67.4 | 67.5 | 2094.8 | 2094.9 | {'A0': 1, 'A1': 1, 'S': 0} |
| bench_tbufmux2 | 309.2 | 357.1 | 1664.1 | 2129.4 | 11664.4 | 13772.5 | 1835.2 | 2357.5 | 62075.5 | 71664.4 | {'A0': 1, 'A1': 0, 'S': 1} |
| bench_tinvmux2 | 242.8 | 290.7 | 1297.5 | 1762.8 | 8946.9 | 11055.0 | 1430.5 | 1952.9 | 47883.2 | 57472.3 | {'A0': 0, 'A1': 1, 'S': 1} |
| romux_tgmux4_1 | 350.8 | 453.7 | 2268.3 | 3014.6 | 14658.8 | 20680.7 | 2505.5 | 3332.3 | 74394.8 | 108311.1 | {'A0': 0, 'A1': 1, 'A2': 1, 'A3': 0, 'S0': 1, 'S1': 1} |
| romux_tgmux4_2 | 400.9 | 520.5 | 2549.8 | 3454.9 | 16684.6 | 23612.8 | 2816.6 | 3820.6 | 84521.7 | 123747.1 | {'A0': 0, 'A1': 1, 'A2': 1, 'A3': 0, 'S0': 1, 'S1': 1} |
| sg13g2_mux4_1 | 361.9 | 454.4 | 2156.7 | 3147.7 | 13346.3 | 18737.7 | 2384.9 | 3487.2 | 65674.8 | 95798.0 | {'A0': 0, 'A1': 1, 'A2': 1, 'A3': 0, 'S0': 1, 'S1': 1} |
| romux_sclmux4 | 7.1 | 7.1 | 67.5 | 67.6 | 518.0 | 518.1 | 72.7 | 72.8 | 2098.4 | 2098.4 | {'A0': 0, 'A1': 0, 'A2': 0, 'A3': 0, 'S0': 0, 'S1': 0} |

Per-state currents (I_VDD, I_in, total) at typ and slow: [leakage_states.md](leakage_states.md).

![leakage](leakage.png)

STSCL design study: [stscl.md](stscl.md).

Liberty tables of the kit's mux2_1, mux4_1 and ebufn_2 through our characterizer, beside ours and against the kit's own Liberty: [liberty_kit.md](liberty_kit.md).

Forced-stack mux2 sizing sweep (leakage against delay, `make fsweep`): [fsmux2_sweep.md](fsmux2_sweep.md).
