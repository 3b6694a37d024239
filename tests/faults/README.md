# Planted faults

Each file here is one deliberate test bug: a patch that a test applies to a copy of a built
artifact, never a switch in the product (romux/, layout/, checks/, cells/, blocks/, mk/ and the
Makefile draw, write and simulate only what users get). `faults.plant(name, src, dst, **args)`
applies one (`__init__.py`); its first line says that it is a deliberate test bug and what it
breaks, and `tests/test_faults.py` holds every file to that, to a test that plants it, and the
product code to having no fault switch.

| fault | artifact | what it breaks | test | caught by, and why |
|---|---|---|---|---|
| `m1_space` | library GDS | a Metal1 bar 6 grid steps closer than M1.b to romux_tgmux2_1's top VSS rail | test_layout_faults::test_fault_metal1_spacing | kit DRC: M1.b, and only it |
| `labels_swapped` | library GDS | two pin labels of a cell exchanged (tgmux2_1 A0/A1, aoimux2_1 A0/A1, sclmux4 A0_P/A1_P) | test_layout::test_fault_tgmux2_inputs_swapped, test_layout_faults::test_fault_aoimux2_inputs_swapped, test_scl_faults::test_sclmux4_a0p_a1p_swapped_is_named_by_lvs | kit LVS: the two nets pair across the exchanged names (strict port mode); on sclmux4 the unpaired devices are the A0/A1 branch alone |
| `contact_removed` | library GDS | the only Cont of tgmux2_1's node m (its gate pad) | test_layout_faults::test_fault_only_contact_removed | kit LVS names m and the output inverter's MNO, MPO |
| `wire_cut` | library GDS | the Metal1 of an inner net (tgmux4_1 m01; tinvn/tbufn te, tbufn ab, keeper zb) | test_layout_faults::test_fault_mux4_inner_node_cut, test_tristate_layout::test_wire_tag_opens_its_net | kit LVS names m01 or a device on it; the tri-state cells' extracted netlist has one net more than the schematic |
| `well_tie_removed` | library GDS | the ntap tying a drain-tied load's well to its drain (sclmux2 MLP, sclbias MRL) | test_layout::test_fault_load_well_tie_removed, test_scl_faults::test_sclbias_replica_well_tie_removed_is_named_by_lvs | kit LVS names the load device (and X_P): its bulk is on no schematic net |
| `tail_gate_removed` | library GDS | a tail device's gate poly (sclmux2 MT2; sclmux4 MT2, MT1), source and drain one diffusion | test_layout::test_fault_tail_device_bypassed, test_romux_deck::test_fault_tail_device_bypassed, test_scl_faults::test_deck_fault[tail_*] | kit LVS names MT2; romux's deck fails RX.TS1 alone (a tail stack shorter than the CDL's) |
| `bias_strap_removed` | library GDS | sclmux2's VBN1 Metal3 strap and its Via2s | test_layout::test_fault_bias_strap_removed | the metal-only label check counts VBN1 more than once; kit LVS pairs VBN1 with an unlabelled net |
| `bias_end_cut` | library GDS | one end site of a bias track (sclmux4: VBN1, VBN2, VBP at each edge; sclmux2: VBN1 right) | test_scl_faults::test_deck_fault[bias_*], test_romux_deck::test_fault_bias_segment_deleted | romux's deck fails RX.BT1 alone (a track short of the cell's full width) |
