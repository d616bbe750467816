#!/usr/bin/env tclsh
package require json

namespace eval spectable {
    # where each bench's figures come from; dc runs also print the model's agreement
    variable sources {
        dc_fast schematic dc_slow schematic toggle schematic startup schematic loop schematic
        clkgen schematic ota1 {extracted OTA} ota2 {extracted OTA} noise {extracted OTA, .noise estimate}
        model model logic {RTL, Icarus} flow {routed layout, OpenROAD}
        int1_cs {extracted int1} int1_clock {extracted int1} int1 {int1 layout}
    }
    variable agreement {gap_pct increment_gap_mv}
}

# name, figure, limits, unit, about and stretch of every [[spec]] row of the configuration files
proc spectable::read_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set handle [open $path r]
        set lines [split [read $handle] \n]
        close $handle
        set current ""
        foreach line $lines {
            set line [string trim $line]
            if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> table]} {
                set current [expr {$table eq "spec" ? "new" : ""}]
                continue
            }
            if {$current eq ""} {
                continue
            }
            if {[regexp {^(name|figure|min|max|unit|about|stretch) = (.*)$} $line -> key value]} {
                set value [string trim $value \"]
                if {$key eq "name"} {
                    set current $value
                    dict set rows $current {}
                } elseif {$current eq "new"} {
                    error "$path: '$key' ahead of the row's name"
                } else {
                    dict set rows $current $key $value
                }
            }
        }
    }
    return $rows
}

proc spectable::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {![llength $parts]} {
        error "row without a limit"
    }
    set text [join $parts " and "]
    if {[dict exists $row unit]} {
        append text " [dict get $row unit]"
    }
    return $text
}

proc spectable::source {figure} {
    variable sources
    variable agreement
    lassign [split $figure .] bench name
    if {![dict exists $sources $bench]} {
        error "no source known for the bench of $figure"
    }
    if {$name in $agreement} {
        return "model against schematic"
    }
    return [dict get $sources $bench]
}

# "0.0488 % FS (at most 1) at ff_hot; 3 values from 0 to 0.0488"
proc spectable::parse {text} {
    if {![regexp {^(\S+) ?(.*?) \((at (?:most|least) [^)]+)\) at ([^;]+)(?:; (.*))?$} $text -> value unit limit where rest]} {
        error "unread result '$text'"
    }
    return [list $value $unit $limit $where $rest]
}

proc spectable::table {report paths} {
    set rows [read_rows $paths]
    set handle [open $report r]
    set data [json::json2dict [read $handle]]
    close $handle
    set lines {}
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 16 34 10 14 10 16" ""
    lappend lines "   * - row" "     - what" "     - limit" "     - worst figure" "     - where" "     - source and status"
    foreach item [dict get $data checks spec items] {
        set name [dict get $item name]
        if {$name eq "corners"} {
            continue
        }
        if {![dict exists $rows $name]} {
            error "row $name is not in [join $paths {, }]"
        }
        set row [dict get $rows $name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
        set source [source [dict get $row figure]]
        if {[catch {limit $row} limit]} {
            error "row $name: $limit"
        }
        set text [dict get $item text]
        set status [dict get $item status]
        if {[dict exists $item pending]} {
            set status "pending: [dict get $item pending]"
            set value "not measured"
            set where ""
        } else {
            lassign [parse $text] value unit - where rest
            if {$unit ne ""} {
                append value " $unit"
            }
            set status [expr {$status eq "pass" ? "met" : "not met"}]
        }
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            append status " (stretch, gates nothing)"
        }
        lappend lines "   * - $name" "     - $about" "     - $limit" "     - $value" "     - $where" "     - $source, $status"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/spectable.tcl OUT.rst REPORT.json CONFIG.toml ..."
        exit 1
    }
    set paths [lassign $argv out report]
    if {[catch {spectable::table $report $paths} text]} {
        puts stderr "spectable: $text"
        exit 1
    }
    set handle [open $out w]
    puts $handle ".. generated by scripts/spectable.tcl from the report.json of a sign-off run; do not edit\n"
    puts $handle $text
    close $handle
}
