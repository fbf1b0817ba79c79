# Routed timing at one library corner

# Load the routed design with one library
foreach lib $::env(LANCLK_LIBS) {
  read_liberty $lib
}
read_db $::env(LANCLK_RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(LANCLK_SDC)
read_spef $::env(LANCLK_RESULTS)/6_final.spef

puts "== corner $::env(LANCLK_CORNER)"

# Report the worst path of each group
puts "== setup"
report_checks -path_delay max -group_path_count 1 -format end
puts "== hold"
report_checks -path_delay min -group_path_count 1 -format end

# Count the endpoints without a constraint
# check_setup prints a line only when it finds some.
puts "== unconstrained"
check_setup -unconstrained_endpoints

# Sum the standard cells, leaving out taps and fillers
puts "== cells"
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP} } {
    continue
  }
  if { [regexp {^(TAPCELL|FILLER|DECAP)} [$master getName]] } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / ($units * $units) }]
}
puts "cells $cells"
puts [format "area %.3f" $area]

# Show the worst paths for the reader
puts "== paths"
report_checks -path_delay max -group_path_count 1
report_checks -path_delay min -group_path_count 1
puts "== end"
