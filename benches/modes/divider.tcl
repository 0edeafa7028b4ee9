source [file join [tokla::root] benches divider_blocks.tcl]

# N = 20 AT 1000 MHZ, WITH LO AND CURRENTS
proc n20_run {} {
    global half
    set frequency 1000e6
    lassign [schedule $frequency {4}] times segments stop
    set from [lindex $segments 0 2]
    set values [tokla::simulate divider_n20 [divider_deck divider_n20 $frequency {4} $times $stop "
meas tran lo_rise_at when v(lo)=$half rise=1 td=$from
meas tran lo_fall_at when v(lo)=$half fall=1 td=$from
meas tran lo_period trig v(lo) val=$half rise=1 td=$from targ v(lo) val=$half rise=11 td=$from
meas tran lo_low_at when v(lo)=[expr {0.2 * [tokla::vdd]}] rise=1 td=$from
meas tran lo_high_at when v(lo)=[expr {0.8 * [tokla::vdd]}] rise=1 td=$from
meas tran lo_high_next when v(lo)=[expr {0.8 * [tokla::vdd]}] rise=2 td=$from
meas tran i_buffer avg i(vbuffer) from=$from to=$stop
meas tran i_buffer_reg avg i(vbuffer_reg) from=$from to=$stop
meas tran i_divider avg i(vdivider) from=$from to=$stop
"]]
    return [list $values [count_run divider_n20 $frequency $segments]]
}

# EVERY CODE AT THE SPEED TARGET
# Stepping through the codes as the logic would
proc codes_run {name codes} {
    global speed_target
    lassign [schedule $speed_target $codes] times segments stop
    tokla::simulate $name [divider_deck $name $speed_target $codes $times $stop]
    return [count_run $name $speed_target $segments]
}

proc code_figures {counts codes} {
    foreach code $codes {
        set n [expr {16 + $code}]
        tokla::figure n${n}_meas [tokla::value $counts n${n}_ratio]
        tokla::figure n${n}_count_error [tokla::value $counts n${n}_worst]
    }
}

# FIRST CODES ALONE
# A wrong period fails the row whatever the other runs give, so they start only once the first codes divide
# right. A broken counter then costs one short run a corner.
set first_codes {0 1}
set first [codes_run divider_codes_low $first_codes]
if {[tokla::value $first count_errors] > 0} {
    code_figures $first $first_codes
    tokla::figure count_errors [tokla::value $first count_errors]
    puts stderr "run.tcl: codes $first_codes give wrong periods, so the other codes and N = 20 at 1 GHz were not run"
    exit 0
}

# OTHER CODES AND N = 20 AT 1 GHZ
set other_codes [lrange $codes [llength $first_codes] end]
lassign [tokla::parallel [list codes_run divider_codes_high $other_codes] {n20_run}] others n20
lassign $n20 values_n20 counts_n20
set counts_codes [dict merge $first $others]
dict set counts_codes count_errors [expr {[tokla::value $first count_errors] + [tokla::value $others count_errors]}]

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

# FIGURES
code_figures $counts_codes $codes
tokla::figure count_errors [expr {[tokla::value $counts_n20 count_errors] + [tokla::value $counts_codes count_errors]}]
tokla::figure n_meas [tokla::value $counts_n20 n20_ratio]
tokla::figure lo_duty_pct [expr {100 * $high / $period}]
tokla::figure lo_rise_ps [expr {$lo_rise * 1e12}]
tokla::figure ibuf_ma [expr {-1e3 * ([tokla::value $values_n20 i_buffer] + [tokla::value $values_n20 i_buffer_reg])}]
tokla::figure idiv_ma [expr {-1e3 * [tokla::value $values_n20 i_divider]}]
