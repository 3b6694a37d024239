# romux_sclmux8: does one tail carry an 8:1 tree at 1.2 V?

Run: `python scripts/sclmux8_headroom.py` at commit b54901f24453.

Written by scripts/sclmux8_headroom.py (not part of `make report`). Both cells are the
subcircuits of the generated netlist (`build/cdl/romux.spice`, `make netlists`), so every size is
the record's (`cells/sclmux8/sclmux8.yaml`): data pairs 1/0.5 um, S0 pairs 0.3/0.13,
S1 pairs 0.15/0.13, the S2 pair 0.15/0.13 at the bottom, on sclmux4's stacked tail
(MT2 0.5/0.13 on VBN2 over MT1 1/4 on VBN1) and loads 0.5/4; `romux_sclbias`
at I_tail 1e-08 A and V_SW 0.22 V of `tech/stscl.yaml`, VDD 1.20 V, the 15 PVT
corners of `study: pvt`. Inputs: the path to A7 (every select high, so every on device of the
tree has its gate at VDD), A7 at 1 and at 0 with every other data input opposite; sclmux4
(18 devices) on the same bias beside it (path A3).

Headroom criterion: the upper tail device keeps V_DS = V(t) - V(tm) >= 4 U_T (subthreshold
saturation) and the tail current stays within 10% of sclmux4's; swing criterion:
|X_P - X_N| >= 0.8 V_SW with the right sign (the truth-table bar). Columns V_DS S0/S1/S2
are the on path's select devices (c7 - e3, e3 - f1, f1 - t), lower of A7 = 1 and A7 = 0; V(tm) is
the lower tail device's V_DS.

| corner | sclmux8 V(t) mV | V(t)-V(tm) mV | 4 U_T mV | V(tm) mV | V_DS S0 / S1 / S2 mV | sclmux8 tail nA | sclmux4 tail nA | sclmux8 swing (min of A7=1/0) / V_SW | sclmux4 swing / V_SW | tail saturated (headroom) | swing >= 0.8 V_SW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt@-40 | 702 | 490 | 80 | 211 | 141 / 19 / 11 | 10.04 | 10.05 | 0.99 | 1.00 | yes | yes |
| mos_tt@25 | 747 | 586 | 103 | 161 | 143 / 24 / 14 | 10.11 | 10.11 | 0.99 | 0.99 | yes | yes |
| mos_tt@125 | 822 | 744 | 137 | 78 | 121 / 29 / 17 | 11.39 | 11.40 | 0.82 | 0.89 | yes | yes |
| mos_ss@-40 | 629 | 385 | 80 | 244 | 157 / 26 / 12 | 9.98 | 9.98 | 1.00 | 1.00 | yes | yes |
| mos_ss@25 | 671 | 478 | 103 | 193 | 165 / 30 / 15 | 10.04 | 10.04 | 0.99 | 1.00 | yes | yes |
| mos_ss@125 | 746 | 640 | 137 | 106 | 158 / 36 / 18 | 10.59 | 10.59 | 0.92 | 0.96 | yes | yes |
| mos_ff@-40 | 771 | 592 | 80 | 179 | 124 / 14 / 9 | 10.11 | 10.11 | 0.99 | 1.00 | yes | yes |
| mos_ff@25 | 816 | 687 | 103 | 129 | 116 / 18 / 12 | 10.16 | 10.17 | 0.98 | 0.99 | yes | yes |
| mos_ff@125 | 887 | 837 | 137 | 50 | 87 / 22 / 15 | 12.73 | 12.75 | 0.66 | 0.78 | yes | NO |
| mos_sf@-40 | 665 | 438 | 80 | 228 | 149 / 22 / 12 | 10.01 | 10.01 | 1.00 | 1.00 | yes | yes |
| mos_sf@25 | 709 | 532 | 103 | 177 | 154 / 27 / 14 | 10.07 | 10.08 | 0.99 | 1.00 | yes | yes |
| mos_sf@125 | 784 | 692 | 137 | 92 | 137 / 33 / 18 | 10.93 | 10.93 | 0.90 | 0.96 | yes | yes |
| mos_fs@-40 | 736 | 541 | 80 | 195 | 133 / 17 / 10 | 10.08 | 10.08 | 0.99 | 0.99 | yes | yes |
| mos_fs@25 | 782 | 637 | 103 | 145 | 131 / 21 / 13 | 10.13 | 10.14 | 0.98 | 0.99 | yes | yes |
| mos_fs@125 | 855 | 791 | 137 | 64 | 106 / 26 / 16 | 12.00 | 12.02 | 0.75 | 0.84 | yes | NO |

Verdict: the tail is saturated in 15 of 15 corners -- the one-tail sclmux8 goes ahead on headroom: the tail's drain sits at 629-887 mV and its upper device has 385-837 mV across it, against 80-137 mV (4 U_T) needed, its lower device 50-244 mV (MT1's V_DS is set by VBN2 on MT2, not by the tree: within 0.6 mV of sclmux4's, which runs at the same point), and the tail current equals sclmux4's within 0.2%. The select ladder does not step past S1: the S2 pair (same 0.15/0.13 as S1, the highest Vgs an sg13_lv NMOS gives at nA) has 9-18 mV across it and the S1 pair 14-36 mV, so the lower selects run below 4 U_T, in their linear region (what that costs comes out of the tail's margin, which is large). The swing misses the 0.8 V_SW bar in 2 corners (mos_ff@125, mos_fs@125): 0.66-0.75 V_SW, where sclmux4 on this worst-path bench reaches 0.78-0.84 (itself below the bar at mos_ff@125). There the output that should sit at VDD sits 21-36 mV below it (sclmux4: 14-25 mV) and the low one 34-38 mV above VDD - V_SW: the tail current holds, so the loss is not headroom; what differs from sclmux4 is twice as many off data pairs and select devices hanging on each output, whose leakage at 125 C is a fair part of I_tail (this bench does not split it further). Every miss is at 125 C; there a one-tail sclmux8 needs more tail current or a smaller V_SW/I_tail ratio, and an sclmux4 + sclmux2 build would not help the swing, since sclmux4 itself is at or below the bar at ff 125 C on this bench.

