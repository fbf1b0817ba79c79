# Constraint check of the floorplan

# Load the floorplan with one library
foreach lib $::env(LANCLK_LIBS) {
  read_liberty $lib
}
read_db $::env(LANCLK_RESULTS)/2_1_floorplan.odb
source $::env(LANCLK_SDC)

puts "== corner $::env(LANCLK_CORNER)"

# Count the endpoints without a constraint
# The layout adds buffers but no endpoints, so this count stands for the
# routed design's own.
puts "== unconstrained"
check_setup -unconstrained_endpoints
puts "== end"
