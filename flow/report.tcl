# Routed logic at the slow and fast library corners: openroad -exit -no_init report.tcl
# Reads FLOW_ODB, FLOW_SDC and FLOW_WORK from the environment.

foreach name {FLOW_ODB FLOW_SDC FLOW_WORK PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "report.tcl: $name is not set" }
}
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# CORNERS
define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $::env(FLOW_ODB)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PARASITICS
# OpenRCX on the routed wires, with the kit's rules fitted to Calibre: max for the slow corner and min for the
# fast one. The kit's spef_extractor rules give about half the capacitance, so they are not used.
define_process_corner -ext_model_index 0 X
foreach {corner bound} {slow max fast min} {
  set spef $::env(FLOW_WORK)/$corner.spef
  file delete $spef
  extract_parasitics -ext_model_file $rules.$bound.calibre
  # write_spef only warns when it cannot write.
  write_spef $spef
  if {![file exists $spef]} { error "report.tcl: no parasitics written to $spef" }
}
foreach corner {slow fast} {
  read_spef -corner $corner $::env(FLOW_WORK)/$corner.spef
}

# VIOLATIONS
# The router's own DRC count is read from its report by the bench.
puts "== violations"
puts "antenna_nets = [check_antennas]"

set block [[ord::get_db] getChip]
set block [$block getBlock]
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] ni {SIGNAL CLOCK}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"

# CELLS
# Fill and tap cells are left out.
set cells 0
set area 0.0
set micron [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "== cells"
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]

# SLACK
# The worst path of each path group, at each corner.
puts "== slack"
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
      set endpoint [get_full_name [get_property $path endpoint]]
      puts [format "slack %s %s %.4f %s" $corner $check [get_property $path slack] $endpoint]
    }
  }
}
puts "== end"
