set gds build/layout/osc_core.gds
file mkdir [file dirname $gds]
file delete -force $gds

# Fingers overlap on shared contacts, so the core is built from instances and
# then flattened, which lets Magic cut each merged contact once.
set work osc_core_parts
load $work

# DRAWING HELPERS

proc grid {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# via centred on a point
proc via {kind x y {size 0.28}} {
    set h [expr {$size / 2.0}]
    box values [grid [expr {$x - $h}]]um [grid [expr {$y - $h}]]um [grid [expr {$x + $h}]]um [grid [expr {$y + $h}]]um
    sky130::${kind}_draw
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

proc tag {args} { string map {. p - m} [join $args _] }

# kit device cells
proc device {type w l top bottom {left 100} {right 100}} {
    set name [tag $type $w $l $top $bottom $left $right]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 topc $top botc $bottom viadrn $left viasrc $right]]
        sky130::sky130_fd_pr__${type}_draw $params
        load $::work
    }
    return $name
}

proc resistor {w len} {
    set name [tag res $w $len]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
        set params [dict merge [sky130::${type}_defaults] [list w $w l $len nx 1 m 1 guard 0]]
        sky130::${type}_draw $params
        load $::work
    }
    return $name
}

proc ring {kind w h} {
    set name [tag ring $kind $w $h]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        if {$kind eq "n"} {
            set type {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        } else {
            set type {plus_diff_type psd plus_contact_type psc sub_type psub}
        }
        # metal 1 stops 0.4 short of each corner, where the side strips of
        # neighbouring rings would otherwise cut contacts too close together
        set across [expr {100.0 * ($w - 0.8) / ($w - 0.17)}]
        set along [expr {100.0 * ($h - 0.8) / ($h - 0.17)}]
        sky130::guard_ring $w $h [dict merge $sky130::ruleset $type \
            [list viagl $along viagr $along viagt $across viagb $across full_metal 1]]
        load $::work
    }
    return $name
}

# NETS ON METAL 2
# Lanes and gate bars are kept as {net y x1 x2} for the trunks.

set wires {}
set sides {}

proc wire {net y x1 x2} {
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    lappend ::wires [list $net $y $x1 $x2]
}

proc pitch {l} { expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]} }
proc polycont {type} { expr {[string match pfet* $type] ? 0.32 : 0.275} }

# the kit centres a device on its outline, so a finger with one gate contact
# sits off its gate centre by half the contact's overhang
proc offset {type top bottom} {
    expr {($top - $bottom) * ([polycont $type] + 0.165 - 0.13) / 2.0}
}

# ROWS
# A row sits between two ring centre lines. Lane offsets are per row and change
# sign, like the gate sides, in the lower half.

set flip 1
set own {}

# item lanes over row lanes
proc lane {net} {
    set lanes [dict merge $::lanes $::own]
    if {![dict exists $lanes $net]} { error "no lane for $net in row $::rowname" }
    expr {$::yc + $::flip * [dict get $lanes $net]}
}

set tank {ap an bp bn}

