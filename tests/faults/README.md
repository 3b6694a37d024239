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
| `m2_jumper` | library GDS | a Metal2 jumper across the VDD line on a signal pin (Via1 on the pin at the track nearest the VDD line, Metal2 to the mirror height), as the cells drew them before the rail bands: romux_tgmux2_1's X | test_stack_probe::test_planted_jumper_fails_the_probe | the damaged cell alone is clean in kit DRC and LVS; under the platform's via stack (the stack probe) the kit DRC (M2.b) or LVS (the pin shorted to VDD) names the cell |
| `labels_swapped` | library GDS | two pin labels of a cell exchanged (tgmux2_1 A0/A1, aoimux2_1 A0/A1, sclmux4 A0_P/A1_P) | test_layout::test_fault_tgmux2_inputs_swapped, test_layout_faults::test_fault_aoimux2_inputs_swapped, test_scl_faults::test_sclmux4_a0p_a1p_swapped_is_named_by_lvs | kit LVS: the two nets pair across the exchanged names (strict port mode); on sclmux4 the unpaired devices are the A0/A1 branch alone |
| `contact_removed` | library GDS | the only Cont of tgmux2_1's node m (its gate pad) | test_layout_faults::test_fault_only_contact_removed | kit LVS names m and the output inverter's MNO, MPO |
| `wire_cut` | library GDS | the shapes tagged wire:<net> of an inner net (tgmux4_1 m01: its Metal2 and Metal3 from the group to the second level; tinvn/tbufn te, tbufn ab, keeper zb) | test_layout_faults::test_fault_mux4_inner_node_cut, test_tristate_layout::test_wire_tag_opens_its_net | kit LVS names m01 or a device on it; the tri-state cells' extracted netlist has one net more than the schematic |
| `well_tie_removed` | library GDS | the ntap tying a drain-tied load's well to its drain (sclmux2 MLP, sclbias MRL) | test_layout::test_fault_load_well_tie_removed, test_scl_faults::test_sclbias_replica_well_tie_removed_is_named_by_lvs | kit LVS names the load device (and X_P): its bulk is on no schematic net |
| `tail_gate_removed` | library GDS | a tail device's gate poly (sclmux2 MT2; sclmux4 MT2, MT1), source and drain one diffusion | test_layout::test_fault_tail_device_bypassed, test_romux_deck::test_fault_tail_device_bypassed, test_scl_faults::test_deck_fault[tail_*] | kit LVS names MT2; romux's deck fails RX.TS1 alone (a tail stack shorter than the CDL's) |
| `bias_strap_removed` | library GDS | sclmux2's VBN1 Metal3 strap and its Via2s | test_layout::test_fault_bias_strap_removed | the metal-only label check counts VBN1 more than once; kit LVS pairs VBN1 with an unlabelled net |
| `bias_end_cut` | library GDS | one end site of a bias track (sclmux4: VBN1, VBN2, VBP at each edge; sclmux2: VBN1 right) | test_scl_faults::test_deck_fault[bias_*], test_romux_deck::test_fault_bias_segment_deleted | romux's deck fails RX.BT1 alone (a track short of the cell's full width) |
| `lef_pin_off` | copy of `views/lef/romux.lef` | romux_tgmux2_1's A0 pin RECTs moved 0.48 um right, off the GDS pin | `tests/test_block.py::test_lef_pin_off_damage_caught` | kit LVS (or DRC; the test accepts either) of the merged pinblock: `romux.block.ROMUX_LEF` is pointed at the copy (OpenROAD, the merge and the checks all read it; the run records it as `lef`), so the router takes A0's wire to the moved place, not to the cell's A0 shape, and the kit LVS says "Netlists don't match" (DRC clean). `test_move_lef_pin_names_missing_pin`: the patch refuses a pin or macro it cannot find, naming it |
| `def_romux_up_one_row` | copy of the routed muxblock DEF | the first romux component moved up one CoreSite row (3.78 um) | `tests/test_block.py::test_single_row_damage_caught_by_rail_check` | `romux.block.rails`: that instance sits on an odd CoreSite row, so "its VSS rails sit on VDD follow-pins"; the unpatched DEF passes |
| `def_scl_gap` | copy of the routed muxblock DEF | the FIXED romux_sclmux2 moved one site (0.48 um) right | `tests/test_block.py::test_scl_row_check_catches_a_gap` | `romux.block.scl_row_placement`: the moved instance "does not abut the cell before"; the unpatched DEF passes |
| `cut_bias` | copy of the merged muxblock GDS | romux_sclmux4's lower VBN1 bias track loses its first 0.1 um of Metal2 | `tests/test_block.py::test_scl_bias_cut_caught_by_deck` | romux's deck on the block, RX.BT1: the track is "broken at the abutment of romux_sclmux4" |
| `keeper_no_feedback` | copy of romux_keeper_1's schematic subcircuit | the keeper's devices replaced by 1 GOhm from Z to VSS (no feedback) | `tests/test_extracted.py::test_planted_keeper_without_feedback_fails` | the keeper hold test: set to 1 and released with 10 MOhm to VSS, Z "does not hold" |
| `scl_chain_select_high` | copy of the STSCL chain bench deck (`scl_row.chain_deck("typ")`) | sclmux2's held select at 1 (S_P high) instead of 0 | `tests/test_scl_row.py::test_chain_wrong_select_is_caught` | `scl_row.chain_verdict`: sclmux2 passes A1 (held at 1), so OUT is 1 before IN rises: "OUT not 0 after waking" |
| `ports_swapped` | a copy of `build/cdl/romux.cdl`; of an extracted netlist `build/pex/<cell>.spice`; of romux_sclbias's schematic subcircuit | (cell, a, b) two ports change places on the cell's `.SUBCKT` line, the body unchanged: every positional user of the line (a block netlist, a SPICE bench) wires them wrong | `tests/test_lvs_ports.py::test_swapped_ports_fail_and_the_rest_pass` (romux_aoimux2_1 A0<->A1 and romux_tgmux2_1 A0<->S on one copy, in the library run); `tests/test_extracted.py::test_planted_swapped_inputs_fail` (the first asymmetric laid logic cell); `tests/test_extracted.py::test_planted_bias_fault_fails` (IREF<->VSW) | CDL: the positional LVS (`romux.layout.lvs_ports`): the wrapper's labels sit on the pins in the Verilog port order and its reference's X line connects the CDL line by position, so the wrapper's nets pair under each other's names and the kit's strict port mode fails; the message names the cell and both pins (the cell's own kit LVS pairs a top cell's pins by name and still matches). Extracted netlist: its truth table against the Verilog model fails on exactly the states where the model's output changes when the two inputs are exchanged; the unpatched netlist passes. Bias cell: the bias DC test, VBN1/VBN2/VBP off the unchanged schematic cell's by more than 20 mV ("extracted vs ... schematic"); the unpatched copy passes |
| `cdl_device_size` | a copy of `build/cdl/romux.cdl` | (cell, device, param, step) one device's W or L moved by step um (one 0.001 um step of the CDL up or down): the schematic's size no longer the layout's | `tests/test_lvs_device_size.py::test_each_step_fails_and_names_its_device` (one copy, one device a cell: aoimux2_1 MNA0 W +0.001, tgmux2_1 MPO W -0.001, tinvn_1 MNA L +0.001, tbufn_1 MPA L -0.001 um, keeper_1 MPS W up by twice the tolerance; one positional LVS run of the library, every other cell passes); must pass: `::test_inside_the_tolerance_passes` (MNA0 W and L +0.5e-6 relative) | the kit LVS: W and L are compared within KLayout's default relative 1e-6 (the kit deck sets no MOS tolerance), a step is 1.35e-3 of W and 7.7e-3 of L; the pair is marked MatchWithWarning, which `layout/lvsdb.rb` and `lvs_mismatch` list with both sizes |
