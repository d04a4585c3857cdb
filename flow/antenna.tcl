# ANTENNA REPAIR
# The first pass of the detailed router took its access points from global
# routing, but the diodes inserted here have none, so each reroute finds pin
# access again.
set reroute_args [lsearch -all -inline -not -exact $::all_args -no_pin_access]
set repair_passes 0
while { $repair_passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) && [check_antennas] } {
  repair_antennas
  detailed_route {*}$reroute_args
  incr repair_passes
}
