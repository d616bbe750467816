#!/usr/bin/env tclsh
set scripts [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts]
source [file join $scripts measure.tcl]
source [file join $scripts sndr.tcl]

namespace eval plotdata {
    variable usage "usage: plotdata.tcl spectrum -bits FILE -fs HZ -band HZ -cycles K -out FILE\
        | sinc2 -run FOLDER -out FILE | ic -report FILE -out FILE"

    # bins below this many dB under full scale print at the floor, since an empty bin has no logarithm
    variable floor_db -300.0
}

# power of every bin from 1 to count/2, scaled so that a coherent full-scale sine peaks at 0 dBFS
proc plotdata::spectrum {path fs band cycles} {
    variable floor_db
    set samples [sndr::read_bits $path]
    set count [llength $samples]
    set sndr_db [dict get [sndr::measure $samples $fs $band $cycles] sndr_db]

    set reference [expr {(0.5 * [lindex $sndr::terms 0] * $count) ** 2}]
    set floor [expr {$reference * 10.0 ** ($floor_db / 10.0)}]
    set rows {}
    set bin 0
    foreach power [lrange [sndr::spectrum $samples [expr {$count / 2}]] 1 end] {
        incr bin
        lappend rows [format "%.6g %.3f" [expr {double($bin) * $fs / $count}] \
            [expr {10.0 * log10(max($power, $floor) / $reference)}]]
    }

    set header [list sndr_db [format %.2f $sndr_db] fs $fs band $band cycles $cycles clocks $count]
    return [list $header {frequency_hz power_dbfs} $rows]
}

# every window that dcpost judges, with its signed error. The count and the worst error must
# match measure::judge, so a window left out or added here fails.
proc plotdata::sinc2 {folder} {
    set required {vddd tstop t_pos t_neg u_pos u_neg wait period}
    set params [measure::read_params [file join $folder params.txt] $required]
    dict with params {}
    if {!($t_pos < $t_neg && $t_neg < $tstop)} {
        error "input change times t_pos = $t_pos and t_neg = $t_neg do not lie in order before tstop = $tstop"
    }

    set record [measure::sinc2_record $folder $tstop $vddd]
    set times [dict get $record times]
    set outputs [dict get $record outputs]
    set segments [measure::dc_segments $times $t_pos $t_neg $wait $u_pos $u_neg]
    set results [measure::judge $outputs $segments]

    set header [list period $period wait $wait]
    set rows {}
    foreach segment $segments result $results change [list $t_pos $t_neg] name {pos neg} {
        lassign $segment first last expected
        set origin [measure::bit_index $times $change]
        set stop [expr {min($last - $measure::window + 1, [llength $outputs] - 1)}]
        set positions 0
        set worst 0.0
        for {set start [expr {max($first, 0)}]} {$start <= $stop} {incr start} {
            set output [lindex $outputs $start]
            set error_pct [expr {100.0 * ($output - $expected)}]
            lappend rows [format "%g %d %.6e %.6f %.4f" $expected [expr {$start - $origin}] \
                [lindex $times $start] $output $error_pct]
            incr positions
            set worst [expr {max($worst, abs($error_pct))}]
        }
        if {$positions != [dict get $result positions] || abs($worst - [dict get $result worst_pct]) > 1e-9} {
            error "windows at $expected FS differ from the judged ones ($positions against [dict get $result positions])"
        }
        lappend header input_$name [format %g $expected] positions_$name $positions worst_${name}_pct [format %.4f $worst]
    }
    return [list $header {input_fs clocks_after_change start_s output_fs error_pct} $rows]
}

proc plotdata::report_number {text row path} {
    if {![measure::is_number $text]} {
        error "line $row of $path holds '$text', not a number"
    }
    return $text
}

# the table that icreport prints: a header of ota and mode columns, a line of units, one line a device
proc plotdata::ic {path} {
    if {![file readable $path]} {
        error "cannot read ic report $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set fields [split [lindex $lines 0] |]
    if {[catch {join [lindex $fields 0]} labels] || $labels ne "device type w_um l_um"} {
        error "first line of $path is not icreport's header"
    }
    set columns {}
    foreach field [lrange $fields 1 end] {
        if {![regexp {^\s*(ota\d)\s+(fast|slow)\s*$} $field -> ota mode]} {
            error "column '[string trim $field]' in $path is not an ota and a mode"
        }
        lappend columns ${ota}_$mode
    }
    if {![llength $columns]} {
        error "no ota columns in $path"
    }
    foreach column $columns {
        lassign [split $column _] ota mode
        set other ${ota}_[expr {$mode eq "fast" ? "slow" : "fast"}]
        if {$other ni $columns} {
            error "$path has $ota in $mode-scan mode only"
        }
    }

    set units [lrange [split [lindex $lines 1] |] 1 end]
    if {[llength $units] != [llength $columns]} {
        error "second line of $path does not give units for each column"
    }
    foreach unit $units {
        if {![regexp {^\s*id_ua\s+ic\s*$} $unit]} {
            error "second line of $path does not give id_ua and ic for each column"
        }
    }

    set rows {}
    set row 2
    foreach line [lrange $lines 2 end] {
        incr row
        set fields [split $line |]
        if {[llength $fields] != [llength $columns] + 1 || [llength [lindex $fields 0]] != 4} {
            error "line $row of $path does not hold a device, its type and size and [llength $columns] columns"
        }
        lassign [lindex $fields 0] device type width length
        if {![regexp {^m\d+$} $device] || $type ni {nmos pmos}} {
            error "line $row of $path names '$device $type', not a device and its type"
        }
        report_number $width $row $path
        report_number $length $row $path
        set values [list $device $type]
        foreach field [lrange $fields 1 end] {
            if {[llength $field] != 2} {
                error "line $row of $path does not hold a current and an ic in each column"
            }
            lassign $field current coefficient
            report_number $current $row $path
            report_number $coefficient $row $path
            if {$coefficient <= 0} {
                error "line $row of $path gives $device an ic of $coefficient, which a log axis cannot show"
            }
            lappend values $coefficient
        }
        lappend rows $values
    }
    if {![llength $rows]} {
        error "no devices in $path"
    }
    return [list {} [list device type {*}$columns] $rows]
}

# the file is written under another name and renamed, so a failed run leaves no output behind
proc plotdata::write {path data} {
    lassign $data header columns rows
    set partial $path.partial
    set handle [open $partial w]
    foreach {name value} $header {
        puts $handle "# $name = $value"
    }
    puts $handle $columns
    puts $handle [join $rows \n]
    close $handle
    file rename -force $partial $path
}

proc plotdata::options {arguments names} {
    variable usage
    if {[llength $arguments] % 2} {
        error $usage
    }
    set options [dict create]
    foreach {name value} $arguments {
        if {$name ni $names} {
            error "unknown option $name\n$usage"
        }
        dict set options $name $value
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            error "missing $name\n$usage"
        }
    }
    return $options
}

proc plotdata::main {arguments} {
    variable usage
    set arguments [lassign $arguments kind]
    switch -- $kind {
        spectrum {
            set options [options $arguments {-bits -fs -band -cycles -out}]
            dict with options {
                set data [spectrum ${-bits} ${-fs} ${-band} ${-cycles}]
            }
        }
        sinc2 {
            set options [options $arguments {-run -out}]
            set data [sinc2 [dict get $options -run]]
        }
        ic {
            set options [options $arguments {-report -out}]
            set data [ic [dict get $options -report]]
        }
        default {
            error $usage
        }
    }
    write [dict get $options -out] $data
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plotdata::main $argv} message]} {
        puts stderr "plotdata: $message"
        exit 1
    }
}
