# STSCL sizing for mismatch: why the records hold their sizes (sclmux2 over its area bound)

Written by hand; it holds no measured figure of its own. The sizes are the family records'
(`cells/scl*/*.yaml`, `cells/c2scl`, `cells/scl2c`, each device line with its reason); the
figures they give are in `report/stscl.md` (section 7, mismatch and sizing; section 8, standby;
`make stscl`) and the areas in `docs/area.md` (`make area`), each page naming the run that made
it on its first lines. The arithmetic of the last section uses only the template's values
(`tech/template.yaml`) and the kit's rules.

## Why the tail's lower device is the long one

The tail is a two-device stack. Its VBN1 device is a mirror of the bias cell's reference diode
MA1 and sets the current; the VBN2 device above it is a cascode when on and the off-state
switch when SLEEP is high. In weak inversion a threshold offset moves the current
exponentially, so the current-setting device is the long, wide one (its threshold sigma falls
with the square root of its gate area: the per-device table of `report/stscl.md` section 7),
with the same W/L in the replica (MR1) and the reference (MA1), so that the replica copies the
tail's current without relying on the kit's W/L scaling of long devices.

The VBN2 device stays minimum length: with SLEEP high both tail gates are at VSS, the long
device below pulls the middle node to VSS and the short VBN2 device alone sets the off current
(sg13_lv's reverse short-channel effect: a long off device leaks more than a short one).

The same effect sets the order of the tree: at nA a minimum-length device needs the most gate
voltage, so the select pairs are minimum length and the data pairs long, which leaves the lower
pairs a drain-source voltage above 4 U_T (`report/stscl.md` section 4). The loads and the OTA
inputs of the bias cell are long for the same reason as the tail (their offset adds to the
swing the loop copies).

The sleeping bias cell holds a standby clamp (sclbias MKP, VBP to VDD, gate slb): with the
OTA's tail off, VBP and the OTA's nodes floated and the operating point of the sleeping cell
was ill-defined (the solution depended on the order the states were solved in); with the clamp
VBP has one level, and VBP at VDD also turns every gate's load off in standby. The leakage bench
solves a sample of every cell's states again from scratch and must agree within 1 %
(`tests/test_leak.py`).

What the layout generators do for these sizes (`layout/lib/romux_layout.rb`): `island ws:`
draws a stepped island (a width per gate; an uncontacted node steps in its middle, a contacted
one beside the narrow gate, a strip narrower than a contact is its own dog-bone);
`island sd_ext:` draws long diffusions beside a minimum-length gate (the select pairs: pads and
pins where the routing needs them); load wells may leave the VDD band (`nwell.load_y0`, NW.b1/2
from the top and bottom edges, which keeps NW.b1 to any load well of the row above or below).
The long loads are drawn straight (L along x) in their thin wells.

## sclmux2 within its area bound: not possible at the record's load size (kit rule Gat.f)

The bound is `tech/area.yaml` `romux_sclmux2: {bound_um2: 60}`. A site is 0.48 x 7.56 um, so
16 sites (7.68 um, 58.06 um2) is the widest cell under it; 17 sites are 61.69 um2. The two
loads (0.5/4, the record's MLP and MLN) need their own wells NW.b1 (1.80 um) apart and
`load_keepout` (2.04 um) from both side edges, which leaves a window 7.68 - 2 x 2.04 = 3.60 um
wide and 7.56 - 2 x `load_y0` (0.90 um) = 5.76 um tall.

A rectangular 0.5/4 gate does not fit twice in that window:

- L along x: a well is at least NW.c + Act.c + 4.00 + Act.c + NW.c = 0.31 + 0.23 + 4.00 +
  0.23 + 0.31 = 5.08 um wide, more than 3.60 um.
- L along y (5.08 um tall, so one fits in 5.76 um): a well is at least W + 2 NW.c = 1.12 um
  wide, and two side by side need 1.12 + 1.80 + 1.12 = 4.04 um, more than 3.60 um; stacked,
  they need twice 5.08 um plus 1.80 um of height, more than 5.76 um.

A folded channel (U, S or serpentine under one gate) would fit, but the kit's rule Gat.f
forbids it: every gate, GatPoly over Activ, must be a rectangle ("45-degree and 90-degree
angles for GatPoly on Activ area are not allowed", sg13g2_maximal.drc). A channel split into
rectangular gates is a series stack (KLayout combines MOS devices only in parallel), a different
topology from the record's. So sclmux2 keeps its width at these sizes and the row `bar area
sclmux2` of `tech/spec.yaml` stays on the list of unmet figures (the open bar
`tests/open/test_area.py` measures it on every run); getting under the bound needs a change of
the record (the loads' W/L or their own-well topology) or of the template's load keep-out.
Neither is made.
