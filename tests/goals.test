package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts goals.tcl]
configure {*}$argv

proc case {name} {
    file join $::here cases $name
}

proc misses {bench name} {
    lindex [goals::judge $bench [case $name]] 1
}

test loop_met "loop coefficients at the architecture's values meet every goal" -body {
    misses loop goals_loop_met.log
} -result 0

test loop_sign "a second-integrator dac coefficient of the wrong sign misses" -body {
    misses loop goals_loop_sign.log
} -result 1

test loop_double "a coefficient twice its value misses" -body {
    misses loop goals_loop_double.log
} -result 1

test loop_missing "a figure that was not printed misses" -body {
    lindex [goals::judge loop [case goals_loop_missing.log]] 0 end
} -match glob -result {miss loop.x2_hold_slow_mv: not printed in *}

test loop_garbled "a garbled number misses" -body {
    misses loop goals_loop_garbled.log
} -result 1

test clkgen_met "a clock generator inside its rails and non-overlap meets its goals" -body {
    misses clkgen goals_clkgen_met.log
} -result 0

test clkgen_short "non-overlap just under 5 ns misses" -body {
    misses clkgen goals_clkgen_short.log
} -result 1

test clkgen_edges "a run that found no phase edges prints no non-overlap and misses both" -body {
    misses clkgen goals_clkgen_edges.log
} -result 2

test main_counts "misses of several runs add up, in either order" -body {
    list [lindex [goals::main [list loop [case goals_loop_sign.log] clkgen [case goals_clkgen_met.log] [case goals_clkgen_short.log]]] 1] \
        [lindex [goals::main [list clkgen [case goals_clkgen_short.log] [case goals_clkgen_met.log] loop [case goals_loop_sign.log]]] 1]
} -result {2 2}

test no_file "a run log that is not there fails" -body {
    goals::judge loop [case goals_nothing.log]
} -returnCodes error -match glob -result {cannot read *}

test no_bench "a log before any bench name fails" -body {
    goals::main [list [case goals_loop_met.log]]
} -returnCodes error -match glob -result {run log * comes before a bench name}

test no_log "a bench name without a run log fails" -body {
    goals::main {loop}
} -returnCodes error -result {no run log given}

cleanupTests