# fingers share contacts at the kit's own pitch; the first gate net is
# contacted on top and the other one below
proc mos {x type w l cols gates} {
    set n [llength $gates]
    set p [pitch $l]
    set upper [lindex $gates 0]
    set lower $upper
    foreach g $gates { if {$g ne $upper} { set lower $g } }
    set tops {}
    set bots {}
    for {set k 0} {$k < $n} {incr k} {
        set g [lindex $gates $k]
        set xk [expr {$x + ($k - ($n - 1) / 2.0) * $p}]
        set t [expr {$g eq $upper}]
        set b [expr {$g eq $lower}]
        if {$::flip < 0} { lassign [list $t $b] b t }
        # tank drains keep metal 1 only where they meet their lane, away from the
        # full-height source strips beside them
        set left [expr {[lsearch $::tank [lindex $cols $k]] < 0 ? 100 : 0}]
        set right [expr {[lsearch $::tank [lindex $cols $k+1]] < 0 ? 100 : 0}]
        place [device $type $w $l $t $b $left $right] $xk [expr {$::yc + [offset $type $t $b]}]
        if {$t} { lappend tops $xk }
        if {$b} { lappend bots $xk }
    }
    set x0 [expr {$x - $n * $p / 2.0}]
    set x1 [expr {$x + $n * $p / 2.0}]
    foreach net [lsort -unique $cols] {
        set y [lane $net]
        if {abs($y - $::yc) > $w / 2.0 - 0.27} { error "lane $net outside $type w=$w in row $::rowname" }
        wire $net $y [expr {$x0 - 0.2}] [expr {$x1 + 0.2}]
    }
    for {set j 0} {$j <= $n} {incr j} {
        set xj [expr {$x0 + $j * $p}]
        set yj [lane [lindex $cols $j]]
        if {[lsearch $::tank [lindex $cols $j]] >= 0} {
            box values [grid [expr {$xj - 0.085}]]um [grid [expr {$yj - 0.2}]]um [grid [expr {$xj + 0.085}]]um [grid [expr {$yj + 0.2}]]um
            sky130::mcon_draw vert
        }
        via via1 $xj $yj 0.26
    }
    set gy [expr {$w / 2.0 + [polycont $type]}]
    if {$::flip < 0} { lassign [list $upper $lower] lower upper }
    foreach {xs dy net} [list $tops $gy $upper $bots -$gy $lower] {
        if {$xs eq {}} continue
        set y [expr {$::yc + $dy}]
        set xa [lindex $xs 0]
        set xb [lindex $xs end]
        rect m1 [expr {$xa - 0.2}] [expr {$y - 0.115}] [expr {$xb + 0.2}] [expr {$y + 0.115}]
        foreach xk $xs { via via1 $xk $y 0.26 }
        wire $net $y [expr {$xa - 0.2}] [expr {$xb + 0.2}]
    }
}

# shorted dummy tied to the ring
proc dummy {x type w l} {
    set p [pitch $l]
    place [device $type $w $l 1 1] $x $::yc
    set gy [expr {$w / 2.0 + [polycont $type]}]
    foreach c [list [expr {$x - $p / 2}] [expr {$x + $p / 2}]] {
        rect m1 [expr {$c - 0.115}] [expr {$::yc - $::half}] [expr {$c + 0.115}] [expr {$::yc + $::half}]
    }
    foreach dy [list $gy -$gy] {
        set y [expr {$::yc + $dy}]
        rect m1 [expr {$x - $p / 2 - 0.115}] [expr {$y - 0.13}] [expr {$x + $p / 2 + 0.115}] [expr {$y + 0.13}]
    }
}

# resistor segments at the kit's spacing; each segment is {top bottom} and
# nets starting with _ are joins between neighbours, drawn on metal 1
proc rpitch {w} { expr {$w + 0.48} }

proc res {x w len segs} {
    set n [llength $segs]
    set cell [resistor $w $len]
    set pitch [rpitch $w]
    set body [expr {($len - 0.16) / 2.0}]
    set head [expr {$body + 1.0875}]
    set x0 [expr {$x - ($n - 1) * $pitch / 2.0}]
    set x1 [expr {$x + ($n - 1) * $pitch / 2.0}]
    set used {}
    for {set k 0} {$k < $n} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        place $cell $xk $::yc
        foreach end {0 1} {
            set net [lindex $segs $k $end]
            set y [expr {$::yc + $::flip * ($end ? -$head : $head)}]
            set next [lindex $segs [expr {$k + 1}] $end]
            set prev [lindex $segs [expr {$k - 1}] $end]
            set inner [expr {[string index $net 0] eq "_"}]
            if {$net eq "ring"} {
                set edge [expr {$::yc + ($y > $::yc ? $::half : -$::half)}]
                rect m1 [expr {$xk - 0.125}] [expr {min($y, $edge)}] [expr {$xk + 0.125}] [expr {max($y, $edge)}]
            } elseif {$inner && $next eq $net} {
                rect m1 [expr {$xk - 0.125}] [expr {$y - 1.05}] [expr {$xk + $pitch + 0.125}] [expr {$y + 1.05}]
            } elseif {!$inner || $prev ne $net} {
                via via1 $xk [lane $net] 0.26
                lappend used $net
            }
        }
    }
    foreach net [lsort -unique [concat {*}$segs]] {
        if {$net eq "ring" || [lsearch $used $net] < 0} continue
        wire $net [lane $net] [expr {$x0 - 0.2}] [expr {$x1 + 0.2}]
    }
}

