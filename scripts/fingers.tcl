#!/usr/bin/env tclsh
# usage: tclsh scripts/fingers.tcl extracted.spice merged.spice PORT ...

namespace eval fingers {}

proc fingers::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]} {
        error "'$text' is no number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

proc fingers::device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "device line with too few fields: $line"
    }
    lassign $words name drain gate source bulk model
    set values {}
    foreach pair [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key text]} {
            error "parameter '$pair' is not key=value: $line"
        }
        dict set values [string tolower $key] [value $text]
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            error "device $name has no $key: $line"
        }
    }
    if {[dict exists $values m] && [dict get $values m] != 1} {
        error "device $name already carries a multiplier: $line"
    }
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model values $values]
}

# fingers in parallel share gate, bulk, model, length and finger width, and join the same two nets
# either way round; the merged device takes the net first in sort order as its drain and sums each
# side's diffusion
proc fingers::merge {devices} {
    set order {}
    set groups {}
    foreach device $devices {
        set values [dict get $device values]
        set ends [lsort [list [dict get $device drain] [dict get $device source]]]
        set key [list [dict get $device model] [dict get $device gate] [dict get $device bulk] $ends \
            [format %.6g [dict get $values l]] [format %.6g [dict get $values w]]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create drain [lindex $ends 0] source [lindex $ends 1] \
                device $device count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set group [dict get $groups $key]
        set same [expr {[dict get $device drain] eq [dict get $group drain]}]
        if {$same} {
            set drain_area [dict get $values ad]
            set source_area [dict get $values as]
            set drain_perimeter [dict get $values pd]
            set source_perimeter [dict get $values ps]
        } else {
            set drain_area [dict get $values as]
            set source_area [dict get $values ad]
            set drain_perimeter [dict get $values ps]
            set source_perimeter [dict get $values pd]
        }
        dict set group ad [expr {[dict get $group ad] + $drain_area}]
        dict set group as [expr {[dict get $group as] + $source_area}]
        dict set group pd [expr {[dict get $group pd] + $drain_perimeter}]
        dict set group ps [expr {[dict get $group ps] + $source_perimeter}]
        dict incr group count
        dict set groups $key $group
    }
    set merged {}
    foreach key $order {
        lappend merged [dict get $groups $key]
    }
    return $merged
}

proc fingers::line {index group} {
    set device [dict get $group device]
    set values [dict get $device values]
    set count [dict get $group count]
    return [format "X%d %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
        $index [dict get $group drain] [dict get $device gate] [dict get $group source] \
        [dict get $device bulk] [dict get $device model] \
        [expr {1e6 * $count * [dict get $values w]}] [expr {1e6 * [dict get $values l]}] $count \
        [expr {1e12 * [dict get $group ad]}] [expr {1e12 * [dict get $group as]}] \
        [expr {1e6 * [dict get $group pd]}] [expr {1e6 * [dict get $group ps]}]]
}

proc fingers::convert {text ports} {
    set devices {}
    set others {}
    set header ""
    set ended 0
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line "" line
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            error "continuation lines are not read: $line"
        }
        set first [string tolower [lindex [regexp -all -inline {\S+} $trimmed] 0]]
        switch -glob -- $first {
            .subckt {
                if {$header ne ""} {
                    error "more than one .subckt"
                }
                set header $trimmed
            }
            .ends {
                set ended 1
            }
            x* {
                set words [regexp -all -inline {\S+} $trimmed]
                if {[string match sg13_hv_?mos [lindex $words 5]]} {
                    lappend devices [device $trimmed]
                } else {
                    lappend others $trimmed
                }
            }
            c* {
                lappend others $trimmed
            }
            default {
                error "unexpected line: $line"
            }
        }
    }
    if {$header eq "" || !$ended} {
        error "no complete .subckt in the extracted netlist"
    }
    set found [lrange [regexp -all -inline {\S+} $header] 2 end]
    if {$found ne $ports} {
        error "extracted ports '$found' differ from '$ports'"
    }
    if {![llength $devices]} {
        error "no MOS device in the extracted netlist"
    }

    # magic writes its capacitors in a different order on every run, and the order of a netlist's
    # lines changes the simulator's rounding, so every list is sorted and the devices renumbered
    set output [list "* generated by scripts/fingers.tcl from the magic extraction: parallel fingers merged" $header]
    set bodies {}
    foreach group [merge $devices] {
        lappend bodies [join [lrange [split [line 0 $group] " "] 1 end] " "]
    }
    set index 0
    foreach body [lsort $bodies] {
        lappend output "X$index $body"
        incr index
    }
    set capacitors {}
    set rest {}
    foreach line $others {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]]} {
            if {[llength $words] != 4} {
                error "capacitor line is not 'name node node value': $line"
            }
            lappend capacitors [list {*}[lsort [lrange $words 1 2]] [lindex $words 3]]
        } else {
            lappend rest [list [lrange $words 1 end] $line]
        }
    }
    set index 0
    foreach capacitor [lsort $capacitors] {
        lappend output "C$index [join $capacitor " "]"
        incr index
    }
    foreach item [lsort -index 0 $rest] {
        lappend output [lindex $item 1]
    }
    lappend output .ends
    return [join $output \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: fingers.tcl extracted.spice merged.spice PORT ..."
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set handle [open $source]
        set text [read $handle]
        close $handle
        set result [fingers::convert $text [lrange $argv 2 end]]
        set handle [open $target w]
        puts -nonewline $handle $result
        close $handle
    } message]} {
        puts stderr "fingers: $message"
        exit 1
    }
}
