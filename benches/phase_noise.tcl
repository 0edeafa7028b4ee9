namespace eval tokla::noise {
    # Kicks alternate between the node pairs, 11 on each, six cycles apart, after 20 ns of start-up. 2 fC
    # moves the oscillator's phase by about 0.06 rad at most, well inside the linear range.
    variable kicks_per_pair 11
    variable kick_spacing 6
    variable kick_start 20e-9
    variable kick_charge 2e-15
    variable kick_width 5e-12
    variable steps_per_cycle 50
    variable held_points 8
    variable noise_sweep "dec 5 1e4 1e9"
}

# Visiting order of count equal phase steps with a stride near 0.38 of a turn, so that neighbouring kicks
# sit far apart in phase
proc tokla::noise::spread {count} {
    set stride [expr {int(round(0.38 * $count))}]
    while {1} {
        set a $count
        set b $stride
        while {$b} {
            lassign [list $b [expr {$a % $b}]] a b
        }
        if {$a == 1} {
            break
        }
        incr stride
    }
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        lappend order [expr {($k * $stride) % $count}]
    }
    return $order
}

# Kick pulses of one pair as a PWL current into plus and out of minus, each a triangle holding charge
proc tokla::noise::kick_source {name plus minus times charge} {
    variable kick_width
    set peak [expr {$charge / $kick_width}]
    set points "0 0"
    foreach time $times {
        append points [format " %.6e 0 %.6e %.6e %.6e 0" [expr {$time - $kick_width}] $time $peak [expr {$time + $kick_width}]]
    }
    return "$name $minus $plus pwl($points)"
}

# ISF RUNS
# The circuit is the text that the command circuit returns when given the kick sources. pairs lists
# {name plus minus} for every node pair, and the first pair's rising crossing counts the phase. A short
# unkicked run gives the held points and the crossings from which the kicks are placed. Two kicked runs
# follow, with the same kicks of opposite sign, and the ISF step takes each kick's phase step from one
# against the other. measures may hold .meas lines for the first kicked run, with @START@ and @STOP@ for
# the kicked stretch. Returns their values and the ISF step's figures, which hold the levels of every held
# point. The ISF goes to isf$name.json.
proc tokla::noise::isf {name circuit pairs frequency {measures ""}} {
    variable kicks_per_pair
    variable kick_spacing
    variable kick_start
    variable kick_charge
    variable steps_per_cycle
    variable held_points
    set folder [tokla::need SIGNOFF_DIR]
    set period [expr {1.0 / $frequency}]
    set count [expr {[llength $pairs] * $kicks_per_pair}]
    set step [format %.4g [expr {$period / $steps_per_cycle}]]
    lassign [lindex $pairs 0] - tank_plus tank_minus
    set vectors {}
    set names {}
    foreach pair $pairs {
        lassign $pair pair_name plus minus
        lappend vectors v($plus) v($minus)
        lappend names $pair_name
    }

    # Unkicked run up to the first kick and two cycles on
    set free [file join $folder free$name.txt]
    tokla::measure::simulate free$name "[uplevel #0 [list {*}$circuit {}]]
.options method=trap klu
.control
tran $step [format %.6e [expr {$kick_start + 2 * $period}]] 0 $step
let tank = v($tank_plus) - v($tank_minus)
wrdata $free tank [join $vectors]
rusage time
quit
.endc
"

    # Each kick lands at a set share of a cycle, counted on from the last crossings of the unkicked run
    set edges [tokla::measure::crossings $free 0 0]
    if {[llength $edges] < 6} {
        tokla::fail "free$name: [llength $edges] rising crossings, at least six needed"
    }
    set periods {}
    for {set k [expr {[llength $edges] - 5}]} {$k < [llength $edges] - 1} {incr k} {
        lappend periods [expr {[lindex $edges [expr {$k + 1}]] - [lindex $edges $k]}]
    }
    set period [lindex [lsort -real $periods] 2]
    set last [lindex $edges end]
    set stop [format %.6e [expr {$kick_start + ($count * $kick_spacing + 1) * $period}]]
    set order [spread $kicks_per_pair]
    set kicks [open [file join $folder kicks$name.txt] w]
    foreach pair_name $names {
        set times($pair_name) {}
    }
    for {set k 0} {$k < $count} {incr k} {
        set pair_name [lindex $names [expr {$k % [llength $pairs]}]]
        set share [expr {double([lindex $order [expr {$k / [llength $pairs]}]]) / $kicks_per_pair}]
        set after [expr {$kick_start + $k * $kick_spacing * $period}]
        set first [expr {$last + ceil(($after - $last) / $period) * $period}]
        set time [expr {$first + $share * $period}]
        lappend times($pair_name) $time
        puts $kicks [format "%.9e %s %.6e" $time $pair_name $kick_charge]
    }
    close $kicks

    foreach run {kicked opposite} sign {1 -1} {
        set sources {}
        foreach pair $pairs {
            lassign $pair pair_name plus minus
            lappend sources [kick_source ikick_$pair_name $plus $minus $times($pair_name) [expr {$sign * $kick_charge}]]
        }
        set file($run) [file join $folder $run$name.txt]
        set values($run) [tokla::measure::simulate $run$name "[uplevel #0 [list {*}$circuit [join $sources \n]]]
.options method=trap klu
.control
tran $step $stop 0 $step
let tank = v($tank_plus) - v($tank_minus)
wrdata $file($run) tank
rusage time
quit
.endc
[expr {$run eq "kicked" ? [string map [list @START@ $kick_start @STOP@ $stop] $measures] : ""}]
"]
    }
    set figures [tokla::python {} -m model.noise isf --kicked $file(kicked) --opposite $file(opposite) \
        --free $free --kicks [file join $folder kicks$name.txt] --out [file join $folder isf$name.json] \
        --points $held_points --pairs {*}$names]
    return [list $values(kicked) $figures]
}

# Held node levels of point k, in pair order, from the ISF step's figures
proc tokla::noise::levels {figures pairs k} {
    set levels {}
    foreach pair $pairs {
        foreach side {p n} {
            lappend levels [tokla::value $figures hold${k}_[lindex $pair 0]$side]
        }
    }
    return $levels
}

# HELD DECKS
# Every held deck holds the pairs' nodes at one point of the cycle, and every device's short-circuit
# noise current reaches the holding sources. Three copies of the circuit serve each pair, one for each
# output: its p side, its n side and their difference. A CCVS chain sums the copies into one output,
# so the noise analysis splits the devices by copy. The command copy returns one copy's netlist with @ for the
# copy's number, and the pairs name their nodes with @ too.
proc tokla::noise::outputs {pairs} {
    set outputs {}
    foreach pair $pairs {
        set name [lindex $pair 0]
        lappend outputs "vhold_${name}p_@ 1" "vhold_${name}n_@ 1" "poly(2) vhold_${name}p_@ vhold_${name}n_@ 0 1 -1"
    }
    return $outputs
}

proc tokla::noise::held_copy {copy number pairs levels output previous} {
    set text [uplevel #0 $copy]
    set k 0
    foreach pair $pairs {
        lassign $pair name plus minus
        append text "\nvhold_${name}p_@ $plus 0 [lindex $levels $k]"
        append text "\nvhold_${name}n_@ $minus 0 [lindex $levels [expr {$k + 1}]]"
        incr k 2
    }
    append text "\nhout_@ chain_@ $previous $output\n"
    return [string map [list @ $number] $text]
}

# Node voltages of copy 0, as nodesets for every copy. Without them each held deck of the oscillator
# spends most of its time in gmin stepping, and one seeded from another point of the cycle can fail to
# converge at all.
proc tokla::noise::nodesets {file copies least} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value] || [string first # $name] >= 0} {
            continue
        }
        if {[regexp {^(x[a-z]+)_0\.(.+)$} $name -> block rest]} {
            set pattern "${block}_%d.$rest"
        } elseif {[regexp {^(.+)_0$} $name -> base]} {
            set pattern "${base}_%d"
        } else {
            continue
        }
        for {set number 0} {$number < $copies} {incr number} {
            lappend lines ".nodeset v([format $pattern $number])=$value"
        }
    }
    if {[llength $lines] < $least * $copies} {
        tokla::fail "$file: only [expr {[llength $lines] / $copies}] node voltages of a copy"
    }
    return [join $lines \n]
}

