# Planted faults

Each file here is one deliberate test bug: a patch that a test applies to a copy of a built
artifact, never a switch in the product (romux/, layout/, checks/, cells/, blocks/, mk/ and the
Makefile draw, write and simulate only what users get). `faults.plant(name, src, dst, **args)`
applies one (`__init__.py`); its first line says that it is a deliberate test bug and what it
breaks, and `tests/test_faults.py` holds every file to that, to a test that plants it, and the
product code to having no fault switch.

| fault | artifact | what it breaks | test | caught by, and why |
|---|---|---|---|---|
| `lef_pin_off.py` | copy of `views/lef/romux.lef` | romux_tgmux2_1's A0 pin RECTs moved 0.48 um right, off the GDS pin | `tests/test_block.py::test_lef_pin_off_damage_caught` | kit LVS (or DRC; the test accepts either) of the merged pinblock: `romux.block.ROMUX_LEF` is pointed at the copy (OpenROAD, the merge and the checks all read it; the run records it as `lef`), so the router takes A0's wire to the moved place, not to the cell's A0 shape, and the kit LVS says "Netlists don't match" (DRC clean). `test_move_lef_pin_names_missing_pin`: the patch refuses a pin or macro it cannot find, naming it |
| `def_romux_up_one_row.py` | copy of the routed muxblock DEF | the first romux component moved up one CoreSite row (3.78 um) | `tests/test_block.py::test_single_row_damage_caught_by_rail_check` | `romux.block.rails`: that instance sits on an odd CoreSite row, so "its VSS rails sit on VDD follow-pins"; the unpatched DEF passes |
| `def_scl_gap.py` | copy of the routed muxblock DEF | the FIXED romux_sclmux2 moved one site (0.48 um) right | `tests/test_block.py::test_scl_row_check_catches_a_gap` | `romux.block.scl_row_placement`: the moved instance "does not abut the cell before"; the unpatched DEF passes |
| `cut_bias.rb` | copy of the merged muxblock GDS | romux_sclmux4's lower VBN1 bias track loses its first 0.1 um of Metal2 | `tests/test_block.py::test_scl_bias_cut_caught_by_deck` | romux's deck on the block, RX.BT1: the track is "broken at the abutment of romux_sclmux4" |
| `pex_ports_swapped.py` | copy of an extracted netlist `build/pex/<cell>.spice` | two ports of the first asymmetric laid logic cell exchanged in its `.subckt` line | `tests/test_extracted.py::test_planted_swapped_inputs_fail` | the extracted truth table against the Verilog model fails on exactly the states where the model's output changes when the two inputs are exchanged; the unpatched netlist passes |
| `keeper_no_feedback.py` | copy of romux_keeper_1's schematic subcircuit | the keeper's devices replaced by 1 GOhm from Z to VSS (no feedback) | `tests/test_extracted.py::test_planted_keeper_without_feedback_fails` | the keeper hold test: set to 1 and released with 10 MOhm to VSS, Z "does not hold" |
| `bias_iref_vsw_swapped.py` | copy of romux_sclbias's schematic subcircuit | IREF and VSW exchanged in its `.SUBCKT` line | `tests/test_extracted.py::test_planted_bias_fault_fails` | the bias DC test: VBN1/VBN2/VBP off the unchanged schematic cell's by more than 20 mV ("extracted vs ... schematic"); the unpatched copy passes |
| `scl_chain_select_high.py` | copy of the STSCL chain bench deck (`scl_row.chain_deck("typ")`) | sclmux2's held select at 1 (S_P high) instead of 0 | `tests/test_scl_row.py::test_chain_wrong_select_is_caught` | `scl_row.chain_verdict`: sclmux2 passes A1 (held at 1), so OUT is 1 before IN rises: "OUT not 0 after waking" |