proc extent {item} {
    lassign $item kind a b c d e
    switch $kind {
        mos { expr {[llength $e] * [pitch $c]} }
        dummy { pitch $c }
        res { expr {([llength $c] - 1) * [rpitch $a]} }
        rdummy { expr 0 }
    }
}

proc draw {item x} {
    set kind [lindex $item 0]
    set last [dict get {mos 6 dummy 4 res 4 rdummy 3} $kind]
    set ::own [lindex $item $last]
    if {$kind eq "rdummy"} {
        res $x [lindex $item 1] [lindex $item 2] {{ring ring}}
    } else {
        $kind $x {*}[lrange $item 1 [expr {$last - 1}]]
    }
    set ::own {}
}

# items left of the centre are listed outward; each item carries its gap to
# the previous one, measured between contact centres
proc row {name kind tall lanes center left right} {
    set ::rowname $name
    set w [extent $center]
    set reach [expr {$w / 2.0}]
    foreach items [list $left $right] {
        set edge [expr {$w / 2.0}]
        foreach {gap item} $items { set edge [expr {$edge + $gap + [extent $item]}] }
        set reach [expr {max($reach, $edge)}]
    }
    set reach [grid $reach]
    if {$::sizing} {
        set ::reach [expr {max($::reach, $reach)}]
        return
    }
    if {$reach + 1.5 > $::width / 2.0} { error "row $name is wider than the rings ($reach)" }

    set ::lanes $lanes
    set ::half [expr {$tall / 2.0 + 1.55}]
    set ::yc [expr {$::top - $::half}]
    draw $center 0
    foreach {items sign} [list $left -1 $right 1] {
        set edge [expr {$w / 2.0}]
        foreach {gap item} $items {
            set iw [extent $item]
            draw $item [expr {$sign * ($edge + $gap + $iw / 2.0)}]
            set edge [expr {$edge + $gap + $iw}]
        }
    }
    place [ring $kind $::width [expr {2 * $::half}]] 0 $::yc

    # ring sides and corner pads
    foreach s {-1 1} {
        set x [expr {$s * $::width / 2.0}]
        set net [expr {$kind eq "n" ? "vreg" : "vss"}]
        lappend ::sides [list $net $x [expr {$::yc - $::half}] [expr {$::yc + $::half}]]
        foreach dy {-1 1} {
            set y [expr {$::yc + $dy * ($::half - 0.6)}]
            via via1 $x $y 0.26
            wire $net $y [expr {$x - 0.2}] [expr {$x + 0.2}]
        }
    }
    set ::top [expr {$::top - 2 * $::half}]
}

proc mirror {items} {
    set out {}
    foreach {gap item} $items {
        lassign $item kind a b c d e
        switch $kind {
            mos { set item [lreplace $item 4 5 [lreverse $d] [lreverse $e]] }
            res { set item [lreplace $item 3 3 [lreverse $c]] }
        }
        lappend out $gap $item
    }
    return $out
}

# PATTERNS

# ABBA in units of two fingers round one drain, sources at both ends, so
# both devices have the same number of drain contacts
proc abba {units a b s ga gb} {
    set cols [list $s]
    set gates {}
    for {set k 0} {$k < $units} {incr k} {
        lappend cols $a $s $b $s $b $s $a $s
        lappend gates $ga $ga $gb $gb $gb $gb $ga $ga
    }
    list $cols $gates
}

