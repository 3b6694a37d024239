# STSCL design study on SG13G2 (sg13_lv, 1.2 V)

Run: `make report` at commit 396f61b3ec8c.

Written by romux/stscl/ (`make stscl`); data in build/stscl/*.csv. Run time 51 s (load sweep 3 s, bias loop 2 s, DC transfer 5 s, speed 17 s, CMOS rivals 13 s, converters 7 s, Monte Carlo 5 s, standby 0 s).
Benches: ngspice 45 with the kit's PSP models (cornerMOSlv.lib). Slow sweeps are 1 s quasi-static transient ramps (a `.dc` sweep of a drain-tied load needs gmin and source stepping at most points with these models and takes minutes per curve).

## Operating point (tech/stscl.yaml)

- **I_tail = 10 nA**, **V_SW = 220 mV** (single-ended: output low = VDD - V_SW; differential +-220 mV), loads W/L = 0.5/4.0 um drain-tied.
- V_SW limit: the load's source-well diode (well on the output) carries 1% of I_tail (100 pA) at V_SD = 575 mV (mos_tt@25), 576 mV (mos_ss@25), 573 mV (mos_ff@25), 691 mV (mos_tt@-40), 216 mV (mos_tt@125), 220 mV (mos_ss@125), 210 mV (mos_ff@125). The hot corners set the limit (210 mV); the 25 C figures are 573..576 mV, so the thesis's 400 mV (its own process, room temperature) does not carry over to 125 C. V_SW = 220 mV keeps the diode below that fraction everywhere.
- I_tail: 10 nA is 167x the standby (SLEEP high) current of an sclmux2 at slow (section 8), keeps the diode fraction below 1%, and gives t_pd = 143 ns (FO1) / 235 ns (FO4) at typ, 12 nW per gate. The speed table below scales it (section 5: delay against I_tail).

## 1. Load device

![load](stscl_load.png)

Small-signal R_SD = dV/dI of a drain-tied sg13_lv_pmos (bulk = drain) from 1 pA to 10 uA (8 points per decade), four gate biases, four W/L; dotted: the same device with the well on the source (its R climbs by orders of magnitude once the channel saturates at a few UT: no usable resistor). n_p fitted to eq. 11 (V_SD 20..300 mV); range: currents where R_sim is within 2x of eq. 15 with the fitted n_p (V_SD < 450 mV), over the four gate biases.

| corner | W/L (um) | n_p | R within 2x from | to |
|---|---|---|---|---|
| mos_tt@25 | 0.5/4.0 | 1.179 | 1 pA | 133 nA |
| mos_tt@25 | 0.3/1.0 | 1.178 | 1 pA | 237 nA |
| mos_tt@25 | 0.3/4.0 | 1.176 | 1 pA | 75 nA |
| mos_tt@25 | 1.0/0.5 | 1.186 | 1 pA | 1.33 uA |
| mos_ss@25 | 0.5/4.0 | 1.195 | 1 pA | 56.2 nA |
| mos_ss@25 | 0.3/1.0 | 1.191 | 1 pA | 178 nA |
| mos_ss@25 | 0.3/4.0 | 1.192 | 1 pA | 31.6 nA |
| mos_ss@25 | 1.0/0.5 | 1.197 | 1 pA | 1.33 uA |
| mos_ff@25 | 0.5/4.0 | 1.169 | 1 pA | 237 nA |
| mos_ff@25 | 0.3/1.0 | 1.168 | 1 pA | 562 nA |
| mos_ff@25 | 0.3/4.0 | 1.166 | 1 pA | 133 nA |
| mos_ff@25 | 1.0/0.5 | 1.176 | 1.78 pA | 2.37 uA |
| mos_tt@-40 | 0.5/4.0 | 1.152 | 1 pA | 100 nA |
| mos_tt@-40 | 0.3/1.0 | 1.161 | 1 pA | 178 nA |
| mos_tt@-40 | 0.3/4.0 | 1.146 | 1 pA | 56.2 nA |
| mos_tt@-40 | 1.0/0.5 | 1.173 | 1 pA | 1 uA |
| mos_tt@125 | 0.5/4.0 | 1.245 | 2.37 pA | 178 nA |
| mos_tt@125 | 0.3/1.0 | 1.219 | 4.22 pA | 422 nA |
| mos_tt@125 | 0.3/4.0 | 1.241 | 1.33 pA | 133 nA |
| mos_tt@125 | 1.0/0.5 | 1.221 | 23.7 pA | 2.37 uA |
| mos_ss@125 | 0.5/4.0 | 1.289 | 1 pA | 100 nA |
| mos_ss@125 | 0.3/1.0 | 1.251 | 1.33 pA | 237 nA |
| mos_ss@125 | 0.3/4.0 | 1.290 | 1 pA | 56.2 nA |
| mos_ss@125 | 1.0/0.5 | 1.244 | 7.5 pA | 1.33 uA |
| mos_ff@125 | 0.5/4.0 | 1.214 | 10 pA | 316 nA |
| mos_ff@125 | 0.3/1.0 | 1.203 | 23.7 pA | 750 nA |
| mos_ff@125 | 0.3/4.0 | 1.209 | 5.62 pA | 178 nA |
| mos_ff@125 | 1.0/0.5 | 1.208 | 100 pA | 4.22 uA |

Subthreshold slope factors from gate sweeps (at I_tail/2 for the NMOS data device, I_tail for the PMOS load): mos_tt@25 n_n 1.41, n_p 1.52; mos_ss@25 n_n 1.28, n_p 1.52; mos_ff@25 n_n 1.46, n_p 1.50; mos_tt@-40 n_n 1.47, n_p 1.57; mos_tt@125 n_n 1.39, n_p 1.48; mos_ss@125 n_n 1.28, n_p 1.49; mos_ff@125 n_n 1.43, n_p 1.47

## 3. Bias loop (romux_sclbias + one romux_sclmux2)

VDD 1.20 V at the PVT grid; typ/slow/fast use tech/corners.yaml. Swing = VDD - V(low output) of the gate. Own current: supply current of the bias cell including IREF. Settling: last time after SLEEP falls that the gate's differential output is off its final value by more than 2%.

| corner | VBP (V) | swing (mV) | err | I_tail gate | bias I (incl. IREF) | settle | sleep VBN1/VBN2 | sleep bias I (incl. IREF) |
|---|---|---|---|---|---|---|---|---|
| mos_tt@-40 | 0.869 | 219.4 | -0.3% | 10.1 nA | 24 nA | 6.96 us | 4 nV / 4.37 nV | 10 nA |
| mos_tt@25 | 0.911 | 219.8 | -0.1% | 10.1 nA | 24.2 nA | 6.39 us | 7.03 nV / 7.94 nV | 10 nA |
| mos_tt@125 | 0.995 | 213.4 | -3.0% | 11.4 nA | 26.8 nA | 4.81 us | 117 nV / 118 nV | 12.1 nA |
| mos_ss@-40 | 0.817 | 219.5 | -0.2% | 9.99 nA | 22.3 nA | 13.3 us | 1.19 nV / 1.31 nV | 10 nA |
| mos_ss@25 | 0.859 | 220.3 | +0.1% | 10.1 nA | 22.6 nA | 10.3 us | 2.05 nV / 2.43 nV | 10 nA |
| mos_ss@125 | 0.945 | 219.8 | -0.1% | 10.6 nA | 23.9 nA | 6.78 us | 105 nV / 105 nV | 10.4 nA |
| mos_ff@-40 | 0.925 | 219.5 | -0.2% | 10.1 nA | 27.1 nA | 5.05 us | 12.8 nV / 14.2 nV | 10 nA |
| mos_ff@25 | 0.968 | 219.6 | -0.2% | 10.2 nA | 26.7 nA | 3.79 us | 23.8 nV / 26.9 nV | 10.3 nA |
| mos_ff@125 | 1.052 | 210.2 | -4.5% | 12.8 nA | 32.1 nA | 2.42 us | 163 nV / 169 nV | 20.8 nA |
| mos_sf@-40 | 0.897 | 219.7 | -0.1% | 10 nA | 22.8 nA | 7.85 us | 2.62 nV / 2.96 nV | 10 nA |
| mos_sf@25 | 0.940 | 220.3 | +0.1% | 10.1 nA | 23.3 nA | 6.42 us | 4.65 nV / 5.56 nV | 10.1 nA |
| mos_sf@125 | 1.029 | 223.7 | +1.7% | 11 nA | 24.5 nA | 5.35 us | 119 nV / 120 nV | 13.4 nA |
| mos_fs@-40 | 0.843 | 219.3 | -0.3% | 10.1 nA | 25.3 nA | 6.73 us | 6.8 nV / 7.35 nV | 10 nA |
| mos_fs@25 | 0.885 | 220.0 | -0.0% | 10.1 nA | 25.2 nA | 7.07 us | 12.2 nV / 13.4 nV | 10 nA |
| mos_fs@125 | 0.965 | 208.9 | -5.0% | 12.1 nA | 29.2 nA | 3.49 us | 123 nV / 125 nV | 12.2 nA |
| typ | 0.911 | 219.8 | -0.1% | 10.1 nA | 24.2 nA | 6.39 us | 7.03 nV / 7.94 nV | 10 nA |
| slow | 0.826 | 219.6 | -0.2% | 10.5 nA | 23.7 nA | 5.81 us | 112 nV / 112 nV | 10.4 nA |
| fast | 1.045 | 219.5 | -0.2% | 10.1 nA | 27.2 nA | 4.3 us | 21.1 nV / 22.9 nV | 10 nA |

Worst swing error -5.0% at mos_fs@125 (limit +-10%).

## 4. DC transfer and noise margin

![transfer](stscl_transfer.png)

Differential input swept +-1.1 V_SW around VDD - V_SW/2, other inputs at ideal STSCL levels. SNM: largest square in the butterfly of two identical gates in a loop (thesis 5.6). Theory: peak gain n_p/(n_n(n_p-1)) with n_p fitted (section 1) and n_n from the gate sweep.

| corner | path | peak gain | theory | swing (mV) | SNM (mV) | SNM/V_SW |
|---|---|---|---|---|---|---|
| mos_tt@-40 | mux2_data | 4.81 | 5.15 | 219 | 129 | 0.59 |
| mos_tt@-40 | mux2_sel | 4.99 | 5.15 | 219 | 125 | 0.57 |
| mos_tt@-40 | mux4_data | 4.81 | 5.15 | 219 | 128 | 0.58 |
| mos_tt@-40 | mux4_s0 | 4.95 | 5.15 | 219 | 124 | 0.57 |
| mos_tt@-40 | mux4_s1 | 5.30 | 5.15 | 219 | 128 | 0.58 |
| mos_tt@25 | mux2_data | 3.86 | 4.66 | 220 | 110 | 0.50 |
| mos_tt@25 | mux2_sel | 4.15 | 4.66 | 220 | 108 | 0.49 |
| mos_tt@25 | mux4_data | 3.85 | 4.66 | 219 | 110 | 0.50 |
| mos_tt@25 | mux4_s0 | 4.10 | 4.66 | 219 | 107 | 0.49 |
| mos_tt@25 | mux4_s1 | 4.36 | 4.66 | 219 | 111 | 0.50 |
| mos_tt@125 | mux2_data | 2.56 | 3.66 | 211 | 73 | 0.33 |
| mos_tt@125 | mux2_sel | 2.72 | 3.66 | 209 | 77 | 0.35 |
| mos_tt@125 | mux4_data | 2.50 | 3.66 | 200 | 68 | 0.31 |
| mos_tt@125 | mux4_s0 | 2.60 | 3.66 | 198 | 70 | 0.32 |
| mos_tt@125 | mux4_s1 | 2.80 | 3.66 | 199 | 75 | 0.34 |
| mos_ss@-40 | mux2_data | 5.01 |  | 220 | 131 | 0.59 |
| mos_ss@-40 | mux2_sel | 5.59 |  | 220 | 132 | 0.60 |
| mos_ss@-40 | mux4_data | 5.01 |  | 219 | 131 | 0.59 |
| mos_ss@-40 | mux4_s0 | 5.58 |  | 219 | 131 | 0.60 |
| mos_ss@-40 | mux4_s1 | 5.85 |  | 219 | 134 | 0.61 |
| mos_ss@25 | mux2_data | 3.99 | 4.79 | 220 | 112 | 0.51 |
| mos_ss@25 | mux2_sel | 4.56 | 4.79 | 220 | 115 | 0.52 |
| mos_ss@25 | mux4_data | 3.98 | 4.79 | 220 | 112 | 0.51 |
| mos_ss@25 | mux4_s0 | 4.52 | 4.79 | 220 | 114 | 0.52 |
| mos_ss@25 | mux4_s1 | 4.72 | 4.79 | 220 | 117 | 0.53 |
| mos_ss@125 | mux2_data | 2.68 | 3.49 | 219 | 84 | 0.38 |
| mos_ss@125 | mux2_sel | 3.05 | 3.49 | 218 | 89 | 0.41 |
| mos_ss@125 | mux4_data | 2.65 | 3.49 | 215 | 81 | 0.37 |
| mos_ss@125 | mux4_s0 | 2.97 | 3.49 | 214 | 86 | 0.39 |
| mos_ss@125 | mux4_s1 | 3.11 | 3.49 | 214 | 89 | 0.41 |
| mos_ff@-40 | mux2_data | 4.71 |  | 220 | 128 | 0.58 |
| mos_ff@-40 | mux2_sel | 4.81 |  | 220 | 123 | 0.56 |
| mos_ff@-40 | mux4_data | 4.70 |  | 219 | 128 | 0.58 |
| mos_ff@-40 | mux4_s0 | 4.76 |  | 219 | 122 | 0.56 |
| mos_ff@-40 | mux4_s1 | 5.12 |  | 219 | 126 | 0.57 |
| mos_ff@25 | mux2_data | 3.81 | 4.74 | 220 | 109 | 0.50 |
| mos_ff@25 | mux2_sel | 4.05 | 4.74 | 219 | 106 | 0.48 |
| mos_ff@25 | mux4_data | 3.79 | 4.74 | 218 | 108 | 0.49 |
| mos_ff@25 | mux4_s0 | 3.96 | 4.74 | 218 | 104 | 0.47 |
| mos_ff@25 | mux4_s1 | 4.24 | 4.74 | 218 | 109 | 0.50 |
| mos_ff@125 | mux2_data | 2.35 | 3.95 | 198 | 54 | 0.25 |
| mos_ff@125 | mux2_sel | 2.56 | 3.95 | 194 | 67 | 0.31 |
| mos_ff@125 | mux4_data | 2.20 | 3.95 | 177 | 46 | 0.21 |
| mos_ff@125 | mux4_s0 | 2.31 | 3.95 | 174 | 53 | 0.24 |
| mos_ff@125 | mux4_s1 | 2.62 | 3.95 | 175 | 59 | 0.27 |
| mos_sf@-40 | mux2_data | 4.89 |  | 220 | 130 | 0.59 |
| mos_sf@-40 | mux2_sel | 5.25 |  | 220 | 128 | 0.58 |
| mos_sf@-40 | mux4_data | 4.89 |  | 220 | 130 | 0.59 |
| mos_sf@-40 | mux4_s0 | 5.23 |  | 220 | 128 | 0.58 |
| mos_sf@-40 | mux4_s1 | 5.54 |  | 220 | 131 | 0.60 |
| mos_sf@25 | mux2_data | 3.93 |  | 221 | 112 | 0.51 |
| mos_sf@25 | mux2_sel | 4.36 |  | 220 | 112 | 0.51 |
| mos_sf@25 | mux4_data | 3.92 |  | 220 | 111 | 0.51 |
| mos_sf@25 | mux4_s0 | 4.32 |  | 220 | 111 | 0.51 |
| mos_sf@25 | mux4_s1 | 4.55 |  | 220 | 115 | 0.52 |
| mos_sf@125 | mux2_data | 2.74 |  | 222 | 84 | 0.38 |
| mos_sf@125 | mux2_sel | 3.05 |  | 220 | 89 | 0.41 |
| mos_sf@125 | mux4_data | 2.69 |  | 214 | 80 | 0.36 |
| mos_sf@125 | mux4_s0 | 2.94 |  | 212 | 84 | 0.38 |
| mos_sf@125 | mux4_s1 | 3.14 |  | 213 | 88 | 0.40 |
| mos_fs@-40 | mux2_data | 4.78 |  | 219 | 128 | 0.58 |
| mos_fs@-40 | mux2_sel | 4.92 |  | 219 | 124 | 0.56 |
| mos_fs@-40 | mux4_data | 4.77 |  | 219 | 128 | 0.58 |
| mos_fs@-40 | mux4_s0 | 4.88 |  | 219 | 123 | 0.56 |
| mos_fs@-40 | mux4_s1 | 5.24 |  | 219 | 127 | 0.58 |
| mos_fs@25 | mux2_data | 3.83 |  | 220 | 110 | 0.50 |
| mos_fs@25 | mux2_sel | 4.10 |  | 220 | 108 | 0.49 |
| mos_fs@25 | mux4_data | 3.82 |  | 219 | 109 | 0.50 |
| mos_fs@25 | mux4_s0 | 4.03 |  | 219 | 106 | 0.48 |
| mos_fs@25 | mux4_s1 | 4.30 |  | 219 | 110 | 0.50 |
| mos_fs@125 | mux2_data | 2.48 |  | 204 | 65 | 0.30 |
| mos_fs@125 | mux2_sel | 2.59 |  | 202 | 71 | 0.32 |
| mos_fs@125 | mux4_data | 2.39 |  | 190 | 59 | 0.27 |
| mos_fs@125 | mux4_s0 | 2.44 |  | 188 | 61 | 0.28 |
| mos_fs@125 | mux4_s1 | 2.67 |  | 188 | 67 | 0.31 |
| typ | mux2_data | 3.86 |  | 220 | 110 | 0.50 |
| typ | mux2_sel | 4.15 |  | 220 | 108 | 0.49 |
| typ | mux4_data | 3.85 |  | 219 | 110 | 0.50 |
| typ | mux4_s0 | 4.10 |  | 219 | 107 | 0.49 |
| typ | mux4_s1 | 4.36 |  | 219 | 111 | 0.50 |
| slow | mux2_data | 2.69 |  | 219 | 83 | 0.38 |
| slow | mux2_sel | 3.04 |  | 218 | 89 | 0.40 |
| slow | mux4_data | 2.65 |  | 213 | 80 | 0.36 |
| slow | mux4_s0 | 2.96 |  | 212 | 85 | 0.38 |
| slow | mux4_s1 | 3.09 |  | 213 | 88 | 0.40 |
| fast | mux2_data | 4.71 |  | 220 | 128 | 0.58 |
| fast | mux2_sel | 4.82 |  | 220 | 123 | 0.56 |
| fast | mux4_data | 4.70 |  | 219 | 128 | 0.58 |
| fast | mux4_s0 | 4.77 |  | 219 | 123 | 0.56 |
| fast | mux4_s1 | 5.14 |  | 219 | 127 | 0.58 |

Lowest SNM 46 mV (0.21 V_SW): mux4_data at mos_ff@125. The simulated peak gain is below the subthreshold formula: the data pair and the stacked tail are not ideal (finite tail output resistance, source degeneration by the select level), so the NM is below the 0.57 V_SW the thesis's eq. 24 gives for gain 4.5.

## 5. Speed against tail current

![speed](stscl_speed.png)

sclmux2 (data input, driven by an sclmux2) driving one (FO1) or four (FO4) sclmux2 data inputs. t_pd: mean of rise and fall, 50% of the differential. f_max: highest square-wave frequency (ideal full-swing drive; half-octave steps) at which the differential output still swings 80% of 2 V_SW. Power = VDD x I_tail per gate (bias cell shared, not included). PDP = power x t_pd.

| corner | I_tail | t_pd FO1 | t_pd FO4 | f_max FO1 | f_max FO4 | P | PDP FO1 | PDP FO4 |
|---|---|---|---|---|---|---|---|---|
| typ | 1 nA | 1.44 us | 2.33 us | 135 kHz | 67.6 kHz | 1.2 nW | 1.72 fJ | 2.79 fJ |
| typ | 3.16 nA | 459 ns | 747 ns | 427 kHz | 214 kHz | 3.79 nW | 1.74 fJ | 2.83 fJ |
| typ | 10 nA | 143 ns | 235 ns | 1.35 MHz | 676 kHz | 12 nW | 1.71 fJ | 2.82 fJ |
| typ | 31.6 nA | 45.3 ns | 75.3 ns | 4.27 MHz | 2.14 MHz | 37.9 nW | 1.72 fJ | 2.85 fJ |
| typ | 100 nA | 15.6 ns | 25.5 ns | 9.57 MHz | 0 Hz | 120 nW | 1.87 fJ | 3.05 fJ |
| typ | 316 nA | 6.21 ns | 9.77 ns | 30.2 MHz | 0 Hz | 379 nW | 2.35 fJ | 3.7 fJ |
| typ | 1 uA | 3.04 ns | 4.8 ns | 95.7 MHz | 0 Hz | 1.2 uW | 3.65 fJ | 5.76 fJ |
| typ | 3.16 uA | 1.64 ns | 2.7 ns | 302 MHz | 0 Hz | 3.79 uW | 6.23 fJ | 10.3 fJ |
| typ | 10 uA | n/a | n/a | 0 Hz | 0 Hz | 12 uW | n/a | n/a |
| slow | 1 nA | 1.01 us | 1.58 us | 135 kHz | 67.6 kHz | 1.08 nW | 1.1 fJ | 1.7 fJ |
| slow | 3.16 nA | 430 ns | 676 ns | 427 kHz | 214 kHz | 3.41 nW | 1.47 fJ | 2.31 fJ |
| slow | 10 nA | 153 ns | 244 ns | 1.35 MHz | 676 kHz | 10.8 nW | 1.66 fJ | 2.63 fJ |
| slow | 31.6 nA | 51.4 ns | 82.5 ns | 3.02 MHz | 0 Hz | 34.1 nW | 1.75 fJ | 2.81 fJ |
| slow | 100 nA | 18.4 ns | 29.4 ns | 9.57 MHz | 0 Hz | 108 nW | 1.99 fJ | 3.17 fJ |
| slow | 316 nA | 7.84 ns | 12.3 ns | 30.2 MHz | 0 Hz | 341 nW | 2.67 fJ | 4.2 fJ |
| slow | 1 uA | 3.82 ns | 6.13 ns | 95.7 MHz | 0 Hz | 1.08 uW | 4.12 fJ | 6.62 fJ |
| slow | 3.16 uA | 1.74 ns | 2.66 ns | 302 MHz | 0 Hz | 3.41 uW | 5.95 fJ | 9.09 fJ |
| slow | 10 uA | n/a | n/a | 0 Hz | 0 Hz | 10.8 uW | n/a | n/a |

CMOS rivals, each driven by itself and driving one or four of itself (A0 input). Power at activity a = 0.1 (output transitions per clock period) and clock f: P = a f E_tr + P_leak. Below, P and PDP at the clock equal to the STSCL FO4 f_max at I_tail (the same throughput).

| corner | cell | FO | t_pd | E_tr | P_leak | P at that clock | PDP |
|---|---|---|---|---|---|---|---|
| typ | romux_tgmux2_1 | 1 | 107 ps | 9.84 fJ | 170 pW | 836 pW (676 kHz) | 8.92e-05 fJ |
| typ | romux_tgmux2_1 | 4 | 128 ps | 15.4 fJ | 170 pW | 1.21 nW (676 kHz) | 0.000155 fJ |
| typ | romux_aoimux2_1 | 1 | 104 ps | 11.8 fJ | 210 pW | 1.01 nW (676 kHz) | 0.000105 fJ |
| typ | romux_aoimux2_1 | 4 | 129 ps | 19.4 fJ | 210 pW | 1.52 nW (676 kHz) | 0.000197 fJ |
| typ | sg13g2_mux2_1 | 1 | 104 ps | 10.6 fJ | 213 pW | 933 pW (676 kHz) | 9.66e-05 fJ |
| typ | sg13g2_mux2_1 | 4 | 131 ps | 18.5 fJ | 213 pW | 1.46 nW (676 kHz) | 0.000191 fJ |
| slow | romux_tgmux2_1 | 1 | 172 ps | 7.82 fJ | 715 pW | 1.24 nW (676 kHz) | 0.000214 fJ |
| slow | romux_tgmux2_1 | 4 | 203 ps | 12.1 fJ | 715 pW | 1.53 nW (676 kHz) | 0.000312 fJ |
| slow | romux_aoimux2_1 | 1 | 166 ps | 9.44 fJ | 732 pW | 1.37 nW (676 kHz) | 0.000228 fJ |
| slow | romux_aoimux2_1 | 4 | 204 ps | 15.3 fJ | 732 pW | 1.77 nW (676 kHz) | 0.000361 fJ |
| slow | sg13g2_mux2_1 | 1 | 165 ps | 8.49 fJ | 743 pW | 1.32 nW (676 kHz) | 0.000217 fJ |
| slow | sg13g2_mux2_1 | 4 | 207 ps | 14.5 fJ | 743 pW | 1.72 nW (676 kHz) | 0.000357 fJ |

Reference figures from other processes (not comparable one to one):

| source | process | figure |
|---|---|---|
| Design of a standard cell library in STSCL technology (diploma thesis), sections 5.6 (gain, SNM) and 5.5 (safe V_SW) | the thesis's own process, 1.8 V | STSCL inverter gain 4.5; SNM 228 mV at V_SW = 400 mV (57%); safe V_SW 200..400 mV |
| Design of a standard cell library in STSCL technology (diploma thesis), section 5.1 | the thesis's own process | clock rates of a few hundred Hz at the minimum (pA) tail current |
| Low swing differential logic for mixed signal applications (slides), 'Signal Levels and Supply Voltage', 'Clocking Frequency', 'Design study: 16 bit counter' | the slides' own process, 1.2 V, CML with their own load | 16-bit counter 20 MHz at 6.5 uW, 80 MHz at 35 uW; 8-bit counter 8 MHz at 35 uW; swing ~200 mV |

## 6. Converters at the operating point

| corner | cell | t_pd rise | t_pd fall | static I (in=0) | static I (in=1) | output levels |
|---|---|---|---|---|---|---|
| typ | romux_c2scl | 162 ns | 163 ns | 10.2 nA | 10.2 nA | -0.221 / 0.221 V |
| typ | romux_scl2c | 216 ns | 223 ns | 20.6 nA | 10.4 nA | 0.000 / 1.200 V |
| slow | romux_c2scl | 160 ns | 161 ns | 10.6 nA | 10.8 nA | -0.226 / 0.226 V |
| slow | romux_scl2c | 223 ns | 216 ns | 22 nA | 11.8 nA | 0.000 / 1.080 V |

c2scl: A (CMOS) to differential X, loaded by one sclmux2 input; scl2c: differential input from an sclmux2 to CMOS X loaded by one sg13g2_mux2_1 input. Static current includes the tail. Output levels: c2scl differential (V), scl2c single-ended (V), at input 0 / 1.

## 7. Mismatch (mos_tt_mismatch, tt 25 C)

![mc](stscl_mc.png)

200 runs, each with its own bias cell and two sclmux2 in a loop (the butterfly uses both mismatched transfer curves).

| figure | mean | sigma | mean - 3 sigma | worst run |
|---|---|---|---|---|
| swing (mV, half the differential range) | 221 | 21 | 156 | 165 |
| SNM (mV) | 105 | 16 | 56 | 56 |

Swing here is half the differential range of one gate in the loop. Its spread is the tail current mismatch between each gate and the bias replica plus the load mismatch between the gate and the replica load (the loop copies the replica's swing, not the gate's): in weak inversion a threshold offset dVt moves the current by dVt/(n U_T), and the drain-tied load turns that into swing. The OTA offset adds directly. Hence the sizes below.

### Sizing for matching and standby

| device | role | W/L (um) | gate area (um2) | sigma_Vt, kit (mV) |
|---|---|---|---|---|
| romux_sclmux2 MT1 | tail, VBN1: sets the current | 1/4 | 4 | 1.9 |
| romux_sclmux2 MT2 | tail, VBN2: off-state switch, cascode when on | 0.5/0.13 | 0.065 | 15.3 |
| romux_sclbias MR1 | replica tail, VBN1 | 1/4 | 4 | 1.9 |
| romux_sclbias MA1 | reference diode, VBN1 | 1/4 | 4 | 1.9 |
| romux_sclbias MR2 | replica tail, VBN2 (cascode) | 0.5/0.13 | 0.065 | 15.3 |
| romux_sclmux2 MLP | drain-tied load | 0.5/4 | 2 | 1.6 |
| romux_sclbias MRL | replica load | 0.5/4 | 2 | 1.6 |
| romux_sclbias MO1 | OTA input pair | 1/2 | 2 | 2.8 |
| romux_sclmux2 MD0P | data pair | 1/0.5 | 0.5 | 5.5 |
| romux_sclmux2 MSP | select pair | 0.3/0.13 | 0.039 | 19.7 |

The tail stays a two-device stack. In it the VBN1 device is a mirror of the reference diode MA1 (the VBN2 device above it is a cascode): the VBN1 device sets the current, so it is the long, wide one, with the same W/L in the replica (MR1) and the reference (MA1), so that the replica copies the tail's current without relying on the kit's W/L scaling of long devices. The VBN2 device stays minimum-length: with SLEEP high both gates are at VSS, the leaky long device below pulls the middle node to VSS and the short VBN2 device alone sets the off current (sg13_lv's reverse short-channel effect: a long off device leaks more than a short one). The reverse short-channel effect also sets the tree: a minimum-length device has the highest Vgs at nA, so the select pairs are minimum-length and the data pairs 0.5 um long, which leaves the lower pairs VDS > 4 U_T (section 4).

## 8. Standby (romux/leak.py bench)

Worst input state at ff125: sclmux2 2.09 nA + 1/16 of the sleeping bias cell (10.9 nA) = **2.78 nA**, against sg13g2_mux2_1 43.5 nA: ratio **0.064** (limit 0.10).

| cell (slow) | SLEEP-high current, worst state | active current | ratio |
|---|---|---|---|
| romux_c2scl | 356 pA | 10.8 nA | 3.28e-02 |
| romux_scl2c | 907 pA | 11.9 nA | 7.63e-02 |
| romux_sclmux2 | 62.9 pA | 10.5 nA | 5.98e-03 |
| romux_sclmux4 | 67.6 pA | 10.5 nA | 6.46e-03 |

sclmux2 and sclmux4 draw their tail current alone: limit 1%. The converters' figures include their CMOS inverters (and scl2c its mirrors), not only the tail.

## Proof (tests/test_stscl_study.py)

At typ and slow: swing within 10% of V_SW; sclmux2 SNM (data and select) at least 0.20 V_SW = 44 mV; the delay at I_tail re-simulated within 20% of this table. Matching, every corner and standby, each re-simulated: Monte Carlo swing mean - 3 sigma at least 0.70 V_SW (0.71 here) and SNM mean - 3 sigma above 0 (56 mV); lowest SNM over every path and the 15 PVT corners at least 0.15 V_SW (0.21 here); bias loop swing within 10% in all of them; standby ratio at most 0.10 (0.064); SLEEP-high tails below 1% at slow.

| proof figure | corner | value |
|---|---|---|
| tpd_fo1_at_itail | typ | 1.4285e-07 |
| tpd_fo1_at_itail | slow | 1.5345e-07 |
