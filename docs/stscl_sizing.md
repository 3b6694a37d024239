# STSCL sizing for mismatch: measured, not yet in the cells

The cells in `cells/scl*/` still carry the minimum-length tails (0.5/0.13) that
`report/stscl.md` shows failing under mismatch. A resizing was simulated that meets every
figure of the STSCL milestone; it is not in the cell records yet, because (1) the STSCL layout
generators assume equal-width tail devices and draw every device with L along x, so a 4 um
device does not fit sclmux2's 60 um2, and (2) the leakage bench's operating point of the
sleeping bias cell does not converge reliably at the new sizes (typ forwards and reversed gave
54 pA against 1.09 nA for sclbias; slow and the 125 C corners solved both ways).

## Why the tail's lower device sets the mismatch

Turning each group's mismatch off in turn: the VBN1 (lower) tail device, a mirror of the
reference diode MA1, gives 53 mV of swing sigma; the VBN2 (upper) device, a cascode, 3 mV. So
the lower device is made long (it sets the current), the upper stays minimum length (with SLEEP
high it alone sets the off current: the reverse short-channel effect makes a long off device
leak about 30x more).

At nA a minimum-length device needs about 150 mV more gate voltage than one at L >= 0.5 um, so
the old tree had its order backwards: the select pairs (long) sat under data pairs (short) with
only 5-15 mV across them, which is why the lowest PVT margin stuck at 0.10 V_SW.

## The sizes (W/L um) and what they gave

| devices | now | proposed | reason |
|---|---|---|---|
| MT1 (all four cells), MA1, MR1 | 0.5/0.13 | 1/4 | sets the current; Vt sigma 15.3 -> 1.9 mV; replica and reference the same W/L (a scaled 2/8 replica was 50% off) |
| MT2, MA2, MR2 | 0.5/0.13 | 0.5/0.13 | off switch |
| MO5 / MO6 | 0.15/0.13 | 0.3/4 / 0.15/0.13 | OTA tail follows the tail's length |
| loads MLP/MLN, replica MRL | 0.3/1 | 0.5/4 | loads alone gave 22 mV of swing sigma |
| MO1/MO2 (OTA inputs) | 0.5/0.5 | 1/2 | OTA offset adds to the swing |
| data pairs (mux2, mux4) | 1/0.13 | 1/0.5 | tree order |
| select S, S0, S1 | 0.3/1, 0.3/1, 0.15/4 | 0.3/0.13, 0.3/0.13, 0.15/0.13 | tree order |

| figure (kit mismatch models, 200 runs, tt 25 C; 15 PVT corners) | now | proposed | bar |
|---|---|---|---|
| swing mean / sigma / mean - 3 sigma | 201 / 83 / -49 mV | 221 / 18 / 165 mV (0.75 V_SW) | >= 0.7 V_SW |
| SNM mean / sigma / mean - 3 sigma | 73 / 38 / -42 mV | 105 / 15 / 60 mV | > 0 |
| lowest SNM, every sclmux2/sclmux4 path, 15 corners | 0.10 V_SW | 0.21 V_SW (mux4 data, ff 125 C) | >= 0.15 V_SW |
| bias loop swing error, worst corner | within 10% | -8.8% (ff 125 C) | within 10% |
| standby, sclmux2 + 1/16 bias, ff 125 C worst state | 1.3 nA (0.030 of mux2_1) | 2.86 nA (0.066) | <= 0.10 |
| SLEEP high, tail current at slow | < 0.3% | 0.60% (mux2), 0.65% (mux4) | < 1% |

Cost: FO1 delay at typ from 78 to 143 ns; sclmux2 gate area about 9 um2.

## What landing it takes

- Generators: tail devices of different width and length, and long devices folded (L along y
  across a row, or series-free multi-row) so sclmux2 stays within 60 um2.
- Leakage bench: a SLEEP clamp on VBP or on the replica node in sclbias (one more device), or
  the bench solving the sleeping bias cell first and passing its node voltages as initial
  guesses.
- Then `make stscl`, with the four proofs re-simulated in tests.
