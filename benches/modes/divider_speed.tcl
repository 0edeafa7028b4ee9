# Highest input frequency at which the divider still counts 20, from the speed target up
source [file join [tokla::root] benches divider_blocks.tcl]

# The trials run side by side, and the sweep ends at its first miss, since a divider that fails there is not
# expected to recover higher up.
set trials [list $speed_target 2.2e9 2.6e9 3.0e9]
set errors [tokla::parallel {*}[lmap trial $trials {list trial_run $trial}]]

set fmax 0
foreach trial $trials count $errors {
    if {$count > 0} {
        break
    }
    set fmax $trial
}
foreach trial $trials count $errors {
    tokla::figure errors_[expr {int($trial / 1e6)}]_mhz $count
}
tokla::figure fmax_div_mhz [expr {$fmax / 1e6}]
