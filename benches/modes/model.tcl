source [file join [tokla::root] benches measure.tcl]

set fref 50e6
set vdd [tokla::vdd]
set vmid [tokla::measure::vmid]
set delta 0.05
set ripple_hz 10e6
set folder [tokla::need SIGNOFF_DIR]

# The table of the stale hops is made at the end of the temperature range farther from this corner
set temperature [tokla::need SIGNOFF_TEMP]
set other_temperature [expr {$temperature + 40 >= 125 - $temperature ? -40 : 125}]

set tokla::jobs 4

set figures [dict create fref $fref vdd $vdd vmid $vmid ripple_hz $ripple_hz \
    temperature $temperature other_temperature $other_temperature]

# Python steps print name = number lines, with names that may repeat
proc figure_lines {args} {
    set python python3
    if {[info exists ::env(PYTHON)] && $::env(PYTHON) ne ""} {
        set python $::env(PYTHON)
    }
    if {[catch {exec -ignorestderr $python -m model.figures {*}$args 2>@1} output]} {
        tokla::fail "model.figures $args: $output"
    }
    set lines {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([a-z_0-9]+) = ([-+0-9.eE]+|inf)$} $line -> name value]} {
            tokla::fail "model.figures $args: unread line: $line"
        }
        lappend lines $name $value
    }
    return $lines
}

proc write_figures {} {
    global figures folder
    return [tokla::measure::write_json [file join $folder figures.json] $figures]
}

# BAND SEARCH
# Each band that the logic's search visits is counted in its own run from the kick, at vmid. While a core is
# free, the bands that the search may need right after are counted beside the one that it needs. Only the
# bands that it visits enter the figures, so the table and its residuals are the search's alone.
proc count_band {prefix band temperature} {
    global vmid
    set point [lindex [tokla::measure::bands model_${prefix}_b$band [list [list $band $vmid]] $temperature 3] 0]
    return [dict get $point f_hz]
}

# The ripple runs, the longest, start as soon as the search has given the middle channel its band. They and
# the runs that the searches need wait ahead of the block runs, which no later step waits for as long.
# The quiet run is the same deck without ripple. Its edges are subtracted from the ripple run's, so the
# regulator's settling from its operating point drops out of the figure.
set ripple_handle ""
proc start_ripple {band} {
    global figures vmid ripple_hz ripple_handle quiet_handle ripple_band
    set ripple_band $band
    set ripple_handle [tokla::start [list tokla::measure::ripple model_ripple $band $vmid \
        [dict get $figures vmid_$band] 0.02 $ripple_hz] 1]
    set quiet_handle [tokla::start [list tokla::measure::ripple model_quiet $band $vmid \
        [dict get $figures vmid_$band] 0 $ripple_hz] 1]
}

proc search {prefix temperature} {
    global figures ripple_handle
    set runs [dict create]
    while 1 {
        set need ""
        set ahead {}
        set bands {}
        foreach {name value} [figure_lines search [write_figures] --prefix $prefix] {
            switch -glob -- $name {
                need {set need $value}
                ahead {lappend ahead $value}
                band_* {lappend bands $name $value}
                default {tokla::fail "model.figures search: unexpected line $name = $value"}
            }
        }
        if {$prefix eq "vmid" && $ripple_handle eq "" && [dict exists $bands band_18]} {
            start_ripple [dict get $bands band_18]
        }
        if {$need eq ""} {
            return $bands
        }
        if {![dict exists $runs $need]} {
            dict set runs $need [tokla::start [list count_band $prefix $need $temperature] 1]
        }
        foreach band $ahead {
            if {![dict exists $runs $band] && [tokla::free_core]} {
                dict set runs $band [tokla::start [list count_band $prefix $band $temperature]]
            }
        }
        dict set figures ${prefix}_$need [tokla::result [dict get $runs $need]]
    }
}

