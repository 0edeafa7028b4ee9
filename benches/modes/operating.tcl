# Operating point of the whole loop without rshunt, then a few nanoseconds of transient from it
source [file join [tokla::root] benches loop_blocks.tcl]

set vdd [tokla::vdd]
set half [expr {$vdd / 2}]
set band 8
set step 20p
set stop 12n

# OPERATING POINT
# Preset high and the reference low, found from the node sets of the loop's
# pieces. The bench stops if it needed source stepping or the transient fallback.
set operating [loop::operating_point $band]
set values [dict get $operating values]
loop::check_settled [dict get $operating path]

# TRANSIENT FROM IT
# Only the tank kick and the divider move
set start [loop::pll_start [dict get $operating path] [dict create xpll.ap 1.0 xpll.an 0.8]]
set run [tokla::simulate operating "[loop::pll_circuit $band {{vdd}} 0]
.include $start
.tran $step $stop 0 $step uic
.meas tran clk_osc_edges trig at=1n targ v(xpll.clk_osc) val=$half rise=1 td=1n
" {clk_osc_edges}]

tokla::figure op_vreg_v [tokla::value $values vreg_v]
tokla::figure op_vctrl_v [tokla::value $values vctrl_v]
tokla::figure op_clk_osc_v [tokla::value $values clk_osc_v]
tokla::figure op_supply_ma [tokla::value $values supply_ma]
if {[dict exists $run clk_osc_edges]} {
    tokla::figure clk_osc_first_ns [expr {1e9 * [dict get $run clk_osc_edges]}]
} else {
    puts stderr "run.tcl: operating: no clk_osc edge between 1 ns and $stop"
}
set cpu 0
foreach name {pll_core pll_divider pll_op operating} {
    set cpu [expr {$cpu + [tokla::cpu_seconds $name]}]
}
tokla::figure operating_cpu_s $cpu
