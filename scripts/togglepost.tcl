#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "togglepost: $message"
    exit 1
}

proc main {arguments} {
    set folder [measure::run_folder $arguments]

    set required {vddd tstop t_slow t_fast u_in}
    set params [measure::read_params [file join $folder params.txt] $required]
    foreach name $required {
        set $name [dict get $params $name]
    }
    if {!(0 < $t_slow && $t_slow < $t_fast && $t_fast < $tstop)} {
        error "mode change times t_slow = $t_slow and t_fast = $t_fast do not lie in order before tstop = $tstop"
    }

    # bits and sinc2 outputs
    set record [measure::sinc2_record $folder $tstop $vddd]
    set times [dict get $record times]
    set outputs [dict get $record outputs]

    # the first judged window ends on the 256th bit of the new mode
    set to_slow [measure::bit_index $times $t_slow]
    set to_fast [measure::bit_index $times $t_fast]
    set segments [list \
        [list [expr {$to_slow + 256 - 127}] [expr {$to_fast - 1}] $u_in] \
        [list [expr {$to_fast + 256 - 127}] [expr {[llength $times] - 1}] $u_in]]
    lassign [measure::judge $outputs $segments] slow fast

    return [list \
        to_slow_pct [format %.4f [dict get $slow worst_pct]] \
        to_fast_pct [format %.4f [dict get $fast worst_pct]]]
}

if {[catch {main $argv} figures]} {
    fail $figures
}
foreach {name value} $figures {
    puts "$name = $value"
}
