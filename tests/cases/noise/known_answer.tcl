source [file join [file dirname [file normalize [info script]]] .. .. .. benches lib.tcl]
source [file join [tokla::root] benches measure.tcl]
source [file join [tokla::root] benches phase_noise.tcl]

set circuit [lindex $argv 0]
set folder [tokla::need SIGNOFF_DIR]

# The held decks need a source for the noise analysis. It reaches the output through a noiseless VCCS.
set input_source "vinput input 0 dc 0 ac 1\ngin ap_0 0 input 0 1u"

# LC TANK
proc tank_circuit {extra} {
    return "
xosc ap an lc_core
ltank ap an {tank_l}
$extra
* 40 fC starts the tank near its amplitude, since an initial voltage across the inductor would short it
istart an ap pwl(0 0 0.1n 0.4m 0.2n 0)
"
}

# The inductor is left out of the held copy. Between two held nodes it carries no noise current, and at
# DC it would short the holding sources.
proc tank_copy {} {
    return "xosc_@ ap_@ an_@ lc_core"
}

# GYRATOR
proc gyrator_circuit {extra} {
    return "
xosc ap an bp bn tail_gyrator
$extra
.ic v(ap)=1.07 v(an)=0.67 v(bp)=0.87 v(bn)=0.87
"
}

proc gyrator_copy {shares} {
    lassign $shares share_a share_b
    return "xosc_@ ap_@ an_@ bp_@ bn_@ tail_gyrator share_a=$share_a share_b=$share_b"
}

# Held decks of every point, then the combination without a loop
proc estimate {name copy pairs held_pairs isf} {
    global folder input_source
    set scripts {}
    for {set k 0} {$k < $tokla::noise::held_points} {incr k} {
        set levels [tokla::noise::levels $isf $pairs $k]
        lappend scripts [list tokla::noise::held ${name}_$k $input_source $copy $held_pairs $levels vinput 2]
    }
    set raws [tokla::parallel {*}$scripts]
    set figures [tokla::python {} -m model.noise combine --isf [file join $folder isf$name.json] \
        --held {*}$raws --out [file join $folder spectrum_$name.csv]]
    dict for {key value} $figures {
        tokla::figure ${name}_$key $value
    }
}

switch $circuit {
    lc {
        set pairs {{a ap an}}
        lassign [tokla::noise::isf lc tank_circuit $pairs 1e9] - isf
        set held_pairs {{a ap_@ an_@}}
        dict for {key value} $isf {
            tokla::figure lc_$key $value
        }
        estimate lc tank_copy $pairs $held_pairs $isf
    }
    gyrator {
        set pairs {{a ap an} {b bp bn}}
        lassign [tokla::noise::isf gyrator gyrator_circuit $pairs 1e9] - isf
        set held_pairs {{a ap_@ an_@} {b bp_@ bn_@}}
        dict for {key value} $isf {
            tokla::figure gyrator_$key $value
        }
        file copy -force [file join $folder isfgyrator.json] [file join $folder isfboth.json]
        file copy -force [file join $folder isfgyrator.json] [file join $folder isfone.json]
        estimate both {gyrator_copy {1 1}} $pairs $held_pairs $isf
        estimate one {gyrator_copy {0 1}} $pairs $held_pairs $isf
    }
    default {
        tokla::fail "no circuit $circuit"
    }
}
tokla::figure cpu_s [tokla::measure::cpu_seconds]
