package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts timingpost.tcl]
configure {*}$argv

test cpu-known "12.8 s over 32 clocks is 0.4 s a clock" -body {
    cpu_per_clock [file join $here cases cpu_fast.txt] 32
} -result 0.4

test cpu-clocks "the clock count divides, not multiplies" -body {
    expr {[cpu_per_clock [file join $here cases cpu_fast.txt] 64] < 0.25}
} -result 1

test cpu-garbled "a time that is no number fails" -body {
    cpu_per_clock [file join $here cases cpu_garbled.txt] 32
} -returnCodes error -match glob -result "no transient analysis time*"

test cpu-missing "a missing file fails" -body {
    cpu_per_clock [file join $here cases no_such_file.txt] 32
} -returnCodes error -match glob -result "cannot read*"

cleanupTests
