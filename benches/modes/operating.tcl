# Operating point of the whole loop without rshunt, then a few nanoseconds of transient

set vdd [tokla::vdd]
set half [expr {$vdd / 2}]
set band 8
set trim 15
set step 20p
set stop 6n

# WHOLE LOOP FROM ITS OPERATING POINT
# Preset stays high and the reference stays low, so only the tank kick and the divider move.
# The LO buffer's self-biased output sits mid-rail at DC and leaves every divider clock half on.
# A node set of clk_osc at 0 V starts Newton from a clean clock level. ngspice releases it for the
# final solution, and without it the fast-hot crossing at 1.71 V ran for more than 10 minutes.
set values [tokla::simulate operating "
.include [tokla::root]/spice/osc.spice
.include [tokla::root]/spice/divider.spice
.include [tokla::root]/spice/pll.spice
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
vpreset preset 0 {vdd}
vref ref_source 0 0
rref ref_source ref 50
[tokla::code band $band]
[tokla::code trim $trim]
vswallow2 swallow2 0 {vdd}
vswallow1 swallow1 0 0
vswallow0 swallow0 0 0
xpll vdd 0 ref lo enable fast_start preset band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ swallow2 swallow1 swallow0 clk_ref clk_div amp_ok phase_ok vctrl_low vctrl_high vreg_ok pll
cload lo 0 100f
.ic v(xpll.ap)=1.0 v(xpll.an)=0.8
.nodeset v(xpll.clk_osc)=0
.options method=trap
.tran $step $stop 0 $step
.meas tran vreg_v find v(xpll.vreg) at=0
.meas tran vctrl_v find v(xpll.vctrl) at=0
.meas tran clk_osc_edges trig at=1n targ v(xpll.clk_osc) val=$half rise=1 td=1n
.meas tran supply_ma avg i(vsupply) from=0 to=1n
" {clk_osc_edges}]

# OPERATING POINT METHOD
# 0 for plain Newton, 1 for gmin stepping, 2 for source stepping and 3 for ngspice's transient
# operating point. The last must finish, because an unfinished one left the loop without any.
set handle [open [file join [tokla::need SIGNOFF_DIR] operating.log] r]
set log [read $handle]
close $handle
set method 0
if {[regexp -nocase {gmin stepping completed} $log]} {
    set method 1
}
if {[regexp -nocase {source stepping completed} $log]} {
    set method 2
}
if {[regexp -nocase {transient op started} $log]} {
    if {![regexp -nocase {transient op finished successfully} $log]} {
        tokla::fail "operating: ngspice's transient operating point did not finish (see operating.log)"
    }
    set method 3
}

tokla::figure op_method $method
tokla::figure op_vreg_v [tokla::value $values vreg_v]
tokla::figure op_vctrl_v [tokla::value $values vctrl_v]
tokla::figure op_supply_ma [expr {-1e3 * [tokla::value $values supply_ma]}]
# ngspice's transient operating point drops the tank's .ic kick, so the LO may not start in time
if {[dict exists $values clk_osc_edges]} {
    tokla::figure clk_osc_first_ns [expr {1e9 * [dict get $values clk_osc_edges]}]
} else {
    puts stderr "run.tcl: operating: no clk_osc edge between 1 ns and $stop"
}
tokla::figure operating_cpu_s [tokla::cpu_seconds operating]
