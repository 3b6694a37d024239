# openroad -exit pnr.tcl: floorplan, PDN, placement, routing and fill of one block.
# Environment: TOP, NETLIST, TECH_LEF, LEFS, LIBS, SDC, PLATFORM (ORFS platform dir, read in
# place), UTIL, FILL_CELLS, MASTERS_CDL, OUT (folder), PLACE_TCL (optional explicit
# placement, run before global placement), ROUTE_LAYERS, SCL_ROW (optional: masters of the
# STSCL row left to right, fillers included, each other master instanced once in the netlist),
# SCL_AT ("row site": double-height rows from the core's bottom, CoreSite columns from its left).
set_thread_count [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 2}]
foreach l [concat $::env(TECH_LEF) $::env(LEFS)] { read_lef $l }
foreach l $::env(LIBS) { read_liberty $l }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)

# Double-height romux cells need the kit's CoreSite rows with romux_dh as an additional site:
# with -site romux_dh alone the rows snap to 7.56 um and a cell's VSS rails land on VDD.
initialize_floorplan -utilization $::env(UTIL) -aspect_ratio 1 -core_space 7.56 \
    -site CoreSite -additional_sites romux_dh
source $::env(PLATFORM)/make_tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2

if {[info exists ::env(PLACE_TCL)] && $::env(PLACE_TCL) ne ""} { source $::env(PLACE_TCL) }

# The STSCL row: abutted in R0 from the given double-height row and column, FIXED before global
# placement; a filler is created (it is in no netlist). The bias nets (pins USE ANALOG, SHAPE
# ABUTMENT) are joined by abutment: marked special, the router leaves them alone.
if {[info exists ::env(SCL_ROW)] && $::env(SCL_ROW) ne ""} {
  set blk [ord::get_db_block]
  set db [ord::get_db]
  set core [$blk getCoreArea]
  set dbu [$blk getDbUnitsPerMicron]
  set cs NULL
  foreach lib [$db getLibs] { if {[set s [$lib findSite CoreSite]] ne "NULL"} { set cs $s } }
  lassign $::env(SCL_AT) srow scol
  set x [expr {[$core xMin] + $scol * [$cs getWidth]}]
  set y [expr {[$core yMin] + 2 * $srow * [$cs getHeight]}]
  set k 0
  foreach m $::env(SCL_ROW) {
    set master [$db findMaster $m]
    if {$master eq "NULL"} { puts "romux-scl-row: FAIL no master $m in the LEFs"; exit 2 }
    if {[string match romux_fill_scl* $m]} {
      set inst [odb::dbInst_create $blk $master scl_fill_$k]
      incr k
    } else {
      set found {}
      foreach i [$blk getInsts] { if {[[$i getMaster] getName] eq $m} { lappend found $i } }
      if {[llength $found] != 1} {
        puts "romux-scl-row: FAIL $m is instanced [llength $found] times in $::env(TOP) (one expected)"
        exit 2
      }
      set inst [lindex $found 0]
    }
    place_inst -name [$inst getName] -origin [list [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]] \
        -orientation R0 -status FIRM
    puts "romux-scl-row: [$inst getName] $m at [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]"
    set x [expr {$x + [$master getWidth]}]
  }
  set special {}
  foreach net [$blk getNets] {
    foreach it [$net getITerms] {
      if {[[$it getMTerm] getSigType] eq "ANALOG"} { $net setSpecial; lappend special [$net getName]; break }
    }
  }
  puts "romux-scl-row: special nets (joined by abutment): $special"
}

global_placement -density 0.55 -pad_left 1 -pad_right 1
detailed_placement
optimize_mirroring
# PDN: Metal1 follow-pins on the kit's rails, vertical TopMetal1 stripes (Metal5 stripes clash
# with the horizontal follow-pins, PDN-0179)
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 30.0 -offset 5.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen
# The stripes' via stacks down to the Metal1 follow-pins must not land on a romux cell that does
# not keep the rail bands yet (STACK_CUT: tech/template.yaml rail_bands pending, which cross
# their VDD line on Metal2 or Metal3 or run bias tracks in the VSS bands): a stack there shorts
# or crowds them. Every other romux cell keeps its stacks, as in a user's flow. The follow-pins
# run on through the abutting cells and fillers to the next stack.
set rboxes {}
set pending [split $::env(STACK_CUT)]
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $pending [[$inst getMaster] getName]] >= 0} { lappend rboxes [$inst getBBox] }
}
set cut 0
foreach net {VDD VSS} {
  foreach sw [[[ord::get_db_block] findNet $net] getSWires] {
    foreach sb [$sw getWires] {
      if {![$sb isVia]} { continue }
      set vb $sb
      foreach r $rboxes {
        if {[$vb xMax] > [$r xMin] && [$vb xMin] < [$r xMax] && [$vb yMax] > [$r yMin] && [$vb yMin] < [$r yMax]} {
          odb::dbSBox_destroy $sb
          incr cut
          break
        }
      }
    }
  }
}
puts "romux-pdn: $cut via stacks' vias removed over romux cells not keeping the rail bands"
# Every Metal1 follow-pin keeps a via stack to its stripes: a run of romux cells as wide as the
# core (the STSCL row) takes every stack off its rail, which is then an island (the kit LVS
# finds VDD or VSS split in two)
set bare {}
set blk [ord::get_db_block]
set um [$blk getDbUnitsPerMicron]
foreach net {VDD VSS} {
  set rails {}
  set vias {}
  foreach sw [[$blk findNet $net] getSWires] {
    foreach sb [$sw getWires] {
      if {[$sb isVia]} {
        lappend vias $sb
      } elseif {[[$sb getTechLayer] getName] eq "Metal1"} {
        lappend rails $sb
      }
    }
  }
  foreach r $rails {
    set held 0
    foreach v $vias {
      if {[$v xMax] > [$r xMin] && [$v xMin] < [$r xMax] && [$v yMax] > [$r yMin] && [$v yMin] < [$r yMax]} {
        set held 1
        break
      }
    }
    if {!$held} { lappend bare "$net y=[expr {double([$r yMin] + [$r yMax]) / 2 / $um}]" }
  }
}
puts "romux-pdn: follow-pins without a via stack: [expr {[llength $bare] ? $bare : 0}]"
if {[llength $bare]} { exit 2 }

set cp [catch {check_placement -verbose} msg]
puts "romux-check-placement: [expr {$cp ? "FAIL $msg" : "clean"}]"
if {$cp} { exit 2 }

set_routing_layers -signal $::env(ROUTE_LAYERS)
global_route -allow_congestion
detailed_route -output_drc $::env(OUT)/route_drc.rpt -verbose 0
puts "romux-route-violations: [detailed_route_num_drvs]"
filler_placement $::env(FILL_CELLS)
check_placement

# timing on the routed wires: OpenRCX with the platform's rules (read in place)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM)/IHP_rcx_patterns.rules
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(OUT)/timing.rpt
report_worst_slack -max -digits 3 > $::env(OUT)/wns.rpt
report_power > $::env(OUT)/power.rpt
write_def $::env(OUT)/def/$::env(TOP).def
write_verilog $::env(OUT)/$::env(TOP).routed.v
write_cdl -include_fillers -masters $::env(MASTERS_CDL) $::env(OUT)/$::env(TOP).cdl
write_db $::env(OUT)/$::env(TOP).odb
