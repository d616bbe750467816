package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts loopfit.tcl]
source $script
configure {*}$argv

proc fitted {name} {
    set result [loopfit::fit [loopfit::cycles [measure::read_wave [file join $::here cases $name]] 1.5]]
    set rounded {}
    dict for {key value} $result {
        lappend rounded $key [format %.6f $value]
    }
    return $rounded
}

# the ideal loop with a1 = 0.25, a2 = 0.15, b2 = 0.1 in volts over a 1.5 V reference
test known "coefficients of the ideal loop are recovered" -body {
    fitted loop_known.txt
} -result {a1 0.250000 a2 0.150000 b2 0.100000 hold_mv 0.000000}

test swapped "a decision of the wrong sign shows as negative a1 and b2" -body {
    set result [fitted loop_swapped.txt]
    list [expr {[dict get $result a1] < 0}] [dict get $result a2] [dict get $result b2]
} -result {1 0.150000 -0.100000}

test hold-first "the larger phase-1 movement is picked when it comes first" -body {
    dict get [fitted loop_hold_first.txt] hold_mv
} -result 4.000000

test hold-last "the larger phase-1 movement is picked when it comes last" -body {
    dict get [fitted loop_hold_last.txt] hold_mv
} -result 4.000000

test hold-apart "a phase-1 movement leaves the coefficients alone" -body {
    set result [fitted loop_hold_last.txt]
    list [dict get $result a1] [dict get $result a2] [dict get $result b2]
} -result {0.250000 0.150000 0.100000}

test missing-column "a record without the decision fails" -body {
    fitted loop_no_v.txt
} -returnCodes error -match glob -result "no column v in *"

test garbled "a record with a garbled number fails" -body {
    fitted loop_garbled.txt
} -returnCodes error -match glob -result "non-numeric value '0.0006x25' on line 12 *"

test misaligned "samples that do not alternate between phase ends fail" -body {
    fitted loop_misaligned.txt
} -returnCodes error -match glob -result "clock is not high at 1.01207031e-05 s *"

test railed "a record whose x1 and v do not vary apart fails" -body {
    fitted loop_railed.txt
} -returnCodes error -match glob -result "the record cannot determine a2 and b2 apart*"

test short "a record with fewer clocks than the deck ran fails" -body {
    loopfit::mode [file join $here cases loop_short.txt] 1.5 24
} -returnCodes error -match glob -result "* holds 5 clocks, expected 24"

test missing-file "a mode whose file was never written fails" -body {
    loopfit::mode [file join $here cases no_such_loop.txt] 1.5 24
} -returnCodes error -match glob -result "cannot read wave file *"

test figures "a run folder gives both modes' figures" -body {
    exec [info nameofexecutable] $script [file join $here cases loop]
} -result [join {
    "a1_fast = 0.20000" "a2_fast = 0.20000" "b2_fast = 0.08000" "x2_hold_fast_mv = 2.000"
    "a1_slow = 0.20000" "a2_slow = 0.20000" "b2_slow = 0.08000" "x2_hold_slow_mv = 3.000"} \n]

test one-mode "a mode without its record fails, and the other still prints" -body {
    list [catch {exec [info nameofexecutable] $script [file join $here cases loop_half]} output] $output
} -match glob -result [list 1 [join {
    "a1_fast = 0.20000" "a2_fast = 0.20000" "b2_fast = 0.08000" "x2_hold_fast_mv = 2.000"
    "loopfit: slow-scan: cannot read wave file *loop_slow.txt"} \n]]

test no-folder "a missing run folder fails" -body {
    exec [info nameofexecutable] $script [file join $here cases no_such_folder]
} -returnCodes error -match glob -result "loopfit: run folder * does not exist"

cleanupTests
