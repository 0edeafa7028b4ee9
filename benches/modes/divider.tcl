set vdd [tokla::vdd]
set half [expr {$vdd / 2}]
set amplitude 0.25
set common_mode 0.75
set folder [tokla::need SIGNOFF_DIR]

# 1.3 times the highest band that a band search can visit (band 2 at vmid at the fast corner)
set speed_target 1.9e9
set sweep {2.2e9 2.6e9 3.0e9}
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
.options method=trap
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

# N = 20 AT 1000 MHZ, WITH LO AND CURRENTS
set frequency 1000e6
lassign [schedule $frequency {4}] times segments stop
set from [lindex $segments 0 2]
set values_n20 [tokla::simulate divider_n20 [divider_deck divider_n20 $frequency {4} $times $stop "
meas tran lo_rise_at when v(lo)=$half rise=1 td=$from
meas tran lo_fall_at when v(lo)=$half fall=1 td=$from
meas tran lo_period trig v(lo) val=$half rise=1 td=$from targ v(lo) val=$half rise=11 td=$from
meas tran lo_low_at when v(lo)=[expr {0.2 * $vdd}] rise=1 td=$from
meas tran lo_high_at when v(lo)=[expr {0.8 * $vdd}] rise=1 td=$from
meas tran lo_high_next when v(lo)=[expr {0.8 * $vdd}] rise=2 td=$from
meas tran i_buffer avg i(vbuffer) from=$from to=$stop
meas tran i_buffer_reg avg i(vbuffer_reg) from=$from to=$stop
meas tran i_divider avg i(vdivider) from=$from to=$stop
"]]
set counts_n20 [count_run divider_n20 $frequency $segments]

set period [expr {[tokla::value $values_n20 lo_period] / 10}]
set high [expr {[tokla::value $values_n20 lo_fall_at] - [tokla::value $values_n20 lo_rise_at]}]
if {$high < 0} {
    set high [expr {$high + $period}]
}
# The window may open inside a rising edge, whose top then belongs to no timed bottom
set lo_rise [expr {[tokla::value $values_n20 lo_high_at] - [tokla::value $values_n20 lo_low_at]}]
if {$lo_rise < 0} {
    set lo_rise [expr {[tokla::value $values_n20 lo_high_next] - [tokla::value $values_n20 lo_low_at]}]
}
if {$lo_rise <= 0 || $lo_rise > $period / 2} {
    tokla::fail "lo rise time $lo_rise is not one edge"
}

# EVERY CODE AT THE SPEED TARGET
lassign [schedule $speed_target $codes] times segments stop
tokla::simulate divider_codes [divider_deck divider_codes $speed_target $codes $times $stop]
set counts_codes [count_run divider_codes $speed_target $segments]

# HIGHEST FREQUENCY THAT STILL COUNTS 20
# Trials stop at the first miss, since a divider that fails there is not expected to recover higher up.
set fmax 0
if {[tokla::value $counts_n20 count_errors] == 0 && [tokla::value $counts_codes n20_errors] == 0} {
    set fmax $speed_target
    foreach trial $sweep {
        set name divider_[expr {int($trial / 1e6)}]
        lassign [schedule $trial {4}] times segments stop
        tokla::simulate $name [divider_deck $name $trial {4} $times $stop]
        if {[tokla::value [count_run $name $trial $segments] count_errors] > 0} {
            break
        }
        set fmax $trial
    }
}

# FIGURES
foreach code $codes {
    set n [expr {16 + $code}]
    tokla::figure n${n}_meas [tokla::value $counts_codes n${n}_ratio]
    tokla::figure n${n}_count_error [tokla::value $counts_codes n${n}_worst]
}
tokla::figure count_errors [expr {[tokla::value $counts_n20 count_errors] + [tokla::value $counts_codes count_errors]}]
tokla::figure n_meas [tokla::value $counts_n20 n20_ratio]
tokla::figure lo_duty_pct [expr {100 * $high / $period}]
tokla::figure lo_rise_ps [expr {$lo_rise * 1e12}]
tokla::figure ibuf_ma [expr {-1e3 * ([tokla::value $values_n20 i_buffer] + [tokla::value $values_n20 i_buffer_reg])}]
tokla::figure idiv_ma [expr {-1e3 * [tokla::value $values_n20 i_divider]}]
tokla::figure fmax_div_mhz [expr {$fmax / 1e6}]
