#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here spicedeck.tcl]

# the model part gets its own limit inside the bench's minutes, so a model that hangs costs the
# agreement rows only
set model_seconds 900

proc fail {message} {
    puts stderr "dcbench: $message"
    exit 1
}

proc usage {} {
    fail "usage: dcbench.tcl -mode fast|slow"
}

if {[llength $argv] != 2 || [lindex $argv 0] ne "-mode" || [lindex $argv 1] ni {fast slow}} {
    usage
}
set mode [lindex $argv 1]
if {[catch {spicedeck::environment} setting]} {
    fail $setting
}
set folder [dict get $setting folder]

# transistors
set bench [file join [file dirname $here] benches dc_$mode.sp]
if {[catch {
    set deck [spicedeck::compose $bench [dict get $setting header] [dict get $setting netlist]]
    spicedeck::run $deck $folder dc_$mode [dict get $setting temp]
} message]} {
    fail $message
}

# slow-scan power at fast-scan bias, for the datasheet, at the typical corner's nominal run only
set options {}
if {$mode eq "slow" && [dict get $setting seed] eq "" && [info exists env(SIGNOFF_CORNER)] \
        && $env(SIGNOFF_CORNER) eq "tt"} {
    set bench [file join [file dirname $here] benches dc_slow_fastbias.sp]
    if {[catch {
        set deck [spicedeck::compose $bench [dict get $setting header] [dict get $setting netlist]]
        spicedeck::run $deck $folder dc_slow_fastbias [dict get $setting temp] 0
    } message]} {
        fail $message
    }
    set options -fastbias
}
if {[catch {exec [info nameofexecutable] [file join $here dcpost.tcl] {*}$options $folder} figures]} {
    fail $figures
}
puts $figures

# model on the same inputs, at a corner's nominal run only
set seed [dict get $setting seed]
if {$seed ne ""} {
    puts "model part left out: mismatch sample $seed is drawn in this run's transistors, and the block benches would draw another"
    exit 0
}
set log [file join $folder agreement.log]
set result [file join $folder agreement.txt]
file delete $result
set status [catch {
    exec timeout $model_seconds [info nameofexecutable] [file join $here agreement.tcl] -mode $mode \
        -run $folder -out $result > $log 2>@1
} message]
if {$status || ![file readable $result]} {
    set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "none"}]
    set cause [expr {$code == 124 ? "after $model_seconds s" : "with exit code $code"}]
    puts "model part stopped $cause, so gap_pct and increment_gap_mv are not printed; see agreement.log"
    exit 0
}
puts -nonewline [spicedeck::read_text $result]