# Every band that a channel uses, at this corner's temperature. The point at vmid comes from the band's own
# search run, and the other levels are taken in the order that settles fastest.
proc tuning {band} {
    global figures vmid delta
    if {![dict exists $figures vmid_$band]} {
        set point [lindex [tokla::measure::bands model_vmid_b$band [list [list $band $vmid]] {} 3] 0]
        dict set figures vmid_$band [dict get $point f_hz]
    }
    set tuning [list $vmid [dict get $figures vmid_$band]]
    set current 0.0
    # Each window is sized for its own level's lowest frequency against the band's count at vmid.
    set points [list [list $band [expr {$vmid - $delta}] 0.9] [list $band [expr {$vmid + $delta}] 0.9] \
        [list $band 1.25 1.0] [list $band 0.45 0.7]]
    set measured [dict create $band [dict get $figures vmid_$band]]
    foreach point [tokla::measure::bands model_tuning_b$band $points {} 3 0.7 $measured] {
        lappend tuning [dict get $point vctrl] [dict get $point f_hz]
        set current [expr {max($current, [dict get $point ivreg_a])}]
        set vreg [dict get $point vreg_v]
    }
    dict set figures tuning_${band}_vctrl [lmap {level frequency} $tuning {set level}]
    dict set figures tuning_${band}_f [lmap {level frequency} $tuning {set frequency}]
    return [list $current $vreg]
}

# BLOCKS AND BOTH TABLES
# The two searches are the longest chains, so they start first.
lassign [tokla::parallel \
    {search vmid {}} \
    {search other_vmid $other_temperature} \
    {tokla::measure::divider model_divider 900e6 2} \
    {tokla::measure::detector model_detector 10e-12} \
    {tokla::measure::startup model_startup} \
    {tokla::measure::pump model_pump} \
    {figure_lines filter [tokla::measure::filter model_filter]}] chosen stale divider_delay detector t_vreg_ok pump filter

dict set figures pump_vctrl [dict get $pump vctrl]
dict set figures pump_up_a [dict get $pump up_a]
dict set figures pump_dn_a [dict get $pump dn_a]
foreach {name value} $filter {
    dict set figures $name $value
}
dict set figures reset_s [dict get $detector reset_s]
dict set figures detector_delay_s [dict get $detector delay_s]
dict set figures divider_delay_s $divider_delay
dict set figures t_vreg_ok_s $t_vreg_ok

# TUNING CURVES AND TUNE POLE
set used {}
foreach {name band} [concat $chosen $stale] {
    if {[lsearch -exact $used $band] < 0} {
        lappend used $band
    }
}
set middle_band [dict get $chosen band_18]
if {$ripple_handle eq "" || $ripple_band != $middle_band} {
    tokla::fail "the ripple run did not start with the middle channel's band $middle_band"
}
set scripts [lmap band [lsort -integer $used] {list tuning $band}]
lappend scripts {tokla::measure::tune_pole model_tune $middle_band}
set results [tokla::parallel {*}$scripts]
set current 0.0
foreach result [lrange $results 0 end-1] {
    lassign $result band_current vreg
    set current [expr {max($current, $band_current)}]
}
dict set figures tune_pole_s [lindex $results end]

# REGULATOR
lassign [tokla::parallel {tokla::measure::regulator model_regulator $current $ripple_hz} \
    {tokla::measure::vreg_sensitivity model_vreg $middle_band $vreg}] regulator kvreg
dict set figures psrr_db [dict get $regulator psrr_db]
dict set figures zout_ohm [dict get $regulator zout_ohm]
dict set figures kvreg_hz_v $kvreg
set ripple [tokla::result $ripple_handle]
set quiet [tokla::result $quiet_handle]

# MODEL
set report [figure_lines report [write_figures] --ripple $ripple --quiet $quiet]

# FIGURES
foreach {name value} $report {
    puts "$name = $value"
}
foreach name {filter_r filter_c1 filter_c2 reset_s detector_delay_s divider_delay_s tune_pole_s t_vreg_ok_s zout_ohm kvreg_hz_v} {
    tokla::figure $name [dict get $figures $name]
}
tokla::figure cpu_s [expr {[tokla::measure::cpu_seconds] + [dict get $report python_cpu_s]}]
