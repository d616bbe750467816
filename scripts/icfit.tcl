#!/usr/bin/env tclsh
# EKV specific current and slope factor from the ic bench sweep

proc fail {message} {
    puts stderr "icfit: $message"
    exit 1
}

proc read_sweep {path} {
    if {![file readable $path]} {
        fail "cannot read sweep file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set names [lindex $lines 0]
    foreach column {vgs id_n id_p temp_c w_um l_um} {
        set index [lsearch -exact $names $column]
        if {$index < 0} {
            fail "column $column missing in $path"
        }
        set position($column) $index
    }

    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            fail "row of [llength $line] fields in $path, expected [llength $names]"
        }
        set row {}
        foreach column {vgs id_n id_p temp_c w_um l_um} {
            set value [lindex $line $position($column)]
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                fail "non-numeric value '$value' in column $column of $path"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] < 50} {
        fail "only [llength $rows] sweep points in $path"
    }
    return $rows
}

# weak-inversion slope sets n, the ic = 1 crossing of the ekv gm/id sets ispec
proc fit_device {vgs current thermal} {
    set count [llength $vgs]
    set floor [expr {100.0 * abs([lindex $current 0])}]
    set slopes {}
    set best 0.0
    for {set i 1} {$i < $count - 1} {incr i} {
        set low [lindex $current [expr {$i - 1}]]
        set high [lindex $current [expr {$i + 1}]]
        if {$low <= 0.0 || $high <= 0.0} {
            lappend slopes 0.0
            continue
        }
        set step [expr {[lindex $vgs [expr {$i + 1}]] - [lindex $vgs [expr {$i - 1}]]}]
        if {$step <= 0.0} {
            fail "gate voltage not rising at point $i"
        }
        set slope [expr {(log($high) - log($low)) / $step}]
        lappend slopes $slope
        if {$low > $floor && $slope > $best} {
            set best $slope
        }
    }
    if {$best <= 0.0} {
        fail "no weak-inversion region found"
    }
    set n [expr {1.0 / ($best * $thermal)}]

    set target [expr {2.0 / (1.0 + sqrt(5.0))}]
    set peak [lsearch -exact $slopes $best]
    set previous [expr {$best * $n * $thermal}]
    for {set k [expr {$peak + 1}]} {$k < [llength $slopes]} {incr k} {
        set ratio [expr {[lindex $slopes $k] * $n * $thermal}]
        if {$ratio <= $target} {
            set fraction [expr {($previous - $target) / ($previous - $ratio)}]
            set before [lindex $current $k]
            set after [lindex $current [expr {$k + 1}]]
            set ispec [expr {exp(log($before) + $fraction * (log($after) - log($before)))}]
            return [list $n $ispec]
        }
        set previous $ratio
    }
    fail "gm/id never falls to the ic = 1 value"
}

if {[llength $argv] > 1} {
    fail "usage: icfit.tcl ?sweep file?"
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) ic_sweep.dat]
} else {
    fail "no sweep file given and SIGNOFF_DIR not set"
}

set rows [read_sweep $path]
set vgs {}
set id_n {}
set id_p {}
foreach row $rows {
    lassign $row gate nmos pmos temperature width length
    lappend vgs $gate
    lappend id_n $nmos
    lappend id_p $pmos
}
set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
set squares [expr {$width / $length}]

# both fits before any output, so a failed one leaves no partial figures
set figures [list [format "fit_temp_c = %.1f" $temperature]]
foreach {device current} [list n $id_n p $id_p] {
    lassign [fit_device $vgs $current $thermal] n ispec
    lappend figures [format "ispec_%s_na = %.2f" $device [expr {1e9 * $ispec / $squares}]]
    lappend figures [format "n_%s = %.3f" $device $n]
}
puts [join $figures \n]