# Operating point of one copy at a held point, then the noise deck seeded from it. sources is the text
# common to every copy, input the name of an independent source for the noise analysis, and least the
# fewest node voltages that a copy's operating point must give. Returns the raw file.
proc tokla::noise::held {name sources copy pairs levels input least} {
    variable noise_sweep
    set folder [tokla::need SIGNOFF_DIR]
    set outputs [outputs $pairs]
    set first [string map {@ 0} [lindex $outputs 0]]
    set operating [file join $folder operating$name.txt]
    tokla::measure::simulate operating$name "$sources
[held_copy $copy 0 $pairs $levels $first 0]
.control
op
print all > $operating
rusage time
quit
.endc
"
    set seeds [nodesets $operating [llength $outputs] $least]

    set copies ""
    set previous 0
    for {set number 0} {$number < [llength $outputs]} {incr number} {
        set output [string map [list @ $number] [lindex $outputs $number]]
        append copies [held_copy $copy $number $pairs $levels $output $previous]
        set previous chain_$number
    }
    set raw [file join $folder held$name.raw]
    file delete $raw
    tokla::measure::simulate held$name "$sources
$copies
$seeds
[tokla::noise::noise_control v($previous) $input $noise_sweep $raw]
"
    return $raw
}

# Control block of a .noise deck that writes its noise plot to a binary raw file
proc tokla::noise::noise_control {output input sweep raw} {
    return ".control
set filetype=binary
noise $output $input $sweep 1
setplot noise1
write $raw
rusage time
quit
.endc"
}

# Figure of merit at 1 MHz by the model's own formula, for a run whose combine step had no loop setting
proc tokla::noise::free_fom {noise f0 power} {
    set values [tokla::python {} -c {import sys; from model.noise import fom; print("fom =", fom(*map(float, sys.argv[1:5])))} \
        $noise $f0 1e6 $power]
    return [tokla::value $values fom]
}