# the same in single fingers, drains a and b, for the common-mode pairs
proc abab {units a b s ga gb} {
    set cols [list $a]
    set gates {}
    for {set k 0} {$k < $units} {incr k} {
        lappend cols $s $b $s $a
        lappend gates $ga $gb $gb $ga
    }
    list $cols $gates
}

proc alternate {fingers first second} {
    set cols {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend cols [expr {$k % 2 ? $second : $first}]
    }
    return $cols
}

# TRUNKS
# Metal 3 runs up and down. A wire that does not reach its trunk is stretched
# along its own lane, and picks up the ring of its own net on the way.

proc stretch {net y x1 x2 x} {
    if {$x < $x1} {
        set a [expr {$x - 0.2}]; set b $x1
    } else {
        set a $x2; set b [expr {$x + 0.2}]
    }
    rect m2 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
    foreach side $::sides {
        lassign $side sn sx sy1 sy2
        if {$sn eq $net && $sx > $a && $sx < $b && $y > $sy1 && $y < $sy2} { via via1 $sx $y 0.26 }
    }
}

proc trunk {net xs {width 0.6}} {
    set hit {}
    foreach wire $::wires {
        lassign $wire n y x1 x2
        if {$n ne $net} continue
        set best {}
        foreach x $xs {
            if {$x - 0.2 >= $x1 && $x + 0.2 <= $x2} { set best $x }
        }
        if {$best eq {}} {
            set far 1e9
            foreach x $xs {
                set d [expr {min(abs($x - $x1), abs($x - $x2))}]
                if {$d < $far} { set far $d; set best $x }
            }
            stretch $net $y $x1 $x2 $best
        }
        via via2 $best $y
        dict lappend hit $best $y
    }
    if {[dict size $hit] == 0} { error "nothing to connect on $net" }
    dict for {x ys} $hit {
        set ys [lsort -real $ys]
        set ::spans($net,$x) [list [lindex $ys 0] [lindex $ys end]]
        rect m3 [expr {$x - $width / 2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $width / 2}] [expr {[lindex $ys end] + 0.3}]
    }
}

# metal 4 between side trunks
proc strap {net y xs} {
    foreach x $xs {
        lassign $::spans($net,$x) y1 y2
        rect m3 [expr {$x - 0.3}] [expr {min($y, $y1) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $y2) + 0.3}]
        via via3 $x $y 0.32
    }
    rect m4 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.3}]
}

proc pin {net index x y} {
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c m3
    port make $index
}

# FLOOR PLAN
# The core pair sits on the axis. OTA1 (tank B nodes bp and bn at its output)
# is stacked above it and OTA2 (ap and an) below it in mirror order, so both
# tanks see the same wiring. Each matched pair is common centroid about the
# centre line, where the four tank trunks run, and its tail or mirror fingers
# flank it in the same row on a shared source lane. Tank devices have tall
# fingers, which keeps their lanes and the tank trunks short.

set top 0.0
set nlvt nfet_01v8_lvt
set nstd nfet_01v8
set plvt pfet_01v8_lvt

# FINGERS
# Widths in um. A count is for one side of the axis where a device is split over
# both. An ABBA unit holds four fingers of each device of a pair, two in the
# common-mode pairs. A tank finger may be wider than the schematic's, because
# LVS adds the widths of parallel fingers.

array set size {
    load_units 5
    load_width 15
    diode_fingers 4
    diode_width 3
    cmloop_units 2
    cmloop_width 3
    cmtail_fingers 12
    sense_segment 6.335
    cross_units 1
    cross_width 6
    cdiode_fingers 4
    ctail_fingers 12
    input_units 2
    input_width 11.25
    tail_width 15
    tail_fingers 37
    steered_fingers 7
    core_units 1
    core_width 12
    qdiode_fingers 2
    qtail_fingers 18
}

# load diode centre, also the pgb and pga trunks
set diode [expr {4 * $size(load_units) * [pitch 0.35] + 0.6 + [pitch 0.35] + 1.0 + $size(diode_fingers) / 2.0 * [pitch 0.35]}]

