set vdd [tokla::vdd]
set amplitude 0.25
set common_mode 0.75
set sweep {1800e6 2200e6 2600e6}

proc swallow_sources {code} {
    set lines {}
    for {set bit 2} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "vswallow$bit swallow$bit 0 $level"
    }
    return [join $lines \n]
}

# One run. The MIM bottom plates carry 10 % of their value as wire load.
proc divider_deck {frequency code stop} {
    global amplitude common_mode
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
[swallow_sources $code]
xbuffer vdd_buffer vreg_buffer 0 ap an ib_aux lo clk_osc lo_buffer
xdivider vdd_divider 0 clk_osc swallow2 swallow1 swallow0 clk_div divider
cbottom_a xbuffer.in_a 0 13f
cbottom_b xbuffer.in_b 0 13f
cw_clk_osc clk_osc 0 10f
cload lo 0 100f
cw_clk_div clk_div 0 20f
.options method=trap
.tran $step $stop 0 $step
"
}

# Division ratio from the second and third periods of clk_div
proc measures_ratio {frequency} {
    set half [expr {[tokla::vdd] / 2}]
    return "
.meas tran t_one when v(clk_div)=$half rise=2
.meas tran t_two when v(clk_div)=$half rise=3
.meas tran t_three when v(clk_div)=$half rise=4
"
}

proc ratio {values frequency} {
    set first [expr {([dict get $values t_two] - [dict get $values t_one]) * $frequency}]
    set second [expr {([dict get $values t_three] - [dict get $values t_two]) * $frequency}]
    if {abs($first - $second) > 0.25} {
        return $first
    }
    return [expr {($first + $second) / 2}]
}

proc counts {values frequency expected} {
    foreach name {t_one t_two t_three} {
        if {![dict exists $values $name]} {
            return 0
        }
    }
    set first [expr {([dict get $values t_two] - [dict get $values t_one]) * $frequency}]
    set second [expr {([dict get $values t_three] - [dict get $values t_two]) * $frequency}]
    return [expr {abs($first - $expected) < 0.25 && abs($second - $expected) < 0.25}]
}

# N = 20 AT 1000 MHZ, WITH LO AND CURRENTS
set frequency 1000e6
set half [expr {$vdd / 2}]
set values_n20 [tokla::simulate divider_n20 "[divider_deck $frequency 4 105e-9]
[measures_ratio $frequency]
.meas tran lo_rise_at when v(lo)=$half rise=1 td=40n
.meas tran lo_fall_at when v(lo)=$half fall=1 td=40n
.meas tran lo_period trig v(lo) val=$half rise=1 td=40n targ v(lo) val=$half rise=11 td=40n
.meas tran lo_rise trig v(lo) val=[expr {0.2 * $vdd}] rise=1 td=40n targ v(lo) val=[expr {0.8 * $vdd}] rise=1 td=40n
.meas tran i_buffer avg i(vbuffer) from=40n to=80n
.meas tran i_buffer_reg avg i(vbuffer_reg) from=40n to=80n
.meas tran i_divider avg i(vdivider) from=40n to=80n
"]
set n_meas [ratio $values_n20 $frequency]
set period [expr {[tokla::value $values_n20 lo_period] / 10}]
set high [expr {[tokla::value $values_n20 lo_fall_at] - [tokla::value $values_n20 lo_rise_at]}]
if {$high < 0} {
    set high [expr {$high + $period}]
}
set lo_rise [tokla::value $values_n20 lo_rise]
if {$lo_rise <= 0 || $lo_rise > $period / 2} {
    tokla::fail "lo rise time $lo_rise is not one edge"
}

# N = 16 AT 800 MHZ
set values [tokla::simulate divider_n16 "[divider_deck 800e6 0 105e-9]
[measures_ratio 800e6]
"]
set n16_meas [ratio $values 800e6]

# HIGHEST FREQUENCY THAT STILL COUNTS 20
# Trials stop at the first miss, since a divider that fails there is not expected to recover higher up.
set fmax 0
if {[counts $values_n20 $frequency 20]} {
    set fmax $frequency
    foreach trial $sweep {
        set stop [expr {100.0 / $trial + 5e-9}]
        set values [tokla::simulate divider_[expr {int($trial / 1e6)}] "[divider_deck $trial 4 $stop]
[measures_ratio $trial]
" {t_one t_two t_three}]
        if {![counts $values $trial 20]} {
            break
        }
        set fmax $trial
    }
}

tokla::figure n_meas $n_meas
tokla::figure n16_meas $n16_meas
tokla::figure lo_duty_pct [expr {100 * $high / $period}]
tokla::figure lo_rise_ps [expr {$lo_rise * 1e12}]
tokla::figure ibuf_ma [expr {-1e3 * ([tokla::value $values_n20 i_buffer] + [tokla::value $values_n20 i_buffer_reg])}]
tokla::figure idiv_ma [expr {-1e3 * [tokla::value $values_n20 i_divider]}]
tokla::figure fmax_div_mhz [expr {$fmax / 1e6}]
