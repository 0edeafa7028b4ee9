# The stock antenna repair after the detailed route, which SKIP_ANTENNA_REPAIR_POST_DRT turns off, with one change:
# the route after a repair runs its own pin access, because the diodes that the repair adds have no access points.
set route_args [lsearch -all -inline -not -exact $::all_args -no_pin_access]
set iterations 1
if {[repair_antennas]} {
    detailed_route {*}$route_args
}
while {[check_antennas] && $iterations < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
    repair_antennas
    detailed_route {*}$route_args
    incr iterations
}