# load row, diode at the right end
proc loads {a b gate} {
    set w $::size(load_width)
    set fingers $::size(diode_fingers)
    lassign [abba $::size(load_units) $a $b vreg $gate $gate] cols gates
    set center [list mos $::plvt $w 0.35 $cols $gates]
    set left [list 0.6 [list dummy $::plvt $w 0.35]]
    # narrow diode fingers keep the diode's gate bars clear of the load gate bars
    set right [concat $left [list 1.0 [list mos $::plvt $::size(diode_width) 0.35 [alternate $fingers vreg $gate] [lrepeat $fingers $gate]]]]
    if {$a eq "bp"} {
        # icore mirror on the far side of the top row, away from the tank
        lappend left 1.0 [list dummy $::plvt 5 1] \
            0.6 [list mos $::plvt 5 1 {icore vreg qbias vreg qbias vreg icore} [lrepeat 6 icore]] \
            0.6 [list dummy $::plvt 5 1]
    }
    row loads_$a n $w {vreg 0 bp 1.2 bn -1.2 ap 1.2 an -1.2 icore 1.2 qbias -1.2 pgb 0.6 pga 0.6} $center $left $right
}

# sense resistors on the axis, the cmref divider to the left and, to the
# right, the common-mode loop that reads them, under the load diode it drives
proc sense {p n mid divider load source} {
    set segment $::size(sense_segment)
    set center [list res 0.69 $segment [list [list $p _ra] [list $n _rb] [list $mid _rb] [list $mid _ra]]]
    set left [list [rpitch 0.69] [list rdummy 0.69 $segment]]
    if {$divider eq "upper"} {
        lappend left 2.4 {res 2.85 8.5 {{vreg _r1} {_r2 _r1} {_r2 _r3} {cmref _r3}} {vreg 5.75 cmref 4.75}}
    } else {
        lappend left 2.4 {res 2.85 8 {{cmref _r1} {_r2 _r1} {_r2 _r3} {_r4 _r3} {_r4 _r5} {_r6 _r5} {_r6 _r7} {vss _r7}} {cmref 4.75 vss 5.5}}
    }
    # pair centred on the diode
    set w $::size(cmloop_width)
    set units $::size(cmloop_units)
    set pair [expr {2 * $units * [pitch 0.5]}]
    set gap [expr {$::diode - 1.5 * [rpitch 0.69] - [rpitch 0.69] - [pitch 0.5] - 0.6 - $pair}]
    set fingers $::size(cmtail_fingers)
    set right [list [rpitch 0.69] [list rdummy 0.69 $segment] \
        $gap [list dummy $::nlvt $w 0.5] \
        0.6 [list mos $::nlvt $w 0.5 {*}[abab $units vreg $load $source $mid cmref]] \
        0.6 [list dummy $::nlvt $w 0.5] \
        1.2 [list mos $::nstd 12 2 [alternate $fingers $source vss] [lrepeat $fingers qbias]] \
        0.6 [list dummy $::nstd 12 2]]

    # sense lanes on the resistor heads
    set head [expr {round((($segment - 0.16) / 2.0 + 1.0875) / 0.05) * 0.05}]
    set lanes [list $p [expr {$head + 0.6}] $n $head $mid [expr {$head - 0.6}] _ra [expr {-$head}]]
    row sense_$mid p 13.66 [concat $lanes [list $source 0 vreg 0.6 $load -0.6 vss 2.4]] \
        $center $left $right
}

