# Planted faults

Each file here is one deliberate test bug: a patch that a test applies to a copy of a built
artifact, never a switch in the product (romux/, layout/, checks/, cells/, blocks/, mk/ and the
Makefile draw, write and simulate only what users get). `faults.plant(name, src, dst, **args)`
applies one (`__init__.py`); its first line says that it is a deliberate test bug and what it
breaks, and `tests/test_faults.py` holds every file to that, to a test that plants it, and the
product code to having no fault switch.

| fault | artifact | what it breaks | test | caught by, and why |
|---|---|---|---|---|
| `cdl_ports_swapped` (cell, a, b) | a copy of `build/cdl/romux.cdl` | pins a and b change places on the cell's `.SUBCKT` line, the body unchanged: every positional user of the line (a block netlist, a SPICE bench) wires them wrong | `tests/test_lvs_ports.py::test_swapped_ports_fail` (romux_aoimux2_1: A0<->A1, A0<->S) | the positional LVS (`romux.layout.lvs_ports`): the wrapper's labels sit on the pins in the Verilog port order and its reference's X line connects the CDL line by position, so the wrapper's nets pair under each other's names and the kit's strict port mode fails; the message names the cell and both pins. The cell's own kit LVS still matches (it pairs a top cell's pins by name) |
| `cdl_device_size` (cell, device, param, step) | a copy of `build/cdl/romux.cdl` | one device's W or L moved by step um (one 0.001 um step of the CDL up or down): the schematic's size no longer the layout's | `tests/test_lvs_device_size.py::test_one_step_fails_and_names_the_device` (MNA0 of romux_aoimux2_1, W and L, +-0.001 um), `::test_twice_the_tolerance_fails`; must pass: `::test_inside_the_tolerance_passes` (W and L +0.5e-6 relative) | the kit LVS: W and L are compared within KLayout's default relative 1e-6 (the kit deck sets no MOS tolerance), a step is 1.35e-3 of W and 7.7e-3 of L; the pair is marked MatchWithWarning, which `layout/lvsdb.rb` and `lvs_mismatch` list with both sizes |
