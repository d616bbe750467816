#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval int1post {}

# one row per clock, sampled at the end of its phase 2: x1' = x1 + gain (u - d ref)
proc int1post::judge {wave count lead ideal} {
    set path [dict get $wave file]
    foreach name {time u ref d x1 move cm} {
        set $name [measure::column $wave $name]
    }
    if {[llength $time] != $count} {
        error "$path holds [llength $time] clocks, expected $count"
    }
    if {$lead < 1 || $lead > $count - 2} {
        error "a lead of $lead clocks leaves fewer than two of $count to judge"
    }

    # the dac alternates from clock to clock
    set previous 0
    foreach decision $d at $time {
        if {$decision != 1 && $decision != -1} {
            error "decision $decision at $at s in $path is neither 1 nor -1"
        }
        if {$decision == $previous} {
            error "the decision does not alternate at $at s in $path"
        }
        set previous $decision
    }

    set worst $ideal
    set low Inf
    set high -Inf
    set settle 0.0
    set stray 0.0
    for {set row $lead} {$row < $count} {incr row} {
        set at [lindex $time $row]
        set stray [expr {max($stray, abs([lindex $cm $row]))}]
        set step [expr {[lindex $u $row] - [lindex $d $row] * [lindex $ref $row]}]
        if {abs($step) < 0.01} {
            error "the charge step at $at s in $path is only $step V"
        }
        set gain [expr {([lindex $x1 $row] - [lindex $x1 [expr {$row - 1}]]) / $step}]
        if {abs($gain - $ideal) > abs($worst - $ideal)} {
            set worst $gain
        }
        set low [expr {min($low, $gain)}]
        set high [expr {max($high, $gain)}]
        set settle [expr {max($settle, abs([lindex $move $row]))}]
    }
    return [dict create gain $worst low $low high $high settle_mv [expr {1000.0 * $settle}] \
        cm_mv [expr {1000.0 * $stray}]]
}

proc int1post::mode {path params} {
    dict with params {
        return [judge [measure::read_wave $path] [expr {int($clocks)}] [expr {int($lead)}] $ideal]
    }
}

# a mode that fails prints nothing and makes the script fail, while the
# other mode's figures still print
proc int1post::main {arguments} {
    set folder [measure::run_folder $arguments]
    set params [measure::read_params [file join $folder params.txt] {clocks lead ideal}]
    set clocks [dict get $params clocks]
    set lead [dict get $params lead]
    if {$clocks != round($clocks) || $lead != round($lead)} {
        error "clocks = $clocks and lead = $lead in params.txt are not whole numbers"
    }
    set figures {}
    set notes {}
    set errors {}
    foreach name {fast slow} {
        if {[catch {mode [file join $folder int1_$name.txt] $params} result]} {
            lappend errors "$name-scan: $result"
            continue
        }
        lappend figures gain_$name [format %.5f [dict get $result gain]]
        lappend figures settle_${name}_mv [format %.4f [dict get $result settle_mv]]
        lappend figures cm_${name}_mv [format %.2f [dict get $result cm_mv]]
        lappend notes [format "%s-scan: per-clock gain %.5f to %.5f over clocks %d to %d" \
            $name [dict get $result low] [dict get $result high] [expr {int($lead)}] [expr {int($clocks) - 1}]]
    }
    return [list $figures $notes $errors]
}

if {[info script] eq $argv0} {
    if {[catch {int1post::main $argv} outcome]} {
        puts stderr "int1post: $outcome"
        exit 1
    }
    lassign $outcome figures notes errors
    foreach {name value} $figures {
        puts "$name = $value"
    }
    foreach note $notes {
        puts $note
    }
    foreach message $errors {
        puts stderr "int1post: $message"
    }
    exit [expr {[llength $errors] > 0}]
}