# cross pair, its tail mirror a side with four diode fingers each
proc cross {a b tail} {
    set w $::size(cross_width)
    set diode [lrange [alternate $::size(cdiode_fingers) vss icanc] 0 end-1]
    set fingers [expr {$::size(cdiode_fingers) + $::size(ctail_fingers)}]
    lassign [abba $::size(cross_units) $a $b $tail $b $a] cols gates
    set center [list mos $::nlvt $w 0.3 $cols $gates]
    set left [list 0.6 [list dummy $::nlvt $w 0.3] \
        1.2 [list mos $::nstd 8 2 [concat $diode [alternate $::size(ctail_fingers) vss $tail]] [lrepeat $fingers icanc]] \
        0.6 [list dummy $::nstd 8 2]]
    row cross_$tail p [expr {max($w, 8)}] [list $tail 0 $a 0.54 $b -0.54 vss 2.4 icanc -2.4] $center $left [mirror $left]
}

# tail gates, steered fingers spread evenly among the fixed ones
set tailgates [lrepeat $size(tail_fingers) fixgate]
for {set k 0} {$k < $size(steered_fingers)} {incr k} {
    lset tailgates [expr {int(($k + 0.5) * $size(tail_fingers) / $size(steered_fingers))}] itune
}

# Bias channel between the tail fingers and the diodes. The gate bars of the
# tails reach it from the inside and those of the diodes from the outside, on
# trunks ordered so that the two never meet on one lane.
set channel {ifix freplica sreplica itune fixgate}
set channel_gap [expr {[llength $channel] + 1.0}]

# input pair next to the core row, with the tails a side; beyond the channel one
# quarter of each diode (two steered fingers, one fixed), then a replica. Lanes
# beyond the tails stay off the gate bar lines of the items inside them, which
# cross on their way out to the edge trunks.
proc input {da db ga gb tail} {
    set w $::size(input_width)
    set tail_width $::size(tail_width)
    lassign [abba $::size(input_units) $da $db $tail $ga $gb] cols gates
    set center [list mos $::nlvt $w 0.3 $cols $gates]
    set left [list 0.6 [list dummy $::nlvt $w 0.3] \
        1.2 [list mos $::nstd $tail_width 0.5 [alternate $::size(tail_fingers) vss $tail] $::tailgates] \
        0.6 [list dummy $::nstd $tail_width 0.5] \
        $::channel_gap [list dummy $::nstd 10 0.5] \
        0.6 [list mos $::nstd 8.75 0.5 {sreplica vss sreplica} {itune itune}] \
        0.6 [list mos $::nstd 10 0.5 {vss freplica} ifix] \
        0.6 [list dummy $::nstd 10 0.5]]
    set right [mirror $left]
    if {$tail eq "tail1"} {
        lappend left 1.2 [list mos $::nlvt 6.5 0.3 {ifix freplica} cmref {ifix 1.2}]
    } else {
        lappend left 1.2 [list mos $::nlvt 10 0.3 {itune sreplica itune} {cmref cmref} {itune 1.2}]
    }
    row input_$tail p [expr {max($w, $tail_width)}] [list $tail 0 $da 1.5 $db -1.5 vss 2.4 sreplica -2.4 freplica -1.2] $center $left $right
}

# core pair between tail mirror halves
proc core {} {
    set w $::size(core_width)
    set diode [lrange [alternate $::size(qdiode_fingers) vss qbias] 0 end-1]
    set fingers [expr {$::size(qdiode_fingers) + $::size(qtail_fingers)}]
    lassign [abba $::size(core_units) ap an qtail an ap] cols gates
    set center [list mos $::nlvt $w 0.3 $cols $gates]
    set left [list 0.6 [list dummy $::nlvt $w 0.3] \
        1.2 [list mos $::nstd 20 2 [concat $diode [alternate $::size(qtail_fingers) vss qtail]] [lrepeat $fingers qbias]] \
        0.6 [list dummy $::nstd 20 2]]
    row core p [expr {max($w, 20)}] {qtail 0 ap 1.2 an -1.2 vss 3.0 qbias -3.0} $center $left [mirror $left]
}

