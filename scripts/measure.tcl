package require Tcl 8.6
package require math::statistics
package provide measure 1.0

namespace eval measure {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable window 127
    variable min_positions 64
}

# ngspice writes v(node) and i(source) with or without the wrapper,
# so both spellings map to node and source#branch
proc measure::canonical {name} {
    set name [string tolower $name]
    if {[regexp {^v\((.+)\)$} $name -> node]} {
        return $node
    }
    if {[regexp {^i\((.+)\)$} $name -> source]} {
        return $source#branch
    }
    return $name
}

proc measure::is_number {text} {
    variable number
    return [regexp $number $text]
}

# wrdata output with wr_singlescale and wr_vecnames set, a line of vector
# names starting with time and then one row per time point
proc measure::read_wave {path} {
    variable number
    if {![file readable $path]} {
        error "cannot read wave file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set row 0
    set names {}
    foreach line $lines {
        incr row
        if {[string trim $line] ne ""} {
            set names $line
            break
        }
    }
    if {[catch {llength $names}] || [llength $names] < 2} {
        error "no line of vector names in $path"
    }
    set canonical {}
    foreach name $names {
        if {[is_number $name]} {
            error "first line of $path holds numbers, not vector names (set wr_vecnames)"
        }
        set name [canonical $name]
        if {$name in $canonical} {
            error "vector $name appears twice in $path (set wr_singlescale)"
        }
        lappend canonical $name
    }
    if {[lindex $canonical 0] ne "time"} {
        error "first vector of $path is [lindex $names 0], not time"
    }

    set width [llength $canonical]
    set data [lrepeat $width {}]
    set count 0
    set last -Inf
    foreach line [lrange $lines $row end] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} fields]} {
            error "line $row of $path is garbled"
        }
        if {$fields != $width} {
            error "line $row of $path has $fields fields, expected $width"
        }
        set column 0
        foreach value $line {
            if {![regexp $number $value]} {
                error "non-numeric value '$value' on line $row of $path"
            }
            lset data $column end+1 $value
            incr column
        }
        set time [lindex $line 0]
        if {$time < $last} {
            error "time runs backwards on line $row of $path"
        }
        set last $time
        incr count
    }
    if {$count < 2} {
        error "only $count data rows in $path"
    }

    set columns [dict create]
    foreach name $canonical values $data {
        dict set columns $name $values
    }
    return [dict create file $path columns $columns]
}

proc measure::column {wave name} {
    set key [canonical $name]
    if {![dict exists $wave columns $key]} {
        error "no column $name in [dict get $wave file] (has [join [dict keys [dict get $wave columns]]])"
    }
    return [dict get $wave columns $key]
}

proc measure::last_time {wave} {
    return [lindex [column $wave time] end]
}

# one "name = number" a line, with blank lines and # or * comments skipped
proc measure::read_params {path required} {
    if {![file readable $path]} {
        error "cannot read parameter file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set params [dict create]
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name value]} {
            error "line $row of $path is not 'name = value': $line"
        }
        set name [string tolower $name]
        if {![is_number $value]} {
            error "parameter $name in $path is not a number: '$value'"
        }
        if {[dict exists $params $name]} {
            error "parameter $name given twice in $path"
        }
        dict set params $name [expr {double($value)}]
    }

    set missing {}
    foreach name $required {
        if {![dict exists $params [string tolower $name]]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "parameter file $path lacks [join $missing {, }]"
    }
    return $params
}

# the clock must drop below 0.8 of the threshold before the next rising edge
# counts, to avoid double bits from ringing near the threshold
proc measure::bits {times clock data threshold} {
    set count [llength $times]
    if {[llength $clock] != $count || [llength $data] != $count} {
        error "time, clock and data columns differ in length"
    }
    set rearm [expr {0.8 * $threshold}]
    set armed [expr {[lindex $clock 0] < $threshold}]
    set bits {}
    set stamps {}

    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $clock [expr {$i - 1}]]
        set after [lindex $clock $i]
        if {!$armed} {
            if {$after < $rearm} {
                set armed 1
            }
            continue
        }
        if {$before < $threshold && $after >= $threshold} {
            set fraction [expr {($threshold - $before) / ($after - $before)}]
            set t0 [lindex $times [expr {$i - 1}]]
            set d0 [lindex $data [expr {$i - 1}]]
            lappend stamps [expr {$t0 + $fraction * ([lindex $times $i] - $t0)}]
            lappend bits [expr {$d0 + $fraction * ([lindex $data $i] - $d0) > $threshold}]
            set armed 0
        }
    }
    if {![llength $bits]} {
        error "no rising clock edge through $threshold V"
    }
    return [dict create bits $bits times $stamps]
}

proc measure::weights {} {
    variable window
    set result {}
    for {set j 0} {$j < $window} {incr j} {
        lappend result [expr {min($j + 1, $window - $j)}]
    }
    return $result
}

# one output per window start, in full-scale units
proc measure::sinc2 {bits} {
    variable window
    set count [llength $bits]
    if {$count < $window} {
        error "only $count bits, a sinc2 window needs $window"
    }
    set signs {}
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "bit '$bit' is neither 0 nor 1"
        }
        lappend signs [expr {2 * $bit - 1}]
    }
    set weights [weights]
    set scale [expr {double([tcl::mathop::+ {*}$weights])}]

    set outputs {}
    for {set start 0} {$start + $window <= $count} {incr start} {
        set sum 0
        foreach weight $weights sign [lrange $signs $start [expr {$start + $window - 1}]] {
            incr sum [expr {$weight * $sign}]
        }
        lappend outputs [expr {$sum / $scale}]
    }
    return $outputs
}

