#!/usr/bin/env tclsh
# usage: tclsh scripts/goals.tcl loop LOG ... clkgen LOG ...

namespace eval goals {
    # loop coefficients within 3% of the architecture's 0.2, 0.2 and 0.08, x2 still in phase 1,
    # and the clock generator within 0.3 V of its rails with 5 to 10 ns of non-overlap
    variable bounds {
        loop {
            a1_fast {0.194 0.206} a2_fast {0.194 0.206} b2_fast {0.0776 0.0824} x2_hold_fast_mv {{} 5}
            a1_slow {0.194 0.206} a2_slow {0.194 0.206} b2_slow {0.0776 0.0824} x2_hold_slow_mv {{} 5}
        }
        clkgen {
            excursion_mv {{} 300} nonoverlap_min_ns {5 {}} nonoverlap_max_ns {{} 10}
        }
    }
}

# figures printed as 'name = number', by a post script or by ngspice's print
proc goals::figures {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# one line per figure, and the number of figures missing or outside their bounds
proc goals::judge {bench path} {
    variable bounds
    if {![dict exists $bounds $bench]} {
        error "no goals for bench '$bench'"
    }
    set found [figures $path]
    set lines {}
    set misses 0
    dict for {name range} [dict get $bounds $bench] {
        lassign $range low high
        if {![dict exists $found $name]} {
            lappend lines "miss $bench.$name: not printed in $path"
            incr misses
            continue
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            lappend lines "miss $bench.$name: '$value' is no number in $path"
            incr misses
            continue
        }
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            lappend lines "miss $bench.$name = $value, outside \[$low, $high\] in $path"
            incr misses
        } else {
            lappend lines "met  $bench.$name = $value in $path"
        }
    }
    return [list $lines $misses]
}

proc goals::main {arguments} {
    if {![llength $arguments]} {
        error "usage: goals.tcl loop RUN.LOG ... clkgen RUN.LOG ..."
    }
    set bench ""
    set total 0
    set judged 0
    set report {}
    foreach word $arguments {
        if {$word in {loop clkgen}} {
            set bench $word
            continue
        }
        if {$bench eq ""} {
            error "run log '$word' comes before a bench name"
        }
        lassign [judge $bench $word] lines misses
        lappend report {*}$lines
        incr total $misses
        incr judged
    }
    if {!$judged} {
        error "no run log given"
    }
    return [list $report $total]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {goals::main $argv} outcome]} {
        puts stderr "goals: $outcome"
        exit 1
    }
    lassign $outcome report misses
    puts [join $report \n]
    puts "goals: $misses missed"
    exit [expr {$misses > 0}]
}
