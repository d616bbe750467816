#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require math::linearalgebra

namespace eval loopfit {}

# one row per clock from samples taken at the end of every phase: clock low
# ends phase 2, clock high ends phase 1, and the record starts and ends low
proc loopfit::cycles {samples vref} {
    set path [dict get $samples file]
    foreach name {time clk x1 x2 u v} {
        set $name [measure::column $samples $name]
    }
    set count [llength $time]
    if {$count < 3 || $count % 2 == 0} {
        error "$path holds $count samples, expected an odd count from the end of phase 2 to the end of phase 2"
    }

    for {set row 0} {$row < $count} {incr row} {
        set high [lindex $clk $row]
        if {$high != 0 && $high != 1} {
            error "clock level $high at [lindex $time $row] s in $path is neither 0 nor 1"
        }
        if {$high != $row % 2} {
            set expected [expr {$row % 2 ? "high" : "low"}]
            error "clock is not $expected at [lindex $time $row] s in $path, so the samples do not alternate between phase ends"
        }
        set decision [lindex $v $row]
        if {$decision != 1 && $decision != -1} {
            error "decision $decision at [lindex $time $row] s in $path is neither 1 nor -1"
        }
    }

    # normalised to the reference, v from the end of phase 1
    set rows {}
    for {set row 0} {$row + 2 < $count} {incr row 2} {
        set held [expr {$row + 1}]
        set next [expr {$row + 2}]
        lappend rows [dict create \
            dx1 [expr {([lindex $x1 $next] - [lindex $x1 $row]) / $vref}] \
            dx2 [expr {([lindex $x2 $next] - [lindex $x2 $row]) / $vref}] \
            x1 [expr {[lindex $x1 $held] / $vref}] \
            u [expr {[lindex $u $held] / $vref}] \
            v [expr {double([lindex $v $held])}] \
            hold [expr {[lindex $x2 $held] - [lindex $x2 $row]}]]
    }
    return $rows
}

# tcllib takes a one-column matrix for a vector, so that case is solved here
proc loopfit::least_squares {matrix vector what} {
    if {[llength [lindex $matrix 0]] == 1} {
        set products 0.0
        set squares 0.0
        foreach row $matrix value $vector {
            set products [expr {$products + $row * $value}]
            set squares [expr {$squares + $row * $row}]
        }
        if {$squares == 0} {
            error "the record cannot determine $what, its column is zero"
        }
        return [list [expr {$products / $squares}]]
    }
    lassign [math::linearalgebra::determineSVD $matrix] left singular right
    set largest [tcl::mathfunc::max {*}$singular]
    set smallest [tcl::mathfunc::min {*}$singular]
    if {$largest == 0 || $smallest < 1e-6 * $largest} {
        error "the record cannot determine $what, its columns are zero or proportional"
    }
    return [math::linearalgebra::leastSquaresSVD $matrix $vector]
}

# x1' = x1 + a1 (u - v) and x2' = x2 + a2 x1 - b2 v, with the largest
# movement of x2 over phase 1 in mV
proc loopfit::fit {rows} {
    if {[llength $rows] < 3} {
        error "only [llength $rows] clocks to fit"
    }
    set first {}
    set second {}
    set step1 {}
    set step2 {}
    set hold 0.0
    foreach row $rows {
        set v [dict get $row v]
        lappend first [list [expr {[dict get $row u] - $v}]]
        lappend second [list [dict get $row x1] [expr {-$v}]]
        lappend step1 [dict get $row dx1]
        lappend step2 [dict get $row dx2]
        set hold [expr {max($hold, abs([dict get $row hold]))}]
    }
    set a1 [lindex [least_squares $first $step1 a1] 0]
    lassign [least_squares $second $step2 "a2 and b2 apart"] a2 b2
    return [dict create a1 $a1 a2 $a2 b2 $b2 hold_mv [expr {1000.0 * $hold}]]
}

proc loopfit::mode {path vref clocks} {
    set rows [cycles [measure::read_wave $path] $vref]
    if {[llength $rows] != $clocks} {
        error "$path holds [llength $rows] clocks, expected $clocks"
    }
    return [fit $rows]
}

# a mode that fails prints nothing and makes the script fail, while the
# other mode's figures still print
proc loopfit::main {arguments} {
    set folder [measure::run_folder $arguments]
    set params [measure::read_params [file join $folder params.txt] {vref clocks}]
    set vref [dict get $params vref]
    set clocks [expr {int([dict get $params clocks])}]
    if {$vref <= 0} {
        error "reference $vref V in params.txt is not positive"
    }
    set figures {}
    set errors {}
    foreach name {fast slow} {
        if {[catch {mode [file join $folder loop_$name.txt] $vref $clocks} result]} {
            lappend errors "$name-scan: $result"
            continue
        }
        foreach key {a1 a2 b2} {
            lappend figures ${key}_$name [format %.5f [dict get $result $key]]
        }
        lappend figures x2_hold_${name}_mv [format %.3f [dict get $result hold_mv]]
    }
    return [list $figures $errors]
}

if {[info script] eq $argv0} {
    if {[catch {loopfit::main $argv} outcome]} {
        puts stderr "loopfit: $outcome"
        exit 1
    }
    lassign $outcome figures errors
    foreach {name value} $figures {
        puts "$name = $value"
    }
    foreach message $errors {
        puts stderr "loopfit: $message"
    }
    exit [expr {[llength $errors] > 0}]
}
