# The detailed route takes the access points that the global route step wrote, which saves a second pin access
# (about 70 CPU s on one thread). A cell placed after them, such as a diode of the global route's antenna repair,
# has none, and the route then runs its own pin access, since without it the route stops with DRT-0218.
set missing 0
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm getNet] ne "NULL" && [$iterm getSigType] ni {POWER GROUND}
                && [llength [$iterm getPrefAccessPoints]] == 0} {
            incr missing
        }
    }
}
puts "route_access: $missing pins without access points"
if {$missing == 0} {
    append ::env(DETAILED_ROUTE_ARGS) " -no_pin_access"
}
