# STSCL sizing for mismatch: in the records and the layouts (sclmux2 over its area bound)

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

## What landing it took (branch scl-land)

- Records: the sizes above in cells/scl*/ and c2scl/scl2c; sclbias gained **MKP** (PMOS
  0.15/0.13, VBP to VDD, gate slb): with SLEEP high the OTA's tail is off and VBP, d1, ot and
  rep floated, so the sleeping bias cell had no well-defined operating point (the leakage bench
  gave 54 pA or 1.09 nA for it depending on solving order, and the sclmux2/sclmux4 rows that
  see its lines moved with it). Clamped, forward and reversed solving agree at every leakage
  corner (typ, slow, tt/ss/ff 125 C). VBP at VDD also turns every gate's load off in standby.
  `make stscl` re-run with it: swing mean - 3 sigma 0.71 V_SW (bar 0.70), SNM mean - 3 sigma
  56 mV, lowest SNM 0.21 V_SW, loop error -5.0% (worst, fs 125 C), standby ratio 0.064, SLEEP
  tails 0.60% / 0.65%: every bar still met.
- Generators (layout/lib/romux_layout.rb): `island ws:` draws a stepped island (a width per
  gate; an uncontacted node steps in its middle, a contacted one beside the narrow gate, a strip
  narrower than a contact is its own dog-bone), `island sd_ext:` long diffusions beside a
  minimum-length gate (the select pairs: pads and pins where the routing needs them), load
  wells may leave the VDD band (`nwell.load_y0` = NW.b1/2 from the top and bottom edges, which
  keeps NW.b1 to any load well of the row above or below). The 4 um loads are drawn straight
  (L along x) in their thin wells.
- Areas: sclmux2 28 sites / 101.6 um2 (16 / 58.1 before) -- **over its 60 um2 bound**;
  sclmux4 43 / 156.0 (37), c2scl 26 / 94.4 (20), scl2c 24 / 87.1 (24), sclbias 70 / 254.0 (48).

## sclmux2 within 60 um2: not possible at these sizes (kit rule Gat.f)

16 sites (7.68 um) is the only width under the bound (17 sites are 61.7 um2). The two 0.5/4
loads need their own wells NW.b1 apart and `load_keepout` (2.04 um) from both side edges,
which leaves a 3.6 um x 5.76 um window (x: 2.04 .. 5.64; y: `load_y0` from the top and bottom
edges).

A rectangular 0.5/4 gate does not fit twice in that window:

- L along x: the well is at least NW.c + Act.c + 4.0 + Act.c + NW.c = 5.08 um wide (5.8 um as
  the straight thin load is drawn), more than 3.6 um.
- L along y (5.08 um tall, fits once in 5.76 um): each well is at least W + 2 NW.c = 1.12 um
  wide, and two side by side need 1.12 + NW.b1 + 1.12 = 4.04 um, more than 3.6 um; stacked,
  they need 10.2 um of height.

A folded load (U, S or serpentine channel under one gate) is what the earlier analysis
proposed. It was drawn in full on branch sclmux2-fold (16 sites: two 3.375 x 1.83 um U-channel
wells stacked in the window, the tail stack with L along y in the left column, the data pairs
in the right column, the select pair in the band under the VDD rail with its poly running
under the rail to pads above it). The kit LVS matches it (the U extracts as W 0.5 / L 4.0),
and the kit DRC is clean except for the two load gates: **Gat.f** ("45-degree and 90-degree
angles for GatPoly on Activ area are not allowed", sg13g2_maximal.drc: every gate, GatPoly
and Activ, must be a rectangle). So no folded channel is legal, and a channel split into
rectangular gates is a series stack (KLayout combines MOS devices only in parallel), i.e. a
different topology from the record's. At these sizes sclmux2 stays at 28 sites; getting under
60 um2 needs a change of the record (e.g. the loads' W/L or their own-well topology) or of
the template's load keep-out. Neither was made here.
