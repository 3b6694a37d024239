# yosys -c synth.tcl: the block's synthesis. Environment: TOP, RTL (space separated),
# KIT_LIB, ROMUX_LIB, DONT_USE (space separated kit cells), MUX_MAP (techmap or empty), OUT.
yosys -import
foreach lib [list $::env(KIT_LIB) $::env(ROMUX_LIB)] { read_liberty -lib $lib }
foreach f $::env(RTL) { read_verilog -sv $f }
synth -top $::env(TOP) -flatten -noabc
# 2:1 selections onto romux muxes (a block may name no map)
if {$::env(MUX_MAP) ne ""} { techmap -map $::env(MUX_MAP) }
set du {}
foreach c $::env(DONT_USE) { lappend du -dont_use $c }
dfflibmap -liberty $::env(KIT_LIB) {*}$du
abc -liberty $::env(KIT_LIB) -liberty $::env(ROMUX_LIB) {*}$du
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
stat -liberty $::env(KIT_LIB) -liberty $::env(ROMUX_LIB)
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
