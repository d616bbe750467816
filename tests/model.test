package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts modelrun.tcl]
source $script
configure {*}$argv

set cases [file join $here cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $work

# the ideal parameters with some values changed or added
proc variant {name changes} {
    set handle [open [file join $::cases model_ideal.params] r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set result {}
    foreach line $lines {
        if {[regexp {^(\w+) = } $line -> key] && [dict exists $changes $key]} {
            set line "$key = [dict get $changes $key]"
            dict unset changes $key
        }
        lappend result $line
    }
    dict for {key value} $changes {
        lappend result "$key = $value"
    }
    set path [file join $::work $name.params]
    set handle [open $path w]
    puts $handle [join $result \n]
    close $handle
    return $path
}

proc model {params args} {
    set out [file join $::work out.txt]
    exec [info nameofexecutable] $::script -params $params -work $::work {*}$args -out $out
    set handle [open $out r]
    set text [string trim [read $handle]]
    close $handle
    return [split $text \n]
}

# one clock from each state line "u v x1 x2", as "x1 x2" to 1e-9 V
proc replay {params lines} {
    set path [file join $::work replay.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set result {}
    foreach line [model $params -clocks [llength $lines] -seed 1 -noise off -replay $path] {
        lappend result [format "%.9f %.9f" {*}$line]
    }
    return $result
}

# the loop equations in units of vref; v = +1 needs x2 above the comparator's offset plus half its
# hysteresis after a low decision, and above the offset less half of it after a high one
proc ideal_bits {inputs {offset 0.0} {hysteresis 0.0}} {
    set x1 0.0
    set x2 0.0
    set v -1
    set bits {}
    foreach u $inputs {
        set v [expr {$x2 > $offset - 0.5 * $v * $hysteresis ? 1 : -1}]
        lappend bits [expr {$v > 0 ? 1 : 0}]
        set next [expr {$x1 + 0.2 * ($u - $v)}]
        set x2 [expr {$x2 + 0.2 * $x1 - 0.08 * $v}]
        set x1 $next
    }
    return $bits
}

proc tone {amplitude cycles clocks} {
    set pi 3.141592653589793
    set inputs {}
    for {set n 0} {$n < $clocks} {incr n} {
        lappend inputs [expr {$amplitude * sin(2.0 * $pi * $cycles * $n / $clocks)}]
    }
    return $inputs
}

set ideal [file join $cases model_ideal.params]

test ideal-tone "with ideal parameters a -6 dBFS tone gives the loop equations' bits" -body {
    set bits [model $ideal -clocks 4096 -seed 1 -noise off -tone 0.5 31]
    set expected [ideal_bits [tone 0.5 31 4096]]
    list [llength $bits] [expr {$bits eq $expected}]
} -result {4096 1}

test ideal-steps "with ideal parameters two dc inputs give the loop equations' bits" -body {
    set bits [model $ideal -clocks 1400 -seed 1 -noise off -steps [file join $cases model_steps.txt]]
    set inputs [concat [lrepeat 700 0.35355339059327373] [lrepeat 700 -0.46291004988627571]]
    list [llength $bits] [expr {$bits eq [ideal_bits $inputs]}]
} -result {1400 1}

test ideal-mean "the dc inputs' bit means follow the inputs" -body {
    set bits [model $ideal -clocks 1400 -seed 1 -noise off -steps [file join $cases model_steps.txt]]
    set first [expr {([tcl::mathop::+ {*}[lrange $bits 100 699]] * 2.0 - 600) / 600}]
    set second [expr {([tcl::mathop::+ {*}[lrange $bits 800 1399]] * 2.0 - 600) / 600}]
    list [expr {abs($first - 0.3536) < 0.01}] [expr {abs($second + 0.4629) < 0.01}]
} -result {1 1}

test ideal-replay "with ideal parameters a replayed clock makes the loop equations' step" -body {
    replay $ideal {{0.5 -1 0.15 -0.03} {-0.25 1 -0.3 0.06}}
} -result {{0.600000000 0.120000000} {-0.675000000 -0.120000000}}

test offset-positive "a positive ota1 offset adds 0.2 of itself to every x1 step, as an input would" -body {
    replay [variant offset_positive {ota1_offset 3e-3}] {{0 1 0 0} {0 -1 0 0}}
} -result {{-0.299400000 -0.120000000} {0.300600000 0.120000000}}

test offset-negative "a negative ota1 offset takes 0.2 of itself off every x1 step" -body {
    replay [variant offset_negative {ota1_offset -3e-3}] {{0 1 0 0} {0 -1 0 0}}
} -result {{-0.300600000 -0.120000000} {0.299400000 0.120000000}}

test offset-ota2 "an ota2 offset reaches x2 through cs2 and cd2 together, 0.28 of itself" -body {
    replay [variant offset_ota2 {ota2_offset 2e-3}] {{0 1 0 0}}
} -result {{-0.300000000 -0.119440000}}

test gain-leak "a gain of 1000 leaks x1 by the charge balance of the summing node" -body {
    set params [variant leak {ota1_gain_0 1000 ota1_gain_1 1000 ota1_gain_2 1000}]
    lassign [lindex [replay $params {{1 1 0.5 0}}] 0] x1
    set expected [expr {0.5 * (1 + (1 / 0.8 - 0.2) / 1000) / (1 + 1 / (1000 * 0.8))}]
    list [format %.4e [expr {$x1 - 0.5}]] [expr {abs($x1 - $expected) < 1e-9}]
} -result {-9.9875e-05 1}

test gain-swing "a gain that falls with swing leaks more at a larger output" -body {
    set params [variant swing {ota1_points 5 ota1_swing_0 -1 ota1_gain_0 100 ota1_swing_1 -0.5 ota1_gain_1 1000
        ota1_swing_2 0 ota1_gain_2 1000 ota1_swing_3 0.5 ota1_gain_3 1000 ota1_swing_4 1 ota1_gain_4 100}]
    set results [replay $params {{1 1 0.25 0} {1 1 0.75 0}}]
    # ota input against output: 1/1000 per volt up to 0.5 V, then the mean of 1/1000 and 1/100
    set inner [expr {0.25 * (1 + (1 / 0.8 - 0.2) / 1000) / (1 + 1 / (1000 * 0.8))}]
    set slope [expr {0.5 * (1e-3 + 1e-2)}]
    set held [expr {5e-4 + $slope * 0.25}]
    set target [expr {0.75 + (1 / 0.8 - 0.2) * $held}]
    set outer [expr {($target - (5e-4 - 0.5 * $slope) / 0.8) / (1 + $slope / 0.8)}]
    lassign [lindex $results 0] x1_inner
    lassign [lindex $results 1] x1_outer
    list [expr {abs($x1_inner - $inner) < 1e-9}] [expr {abs($x1_outer - $outer) < 1e-9}] \
        [expr {($x1_outer - 0.75) / 0.75 < 2 * ($x1_inner - 0.25) / 0.25}]
} -result {1 1 1}

test slew-partial "a step beyond slew tau slews, then settles for the rest of phase 2" -body {
    set params [variant slew {ota1_tau 5e-7 ota1_slew 5e5}]
    set results [replay $params {{1 -1 0 0} {-1 1 0 0}}]
    # 0.6 V at 0.5 V/us slews for 1.2 us less tau, leaving 1.29 us of 1.99 us to settle from 0.25 V
    set left [expr {0.25 * exp(-(1.99e-6 - 0.7e-6) / 5e-7)}]
    list [expr {abs([lindex $results 0 0] - (0.6 - $left)) < 1e-9}] \
        [expr {abs([lindex $results 1 0] - (-0.6 + $left)) < 1e-9}] [format %.6f $left]
} -result {1 1 0.018944}

test slew-through "a step that needs more than phase 2 at the slew rate moves by slew times the phase" -body {
    replay [variant slow_slew {ota1_tau 5e-7 ota1_slew 2e5}] {{1 -1 0 0} {-1 1 0.1 0}}
} -result {{0.398000000 0.120000000} {-0.298000000 -0.100000000}}

test slew-linear "a step within slew tau settles linearly" -body {
    set params [variant linear {ota1_tau 5e-7 ota1_slew 5e5}]
    lassign [lindex [replay $params {{0.8 1 0 0}}] 0] x1
    expr {abs($x1 - (-0.06 * (1 - exp(-1.99e-6 / 5e-7)))) < 1e-9}
} -result 1

test hysteresis "the comparator's thresholds are its offset plus and minus half its hysteresis" -body {
    set path [file join $work steps_small.txt]
    set handle [open $path w]
    puts $handle "0 0.013"
    close $handle
    set bits [model [variant hysteresis {comparator_offset 0.015 comparator_hysteresis 0.006}] \
        -clocks 512 -seed 1 -noise off -steps $path]
    set swapped [model [variant hysteresis_negative {comparator_offset -0.015 comparator_hysteresis 0.006}] \
        -clocks 512 -seed 1 -noise off -steps $path]
    set inputs [lrepeat 512 0.013]
    list [expr {$bits eq [ideal_bits $inputs 0.01 0.004]}] [expr {$swapped eq [ideal_bits $inputs -0.01 0.004]}] \
        [expr {$bits ne [ideal_bits $inputs]}] [expr {$bits ne $swapped}]
} -result {1 1 1 1}

test noise-seeded "noise comes from the seed: the same seed repeats, another one differs" -body {
    set params [variant noisy {ota1_tau 1e-8 ota1_white 1e-15 ota1_flicker 3e-11 ota2_tau 2e-8 ota2_white 2e-15 ota2_flicker 4e-11}]
    set first [model $params -clocks 2048 -seed 7 -noise on -tone 0.5 31]
    set again [model $params -clocks 2048 -seed 7 -noise on -tone 0.5 31]
    set other [model $params -clocks 2048 -seed 8 -noise on -tone 0.5 31]
    set quiet [model $params -clocks 2048 -seed 7 -noise off -tone 0.5 31]
    list [expr {$first eq $again}] [expr {$first ne $other}] [expr {$first ne $quiet}] \
        [expr {$quiet eq [ideal_bits [tone 0.5 31 2048]]}]
} -result {1 1 1 1}

test missing-params "a missing parameter file fails" -body {
    model [file join $cases no_such.params] -clocks 16 -seed 1 -noise off -tone 0.5 1
} -returnCodes error -match glob -result "modelrun: cannot read parameter file *no_such.params"

test garbled-params "a garbled number in the parameter file fails" -body {
    model [file join $cases model_garbled.params] -clocks 16 -seed 1 -noise off -tone 0.5 1
} -returnCodes error -match glob -result "modelrun: parameter ota1_tau in * is not a number: '1.0e-8x'"

test missing-name "a parameter file without a name fails" -body {
    model [file join $cases model_missing.params] -clocks 16 -seed 1 -noise off -tone 0.5 1
} -returnCodes error -match glob -result "modelrun: parameter file * lacks ota2_slew"

test unknown-name "a parameter file with a name the model does not know fails" -body {
    model [variant unknown {ota1_speed 1}] -clocks 16 -seed 1 -noise off -tone 0.5 1
} -returnCodes error -match glob -result "modelrun: unknown parameter ota1_speed in *"

test short-table "a gain table with fewer points than it declares fails" -body {
    model [variant short {ota1_points 4}] -clocks 16 -seed 1 -noise off -tone 0.5 1
} -returnCodes error -match glob -result "modelrun: parameter file * lacks ota1_swing_3, ota1_gain_3"

test model-garbled "the model itself refuses a garbled parameter file" -body {
    set program [modelrun::compile $work]
    list [catch {exec vvp -n $program +params=[file join $cases model_garbled.params] +clocks=4 +tone=0.5 +cycles=1 \
        +out=[file join $work garbled_out.txt] 2>@1} message] [regexp {line 12 of .* is not 'name = number'} $message]
} -result {1 1}

test model-missing "the model itself refuses a parameter file without a name" -body {
    set program [modelrun::compile $work]
    list [catch {exec vvp -n $program +params=[file join $cases model_missing.params] +clocks=4 +tone=0.5 +cycles=1 \
        +out=[file join $work missing_out.txt] 2>@1} message] [regexp {lacks ota2_slew} $message]
} -result {1 1}

test steps-garbled "a steps file with a garbled number fails" -body {
    model $ideal -clocks 1400 -seed 1 -noise off -steps [file join $cases model_steps_garbled.txt]
} -returnCodes error -match glob -result "modelrun: line 2 of * is not 'CLOCK U'"

test steps-late "a steps file that does not start at clock 0 fails" -body {
    model $ideal -clocks 1400 -seed 1 -noise off -steps [file join $cases model_steps_late.txt]
} -returnCodes error -match glob -result "modelrun: the first line of * is clock 5, not clock 0"

test steps-order "a steps file whose clocks go back fails" -body {
    model $ideal -clocks 1400 -seed 1 -noise off -steps [file join $cases model_steps_order.txt]
} -returnCodes error -match glob -result "modelrun: clock 650 on line 3 of * does not follow clock 700"

test steps-beyond "a step beyond the run's clocks fails" -body {
    model $ideal -clocks 600 -seed 1 -noise off -steps [file join $cases model_steps.txt]
} -returnCodes error -match glob -result "modelrun: clock 700 on line 2 of * lies beyond the run's 600 clocks"

test steps-missing "a missing steps file fails" -body {
    model $ideal -clocks 600 -seed 1 -noise off -steps [file join $cases no_such_steps.txt]
} -returnCodes error -match glob -result "modelrun: cannot read input file *no_such_steps.txt"

test replay-decision "a replayed decision that is neither +1 nor -1 fails" -body {
    model $ideal -clocks 2 -seed 1 -noise off -replay [file join $cases model_replay_decision.txt]
} -returnCodes error -match glob -result "modelrun: decision 0 on line 2 of * is neither +1 nor -1"

test replay-garbled "a replay line without four numbers fails" -body {
    model $ideal -clocks 2 -seed 1 -noise off -replay [file join $cases model_replay_short.txt]
} -returnCodes error -match glob -result "modelrun: line 2 of * is not 'u v x1 x2'"

test replay-count "a replay file with another number of clocks than the run fails" -body {
    model $ideal -clocks 3 -seed 1 -noise off -replay [file join $cases model_replay.txt]
} -returnCodes error -match glob -result "modelrun: * holds 2 clocks, not 3"

test replay-noise "a replay with noise on fails, since replays run quiet" -body {
    model $ideal -clocks 2 -seed 1 -noise on -replay [file join $cases model_replay.txt]
} -returnCodes error -result "modelrun: -replay runs with its noise off, so it takes -noise off"

test options-twice "an input given twice fails" -body {
    model $ideal -clocks 16 -seed 1 -noise off -tone 0.5 1 -steps [file join $cases model_steps.txt]
} -returnCodes error -match glob -result "modelrun: give exactly one of -tone, -steps and -replay*"

test options-clocks "a clock count that is not a whole number fails" -body {
    model $ideal -clocks 1.5 -seed 1 -noise off -tone 0.5 1
} -returnCodes error -match glob -result "modelrun: -clocks must be a whole number *"

test failed-run-output "a failed run leaves no output file behind" -body {
    set out [file join $work out.txt]
    set handle [open $out w]
    puts $handle stale
    close $handle
    catch {exec [info nameofexecutable] $script -params [file join $cases model_garbled.params] -work $work \
        -clocks 16 -seed 1 -noise off -tone 0.5 1 -out $out}
    file exists $out
} -result 0

file delete -force $work
cleanupTests
