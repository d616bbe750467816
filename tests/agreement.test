package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts agreement.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] agreement-test-[pid]]
file mkdir $scratch
configure {*}$argv

proc case {name} {
    return [file join $::here cases $name]
}

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-9 * abs($want) + 1e-12} {
            return 0
        }
    }
    return 1
}
customMatch near near

# a pattern whose length divides 64 gives its own mean in every sinc2 window
proc held {ones length count} {
    set pattern [concat [lrepeat $ones 1] [lrepeat [expr {$length - $ones}] 0]]
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bits [lindex $pattern [expr {$i % $length}]]
    }
    return $bits
}

set segments {{16 299 0.25} {316 599 -0.5}}
set transistor [concat [held 5 8 300] [held 1 4 300]]

test gap-1.1 {equal runs agree} -body {
    agreement::gap $transistor $transistor $segments
} -match near -result 0.0

test gap-1.2 {model off by 6.25% FS at -0.5 FS and 3.125% at +0.25 FS} -body {
    agreement::gap $transistor [concat [held 41 64 300] [held 18 64 300]] $segments
} -match near -result 6.25

test gap-1.3 {the same gaps at the other inputs} -body {
    agreement::gap $transistor [concat [held 42 64 300] [held 17 64 300]] $segments
} -match near -result 6.25

test gap-1.4 {windows across the input change are not judged} -body {
    agreement::gap $transistor [concat [held 5 8 300] [lrepeat 16 1] [lrange [held 1 4 300] 16 end]] $segments
} -match near -result 0.0

test gap-1.5 {a model record of another length fails} -body {
    agreement::gap $transistor [lrange $transistor 1 end] $segments
} -returnCodes error -match glob -result {the model gave 599 bits*}

# states of 6 clocks of 1 us from t_edge = 0.25 us: x1 rises 1 mV a microsecond, x2 falls 2 mV, and
# d is high in phase 1 of the even clocks and turns in the middle of phase 2
proc states_file {path} {
    set handle [open $path w]
    puts $handle "time v(clk) x1 x2 v(xdut.d)"
    for {set k 0} {$k <= 7000} {incr k} {
        set t [expr {$k * 1e-9}]
        set phase [expr {fmod($t - 0.25e-6 + 1e-6, 1e-6) / 1e-6}]
        set clk [expr {$phase < 0.5 ? 3.3 : 0.0}]
        set d [expr {int(floor($t / 1e-6)) % 2 == 0 ? 3.3 : 0.0}]
        puts $handle [format "%.12e %g %.12e %.12e %g" $t $clk [expr {1e-3 * $t / 1e-6}] [expr {-2e-3 * $t / 1e-6}] $d]
    }
    close $handle
    return $path
}

test rows-1.1 {inputs, decisions from phase 1 and states from the end of phase 2} -body {
    set states [measure::read_wave [states_file [file join $scratch states.txt]]]
    set rows [agreement::replay_rows $states 0.25e-6 1e-6 4 2 0.25 -0.5 1.65]
    list [lmap row $rows {lrange $row 0 1}] [lmap row $rows {lindex $row 2}] [lmap row $rows {lindex $row 3}]
} -result {{{0.25 1} {0.25 -1} {-0.5 1} {-0.5 -1}} {0.000248 0.001248 0.002248 0.003248} {-0.000496 -0.002496 -0.004496 -0.006496}}

test rows-1.2 {a clock half a period off fails} -body {
    set states [measure::read_wave [states_file [file join $scratch states.txt]]]
    agreement::replay_rows $states 0.75e-6 1e-6 4 2 0.25 -0.5 1.65
} -returnCodes error -match glob -result {the clock is not low at *}

test rows-1.3 {clocks past the record fail} -body {
    set states [measure::read_wave [states_file [file join $scratch states.txt]]]
    agreement::replay_rows $states 0.25e-6 1e-6 8 2 0.25 -0.5 1.65
} -returnCodes error -match glob -result {no sample around *}

set rows {{0.25 1 0.0 0.0} {0.25 -1 0.1 0.2} {0.25 1 0.2 0.4} {0.25 -1 0.3 0.6} {0.25 1 0.4 0.8}}

test increments-1.1 {x1 off by 0.5 mV, x2 by 1 mV of alternating sign} -body {
    agreement::increment_gap $rows {{0.1005 0.201} {0.2005 0.399} {0.3005 0.601} {0.4005 0.799} {0 0}} 0
} -match near -result {0.5 1.0}

test increments-1.2 {clocks before the start are left out} -body {
    agreement::increment_gap $rows {{0.5 0.5} {0.2 0.4} {0.3005 0.6} {0.4 0.8} {0 0}} 1
} -match near -result {0.28867513459481287 0.0}

test increments-1.3 {a clock left out} -body {
    agreement::increment_gap $rows {{0.1005 0.201} {0.2005 0.399} {0.3005 0.601} {0.4105 0.799} {0 0}} 0 3
} -match near -result {0.5 1.0}

test increments-1.4 {too few predictions fail} -body {
    agreement::increment_gap $rows {{0.1 0.2}} 0
} -returnCodes error -match glob -result {1 predictions for 5 clocks}

test files-1.1 {a bit file with another character fails} -setup {
    set path [file join $scratch bad.bits]
    agreement::write_lines $path {1 0 x 1}
} -body {
    agreement::read_bits $path
} -returnCodes error -match glob -result {*holds 'x', which is not a bit}

test files-1.2 {a state line of three numbers fails} -setup {
    set path [file join $scratch bad.states]
    agreement::write_lines $path {{0.1 0.2} {0.1 0.2 0.3}}
} -body {
    agreement::read_states $path
} -returnCodes error -match glob -result {*which is not x1 and x2}

test files-1.3 {a missing bit file fails} -body {
    agreement::read_bits [file join $scratch absent.bits]
} -returnCodes error -match glob -result {cannot read *}

test options-1.1 {mode, run folder and output file} -body {
    agreement::options {-mode slow -run /runs/dc_slow -out /runs/dc_slow/agreement.txt}
} -result {mode slow run /runs/dc_slow out /runs/dc_slow/agreement.txt}

test main-1.1 {a run folder without parameters fails} -setup {
    file mkdir [file join $scratch empty]
} -body {
    agreement::main [list -mode fast -run [file join $scratch empty] -out [file join $scratch out.txt]]
} -returnCodes error -match glob -result {cannot read parameter file*}

test main-1.2 {an unknown mode fails} -body {
    agreement::main [list -mode medium -run $scratch -out [file join $scratch out.txt]]
} -returnCodes error -match glob -result {usage: *}

cleanupTests
file delete -force $scratch