# shared source lanes
proc bridge {net} {
    set ys {}
    foreach wire $::wires {
        lassign $wire n y x1 x2
        if {$n ne $net} continue
        if {[dict exists $ys $y]} {
            lassign [dict get $ys $y] a b
            set x1 [expr {min($a, $x1)}]
            set x2 [expr {max($b, $x2)}]
        }
        dict set ys $y [list $x1 $x2]
    }
    dict for {y span} $ys { rect m2 [lindex $span 0] [expr {$y - 0.2}] [lindex $span 1] [expr {$y + 0.2}] }
}

# STACK
# The loads close both ends, so the tank trunks end there and the n-wells stay
# at the edges. The input pairs are the rows nearest the core pair, where the
# tank trunks cross over to the other side.

proc stack {} {
    global top flip middle yc
    loads bp bn pgb
    # 1 um more, so the n-well clears the substrate ring
    set top [expr {$top - 1.0}]
    sense bp bn cmb upper pgb fb
    cross bp bn ctail1
    input bn bp ap an tail1
    core
    set middle $yc
    set flip -1
    input ap an bp bn tail2
    cross ap an ctail2
    sense ap an cma lower pga fa
    set top [expr {$top - 1.0}]
    loads ap an pga
}

# SIZING PASS
# The first pass only measures the rows. The rings take the widest one plus
# 1.5 um, rounded up to whole um a side.
set sizing 1
set yc 0.0
set reach 0.0
stack
set width [expr {2.0 * ceil($reach + 1.5)}]

# DRAWING PASS
set sizing 0
set top 0.0
set flip 1
stack

foreach net {fb fa tail1 tail2 ctail1 ctail2 qtail} { bridge $net }

# CONNECTIONS

# tank trunks on the axis, ap and an mirrored, bp and bn mirrored; the two
# wires of a pair are 1.2 um or more apart to keep their coupling down
trunk ap -2.4 0.4
trunk an 2.4 0.4
trunk bp -0.8 0.4
trunk bn 0.8 0.4
trunk cmb 3.4 0.4
trunk cma 3.4 0.4

trunk pgb $diode 0.4
trunk pga $diode 0.4

# bias channel trunks, strapped across the core row
set inner [expr {4 * $size(input_units) * [pitch 0.3] + 0.6 + [pitch 0.3] + 1.2 + $size(tail_fingers) * [pitch 0.5] + 0.6 + [pitch 0.5]}]
set k 0
foreach net $channel {
    set x [expr {$inner + $channel_gap - 1.0 - $k}]
    trunk $net [list -$x $x] 0.4
    strap $net [expr {$middle + 4.0 - 2.0 * $k}] [list -$x $x]
    incr k
}

# supply and bias trunks
set edge [expr {$width / 2}]
set k 0
foreach net {vss vreg icanc qbias cmref icore} {
    set x [expr {$edge + ($k ? 0.3 + 1.2 * $k : 0)}]
    set both [expr {[lsearch {cmref icore} $net] < 0}]
    set xs [expr {$both ? [list -$x $x] : [list -$x]}]
    trunk $net $xs [expr {$k < 2 ? 1.0 : 0.6}]
    if {$both} { strap $net [expr {-1.5 - $k}] $xs }
    set at($net) [lindex $xs 0]
    incr k
}

# PORTS
flatten osc_core
load osc_core
set index 0
foreach net {vreg vss ap an bp bn itune ifix fixgate cmref icanc icore} {
    if {[info exists at($net)]} {
        set x $at($net)
    } else {
        set x [lindex [split [lindex [array names spans $net,*] 0] ,] 1]
    }
    lassign $spans($net,$x) y1 y2
    pin $net [incr index] $x $y2
}

# INNER NETS
# Labelled on one of their lanes, so that the extracted netlist keeps the schematic's names and a bench can set
# or probe them by name.
foreach net {freplica sreplica tail1 tail2 ctail1 ctail2 qbias qtail cma cmb fa fb pga pgb} {
    set lanes [lsearch -all -inline -index 0 $wires $net]
    if {[llength $lanes] == 0} {
        error "no lane of inner net $net to label"
    }
    lassign [lindex $lanes 0] name y x1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c m2
}

select top cell
gds write $gds
quit -noprompt
