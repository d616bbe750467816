package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts int1post.tcl]
source $script
configure {*}$argv

proc judged {name {count 8}} {
    set result [int1post::judge [measure::read_wave [file join $::here cases $name]] $count 2 0.2]
    set rounded {}
    dict for {key value} $result {
        lappend rounded $key [format %.5f $value]
    }
    return $rounded
}

# x1 steps by 0.2 (u - d ref) with u = 0.15 V and ref = 1.5 V, d alternating from -1
test known "an ideal record gives the ideal gain and its largest movement" -body {
    judged int1_known/int1_fast.txt
} -result {gain 0.20000 low 0.20000 high 0.20000 settle_mv 0.05000 cm_mv 30.00000}

test worst-first "the gain farthest from ideal is picked when it comes first, below ideal" -body {
    set result [judged int1_worst_first.txt]
    list [dict get $result gain] [dict get $result high] [dict get $result settle_mv] [dict get $result cm_mv]
} -result {0.18800 0.20500 0.30000 50.00000}

test worst-last "the gain farthest from ideal is picked when it comes last, above ideal" -body {
    set result [judged int1_worst_last.txt]
    list [dict get $result gain] [dict get $result low] [dict get $result settle_mv] [dict get $result cm_mv]
} -result {0.21200 0.19700 0.40000 60.00000}

test lead "the lead clocks are not judged" -body {
    set result [judged int1_worst_first.txt]
    list [dict get $result low] [dict get $result settle_mv] [dict get $result cm_mv]
} -result {0.18800 0.30000 50.00000}

test swapped "a decision of the wrong sign gives a negative gain" -body {
    dict get [judged int1_swapped.txt] gain
} -result -0.24444

test cm-stray "an output common mode off vcm by either sign is reported by its size" -body {
    dict get [judged int1_cm_stray.txt] cm_mv
} -result 120.00000

test stuck "a decision that does not alternate fails" -body {
    judged int1_stuck.txt
} -returnCodes error -match glob -result "the decision does not alternate at 1.94163e-06 s in *"

test missing-column "a record without the movement fails" -body {
    judged int1_no_move.txt
} -returnCodes error -match glob -result "no column move in *"

test garbled "a record with a garbled number fails" -body {
    judged int1_garbled.txt
} -returnCodes error -match glob -result "non-numeric value '-0.1x2' on line 7 *"

test short "a record with fewer clocks than the deck ran fails" -body {
    judged int1_known/int1_fast.txt 32
} -returnCodes error -match glob -result "* holds 8 clocks, expected 32"

test figures "a run folder gives both modes' figures" -body {
    exec [info nameofexecutable] $script [file join $here cases int1_known]
} -result [join {
    "gain_fast = 0.20000" "settle_fast_mv = 0.0500" "cm_fast_mv = 30.00"
    "gain_slow = 0.20000" "settle_slow_mv = 0.1000" "cm_slow_mv = 40.00"
    "fast-scan: per-clock gain 0.20000 to 0.20000 over clocks 2 to 7"
    "slow-scan: per-clock gain 0.20000 to 0.20000 over clocks 2 to 7"} \n]

test one-mode "a mode without its record fails, and the other still prints" -body {
    list [catch {exec [info nameofexecutable] $script [file join $here cases int1_half]} output] $output
} -match glob -result [list 1 [join {
    "gain_fast = 0.20000" "settle_fast_mv = 0.0500" "cm_fast_mv = 30.00"
    "fast-scan: per-clock gain 0.20000 to 0.20000 over clocks 2 to 7"
    "int1post: slow-scan: cannot read wave file *int1_slow.txt"} \n]]

test no-folder "a missing run folder fails" -body {
    exec [info nameofexecutable] $script [file join $here cases no_such_folder]
} -returnCodes error -match glob -result "int1post: run folder * does not exist"

cleanupTests