# segments are {first_bit last_bit expected}, and a window is judged only
# when it lies wholly inside its segment
proc measure::judge {outputs segments} {
    variable window
    variable min_positions
    set results {}
    foreach segment $segments {
        if {[llength $segment] != 3} {
            error "segment '$segment' is not {first_bit last_bit expected}"
        }
        lassign $segment first last expected
        if {![string is integer -strict $first] || ![string is integer -strict $last] || ![is_number $expected]} {
            error "segment '$segment' is not {first_bit last_bit expected}"
        }

        set judged {}
        set worst 0.0
        set stop [expr {min($last - $window + 1, [llength $outputs] - 1)}]
        for {set start [expr {max($first, 0)}]} {$start <= $stop} {incr start} {
            set output [lindex $outputs $start]
            lappend judged $output
            set worst [expr {max($worst, 100.0 * abs($output - $expected))}]
        }
        if {[llength $judged] < $min_positions} {
            error "segment from bit $first to $last gives [llength $judged] window positions, fewer than $min_positions"
        }
        lappend results [dict create positions [llength $judged] worst_pct $worst \
            mean [math::statistics::mean $judged]]
    }
    return $results
}

proc measure::worst_pct {results} {
    if {![llength $results]} {
        error "no judged segments"
    }
    set worst {}
    foreach result $results {
        lappend worst [dict get $result worst_pct]
    }
    return [tcl::mathfunc::max {*}$worst]
}

# the two held inputs of a dc run, judged from wait clocks after each input change
proc measure::dc_segments {times t_pos t_neg wait u_pos u_neg} {
    if {![string is double -strict $wait] || $wait < 0 || $wait != round($wait)} {
        error "wait = $wait is not a whole number of clocks"
    }
    set wait [expr {int(round($wait))}]
    set change [bit_index $times $t_neg]
    return [list \
        [list [expr {[bit_index $times $t_pos] + $wait}] [expr {$change - 1}] $u_pos] \
        [list [expr {$change + $wait}] [expr {[llength $times] - 1}] $u_neg]]
}

# first bit at or after time, or the bit count when there is none
proc measure::bit_index {times time} {
    set index [lsearch -sorted -increasing -real -bisect $times $time]
    if {$index >= 0 && [lindex $times $index] == $time} {
        return $index
    }
    return [expr {$index + 1}]
}

proc measure::average {times values from to} {
    set first [expr {max([lsearch -sorted -increasing -real -bisect $times $from], 0)}]
    set last [expr {[lsearch -sorted -increasing -real -bisect $times $to] + 1}]
    set t0 [lindex $times $first]
    set v0 [lindex $values $first]
    set area 0.0
    foreach t1 [lrange $times $first+1 $last] v1 [lrange $values $first+1 $last] {
        if {$t1 > $from && $t1 > $t0} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set left [expr {max($t0, $from)}]
            set right [expr {min($t1, $to)}]
            set area [expr {$area + 0.5 * ($right - $left) * (2.0 * $v0 + $slope * ($left + $right - 2.0 * $t0))}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}

# an ngspice source that delivers power reads a negative current, hence
# the minus sign
proc measure::power {wave supplies from to} {
    set times [column $wave time]
    if {$from >= $to} {
        error "power window from $from to $to s is empty"
    }

    # wrdata prints 9 significant digits, so a window that ends at tstop can
    # overshoot the last row by rounding
    set start [lindex $times 0]
    set end [lindex $times end]
    set slack [expr {1e-6 * ($end - $start)}]
    if {$from < $start - $slack || $to > $end + $slack} {
        error "power window from $from to $to s lies outside [dict get $wave file]"
    }
    set from [expr {max($from, $start)}]
    set to [expr {min($to, $end)}]
    if {![llength $supplies] || [llength $supplies] % 2} {
        error "supplies '$supplies' are not current-column and voltage pairs"
    }
    set watts 0.0
    foreach {name volts} $supplies {
        set watts [expr {$watts - $volts * [average $times [column $wave $name] $from $to]}]
    }
    return [expr {1e6 * $watts}]
}

# run folder from the command line or SIGNOFF_DIR
proc measure::run_folder {arguments} {
    global env
    if {[llength $arguments] > 1} {
        error "more than one run folder given: $arguments"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "no run folder given and SIGNOFF_DIR not set"
    }
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    return $folder
}

# a whole-modulator run's wave.txt, its bits at the rising edges of clkd and their sinc2 outputs
proc measure::sinc2_record {folder tstop vddd} {
    set wave [read_wave [file join $folder wave.txt]]
    require_span $wave $tstop
    set sampled [bits [column $wave time] [column $wave clkd] [column $wave dout] [expr {$vddd / 2.0}]]
    return [dict create wave $wave times [dict get $sampled times] outputs [sinc2 [dict get $sampled bits]]]
}

proc measure::require_span {wave tstop} {
    set end [last_time $wave]
    # ngspice echoes tstop to six digits, so it can lie up to 5e-6 of itself past the record's end
    if {$end < $tstop * (1.0 - 1e-5)} {
        error "[dict get $wave file] ends at $end s, before tstop = $tstop s"
    }
}
