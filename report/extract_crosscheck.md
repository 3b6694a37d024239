# Extractor cross-check: Magic R+C against kpex 2.5D RC

Run: `make kpex` at commit e45eeef05b4b.

Written by romux/kpex.py (`make kpex`); do not edit.

Data-arc delay (A0 or A; mean of rise and fall at 50% VDD), 10 fF load, 100 ps input ramp, same bench for every netlist. Sign-off: Magic 8.3 with the kit's magicrc (devices, extresist R, C). Cross-check: kpex 0.6.12 `--2.5D --mode RC` in build/kpex-venv (Python 3.12.1, /root/.pyenv/versions/3.12.1 here).

## typ

| cell | schematic ps | Magic ps | kpex ps | Magic vs schematic | kpex vs Magic |
|---|---:|---:|---:|---:|---:|
| romux_tgmux2_1 | 140.7 | 167.8 | 158.2 | +19.2% | -5.7% |
| romux_aoimux2_1 | 132.3 | 141.9 | 140.3 | +7.3% | -1.1% |
| romux_tbufn_1 | 140.0 | 161.8 | 156.0 | +15.6% | -3.6% |
| romux_fsmux2_1 | 396.1 | 532.5 | 516.9 | +34.4% | -2.9% |

## slow

| cell | schematic ps | Magic ps | kpex ps | Magic vs schematic | kpex vs Magic |
|---|---:|---:|---:|---:|---:|
| romux_tgmux2_1 | 213.3 | 257.5 | 241.4 | +20.7% | -6.2% |
| romux_aoimux2_1 | 199.9 | 213.6 | 210.9 | +6.9% | -1.2% |
| romux_tbufn_1 | 209.1 | 243.4 | 234.2 | +16.4% | -3.8% |
| romux_fsmux2_1 | 666.9 | 914.4 | 888.6 | +37.1% | -2.8% |
