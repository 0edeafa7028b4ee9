set vdd [tokla::vdd]
set half [expr {$vdd / 2}]
set amplitude 0.25
set common_mode 0.75
set folder [tokla::need SIGNOFF_DIR]

# 1.3 times the highest band that a band search can visit (band 2 at vmid at the fast corner)
set speed_target 1.9e9
set codes {0 1 2 3 4}

# Start-up from the operating point and the counters' self-start take two output periods. A new
# code can straddle the next two periods, so those are left out as well.
set settle_periods 2
set counted_periods 3

# Swallow bits as the logic drives them, stepping to each code at its time
proc swallow_sources {codes times} {
    set lines {}
    for {set bit 2} {$bit >= 0} {incr bit -1} {
        set points {}
        set level 0
        foreach code $codes time $times {
            set next [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
            if {$time == 0} {
                lappend points 0 $next
            } else {
                lappend points [format %.6e [expr {$time - 100e-12}]] $level [format %.6e $time] $next
            }
            set level $next
        }
        lappend lines "vswallow$bit swallow$bit 0 pwl([join $points])"
    }
    return [join $lines \n]
}

# LO buffer and divider from a 50 Ohm differential source. The MIM bottom plates carry 10 % of their value.
proc divider_deck {name frequency codes times stop {measures {}}} {
    global amplitude common_mode folder
    set step [expr {1.0 / $frequency / 50}]
    return "
.include [tokla::root]/spice/divider.spice
vbuffer vdd_buffer 0 {vdd}
* the buffer's input stage runs from the regulator, which follows vref at 0.8 vdd
vbuffer_reg vreg_buffer 0 {0.8 * vdd}
vdivider vdd_divider 0 {vdd}
vp source_p 0 sin($common_mode $amplitude $frequency)
vn source_n 0 sin($common_mode -$amplitude $frequency)
rp source_p ap 50
rn source_n an 50
vib ib_aux 0 0
[swallow_sources $codes $times]
xbuffer vdd_buffer vreg_buffer 0 ap an ib_aux lo clk_osc lo_buffer
xdivider vdd_divider 0 clk_osc swallow2 swallow1 swallow0 clk_div divider
cbottom_a xbuffer.in_a 0 13f
cbottom_b xbuffer.in_b 0 13f
cw_clk_osc clk_osc 0 10f
cload lo 0 100f
cw_clk_div clk_div 0 20f
.options method=trap klu
.control
tran $step $stop 0 $step
wrdata $folder/$name.txt v(clk_div)
$measures
quit
.endc
"
}

# Codes held one after another, each for its settling and counted periods. Returns the code
# times, the count segments {name n start stop} and the stop time.
proc schedule {frequency codes} {
    global settle_periods counted_periods
    set settle [expr {$settle_periods * 20 / $frequency}]
    set times {}
    set segments {}
    set time 0.0
    foreach code $codes {
        set n [expr {16 + $code}]
        set end [expr {$time + $settle + $counted_periods * $n / $frequency}]
        lappend times $time
        lappend segments [list n$n $n [expr {$time + $settle}] $end]
        set time $end
    }
    return [list $times $segments $time]
}

proc count_run {name frequency segments} {
    global folder half
    set arguments [list -m model.division $folder/$name.txt --frequency $frequency --vth $half]
    foreach segment $segments {
        lappend arguments --segment [join $segment :]
    }
    return [tokla::python {} {*}$arguments]
}

# One run at N = 20; returns its count of wrong periods
proc trial_run {trial} {
    set name divider_[expr {int($trial / 1e6)}]
    lassign [schedule $trial {4}] times segments stop
    tokla::simulate $name [divider_deck $name $trial {4} $times $stop]
    return [tokla::value [count_run $name $trial $segments] count_errors]
}
