# The platform's power grid on a one-cell design, as the installed ORFS runs it before placement:
# its tech LEF, its track and pdn scripts, pdngen, and the DEF written to $::env(OUT_DEF).
# tests/test_stack_probe.py reads the via definitions the follow-pin stacks use.
set p $::env(PLATFORM_DIR)
read_lef $p/lef/sg13g2_tech.lef
read_lef $p/lef/sg13g2_stdcell.lef
read_verilog $::env(NETLIST)
link_design probe_one
initialize_floorplan -die_area {0 0 120 120} -core_area {20 20 100 100} -site CoreSite
source $p/make_tracks.tcl
source $p/pdn.tcl
pdngen
write_def $::env(OUT_DEF)
