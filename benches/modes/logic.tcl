# Reset test and self-checking bench of pll_control, both in Icarus

set folder [tokla::need SIGNOFF_DIR]
set root [tokla::root]

# RESET TEST
set program [file join $folder reset_test.vvp]
set log [file join $folder reset_test.log]
if {[catch {exec iverilog -g2012 -I [file join $root rtl] -o $program \
        [file join $root tests logic reset_test.sv] [file join $root rtl pll_control.sv] >& $log} message]} {
    tokla::fail "reset test: iverilog failed (see $log)"
}
if {[catch {exec vvp -n $program >& $log} message]} {
    tokla::fail "reset test: vvp failed (see $log)"
}
set handle [open $log r]
set text [read $handle]
close $handle
set reset [tokla::values $text]
if {![regexp {\$finish called} $text]} {
    tokla::fail "reset test did not finish (see $log)"
}
set unknown [tokla::value $reset unknown_outputs]
set mismatches [tokla::value $reset reset_mismatches]
if {[tokla::value $reset checks] < 600} {
    tokla::fail "reset test made too few checks (see $log)"
}

# SELF-CHECKING BENCH
set bench [tokla::python {} [file join $root tests logic run_bench.py] --build [file join $folder cocotb]]
set cases [tokla::value $bench cases]
set failed [tokla::value $bench failures]
set listed [tokla::value $bench listed_misses]
set hop_locks [tokla::value $bench hop_locks]
if {$cases < 1} {
    tokla::fail "logic bench ran no case"
}
puts stderr "logic bench: $cases cases, $failed failed, $listed listed misses; reset test: $mismatches reset values wrong (see $folder)"

tokla::figure failures [expr {$failed + $mismatches}]
tokla::figure unknown_outputs $unknown
tokla::figure hop_locks $hop_locks
