#!/usr/bin/env tclsh

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable liberty_folder sky130A/libs.ref/sky130_fd_sc_hd/lib
    variable corners {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

proc flow::fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# REPORT PARSING

# Routing violations of the last detailed route, which the log and the DRC report must agree on.
# The report is empty when the route is clean.
proc flow::route_violations {log report} {
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $log]
    if {$counts eq ""} {
        error "the detailed route log has no violation count"
    }
    set last [lindex $counts end]
    set entries [regexp -all -line {^\s*violation type:} $report]
    if {$entries == 0 && [string trim $report] ne ""} {
        error "the DRC report has text but no violation entry"
    }
    if {$entries != $last} {
        error "the DRC report lists $entries violations and the log $last"
    }
    return $last
}

proc flow::antenna_violations {log} {
    set counts [regexp -all -inline {Found (\d+) net violations} $log]
    if {[llength $counts] != 2} {
        error "expected one antenna net count, found [expr {[llength $counts] / 2}]"
    }
    return [lindex $counts 1]
}

# Worst slack of one kind (max for setup and recovery, min for hold and removal), in ns
proc flow::worst_slack {log kind} {
    variable number
    set found [regexp -all -line -inline "^worst slack $kind (\\S+)\\s*\$" $log]
    if {[llength $found] != 2} {
        error "expected one worst $kind slack, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![regexp "^$number\$" $value]} {
        error "worst $kind slack is not a number: $value"
    }
    return [expr {double($value)}]
}

proc flow::value {log name} {
    variable number
    set found [regexp -all -line -inline "^$name = ($number)\\s*\$" $log]
    if {[llength $found] != 2} {
        error "expected one value of $name, found [expr {[llength $found] / 2}]"
    }
    return [expr {double([lindex $found 1])}]
}

proc flow::worst {args} {
    if {[llength $args] == 0} {
        error "no slack to compare"
    }
    return [tcl::mathfunc::min {*}$args]
}

# Wall and CPU seconds from /usr/bin/time -f "%e %U %S"
proc flow::times {text} {
    variable number
    if {![regexp "^\\s*($number) ($number) ($number)\\s*\$" $text -> wall user system]} {
        error "unreadable time record: [string trim $text]"
    }
    return [list [expr {double($wall)}] [expr {double($user + $system)}]]
}

# MEASUREMENT
# One OpenROAD session for each corner, with that corner's Liberty alone. Parasitics come from the kit's one
# OpenRCX rule set at both corners.
proc flow::measure_script {odb liberty sdc spef} {
    return [string map [list @ODB@ $odb @LIBERTY@ $liberty @SDC@ $sdc @SPEF@ $spef \
        @RULES@ [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]] {
read_db @ODB@
read_liberty @LIBERTY@
read_sdc @SDC@
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @RULES@
write_spef @SPEF@
read_spef @SPEF@

set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max
report_checks -path_delay min

check_antennas

# Logic cells, without fill, well taps and antenna diodes
set block [ord::get_db_block]
set cells 0
set area 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_ANTENNACELL CORE_SPACER}} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "cells = $cells"
puts "cell_area_um2 = [expr {double($area) / $micron / $micron}]"
puts "core_area_um2 = [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"
puts "measure finished"
}]
}

proc flow::measure {folder odb corner liberty} {
    variable root
    set script [file join $folder measure_$corner.tcl]
    set log [file join $folder measure_$corner.log]
    set handle [open $script w]
    puts $handle [measure_script $odb $liberty [file join $root flow pll_control.sdc] \
        [file join $folder pll_control_$corner.spef]]
    close $handle
    if {[catch {exec openroad -exit -no_init -no_splash $script >& $log}]} {
        error "OpenROAD failed at the $corner corner (see $log)"
    }
    set text [read_text $log]
    if {![regexp -line {^measure finished$} $text]} {
        error "OpenROAD stopped before the end at the $corner corner (see $log)"
    }
    return $text
}

# RUN
# Four threads at the most. The same route took 1.8 times the CPU on eight threads as on four, and the flow
# runs beside the analog benches, which want the cores.
proc flow::cores {{most 4}} {
    if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} {
        set cores $::env(NUM_CORES)
    } else {
        # signoff sets OMP_NUM_THREADS to 1, which nproc would report
        set cores [exec env -u OMP_NUM_THREADS nproc]
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "NUM_CORES is not a core count: $cores"
    }
    return [expr {min($cores, $most)}]
}

proc flow::main {} {
    variable root
    variable liberty_folder
    variable corners
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach tool {make openroad yosys /usr/bin/time} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on this machine"
        }
    }

    # One folder for each run, so that make never reuses an older result
    set folder [file join $root build flow [clock format [clock seconds] -format %Y%m%d-%H%M%S]-[pid]]
    if {[file exists $folder]} {
        error "$folder exists already"
    }
    file mkdir $folder
    set cores [cores]
    puts stderr "flow.tcl: ORFS run in $folder on $cores cores"

    # STOCK FLOW TO THE ROUTED LAYOUT
    set ::env(TMPDIR) /tmp
    set time_file [file join $folder time.txt]
    set make_log [file join $folder make.log]
    if {[catch {exec /usr/bin/time -f "%e %U %S" -o $time_file \
            make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$folder NUM_CORES=$cores \
            route >& $make_log}]} {
        error "the flow failed (see $make_log)"
    }
    lassign [times [read_text $time_file]] wall cpu

    # VIOLATIONS AND SLACK
    set results [file join $folder results sky130hd pll_control base]
    set odb [file join $results 5_route.odb]
    set route_log [read_text [file join $folder logs sky130hd pll_control base 5_2_route.log]]
    set drc_report [read_text [file join $folder reports sky130hd pll_control base 5_route_drc.rpt]]
    set drc [route_violations $route_log $drc_report]

    set slack {}
    foreach {corner file} $corners {
        set log [measure $folder $odb $corner [file join $::env(PDK_ROOT) $liberty_folder $file]]
        dict set slack $corner setup [worst_slack $log max]
        dict set slack $corner hold [worst_slack $log min]
        if {$corner eq "slow"} {
            set antennas [antenna_violations $log]
            set cells [value $log cells]
            set cell_area [value $log cell_area_um2]
            set core_area [value $log core_area_um2]
        }
    }

    # FIGURES
    set figures [list \
        violations [expr {$drc + $antennas}] \
        slack_slow_ns [worst {*}[dict values [dict get $slack slow]]] \
        slack_fast_ns [worst {*}[dict values [dict get $slack fast]]] \
        drc_violations $drc \
        antenna_nets $antennas \
        setup_slow_ns [dict get $slack slow setup] \
        hold_slow_ns [dict get $slack slow hold] \
        setup_fast_ns [dict get $slack fast setup] \
        hold_fast_ns [dict get $slack fast hold] \
        cells $cells \
        cell_area_um2 $cell_area \
        core_area_um2 $core_area \
        cores $cores \
        wall_s $wall \
        cpu_s $cpu]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        flow::fail $message
    }
}
