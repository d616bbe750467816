#!/usr/bin/env tclsh
# inversion coefficient of every ota device in each mode

proc fail {message} {
    puts stderr "icreport: $message"
    exit 1
}

proc read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# tcl reads nan and inf as doubles
proc finite {text} {
    return [expr {[string is double -strict $text] && ![catch {expr {abs($text) < 1e300}} small] && $small}]
}

proc to_number {text} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3]
    if {[regexp -nocase {^([-+0-9.eE]+?)([fpnumk]?)$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        if {$suffix eq ""} {
            return $mantissa
        }
        return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
    }
    return ""
}

# name = number lines from icfit
proc read_fit {path} {
    set fit [dict create]
    foreach line [read_lines $path] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![finite $value]} {
                fail "value '$value' of $name in $path is not a number"
            }
            dict set fit $name $value
        }
    }
    foreach name {ispec_n_na ispec_p_na} {
        if {![dict exists $fit $name] || [dict get $fit $name] <= 0} {
            fail "$name missing or not positive in $path"
        }
    }
    return $fit
}

# device sizes from the ota subcircuit
proc read_devices {path} {
    set inside 0
    set devices {}
    foreach line [read_lines $path] {
        if {[regexp -nocase {^\.subckt\s+ota\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
        if {!$inside || ![regexp -nocase {^x(m\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_hv_([np])mos\s+(.*)$} $line -> name type rest]} {
            continue
        }
        if {![regexp -nocase {\mw=(\S+)} $rest -> width] || ![regexp -nocase {\ml=(\S+)} $rest -> length]} {
            fail "no w or l for [string toupper $name] in $path"
        }
        set width [to_number $width]
        set length [to_number $length]
        if {$width eq "" || $length eq "" || $width <= 0 || $length <= 0} {
            fail "bad size of [string toupper $name] in $path"
        }
        lappend devices [list [string tolower $name] $type $width $length]
    }
    if {[llength $devices] == 0} {
        fail "no ota devices found in $path"
    }
    return $devices
}

# every id_ line must parse, since a failed probe in the deck writes an empty value
proc read_currents {path} {
    set currents [dict create]
    foreach line [read_lines $path] {
        if {![regexp {^\s*id_} $line]} {
            continue
        }
        if {![regexp {^\s*id_([a-z]+)_(ota\d)_(m\d+)\s*=\s*(\S*)\s*$} $line -> mode ota name value]} {
            fail "garbled line '[string trim $line]' in $path"
        }
        if {$mode ni {fast slow}} {
            fail "unknown mode $mode for $ota $name in $path"
        }
        if {$value eq ""} {
            fail "no value for $ota $name in $mode mode in $path"
        }
        if {![finite $value]} {
            fail "current '$value' of $ota $name in $path is not a number"
        }
        if {[dict exists $currents $mode,$ota,$name]} {
            fail "current of $ota $name in $mode mode given twice in $path"
        }
        dict set currents $mode,$ota,$name $value
    }
    if {[dict size $currents] == 0} {
        fail "no device currents in $path"
    }
    return $currents
}

if {[llength $argv] != 3} {
    fail "usage: icreport.tcl fit_file op_file netlist"
}
lassign $argv fit_path op_path netlist_path
set fit [read_fit $fit_path]
set devices [read_devices $netlist_path]
set currents [read_currents $op_path]

# every ota found must have both modes
set otas {}
foreach key [dict keys $currents] {
    lassign [split $key ,] mode ota
    if {$ota ni $otas} {
        lappend otas $ota
    }
}
set columns {}
foreach ota [lsort $otas] {
    foreach mode {fast slow} {
        lappend columns [list $ota $mode]
    }
}

set header [format "%-6s %-4s %8s %8s" device type w_um l_um]
foreach column $columns {
    append header [format " | %-18s" [join $column]]
}
set lines [list $header]
set units [format "%-6s %-4s %8s %8s" "" "" "" ""]
foreach column $columns {
    append units [format " | %9s %8s" id_ua ic]
}
lappend lines $units

foreach device $devices {
    lassign $device name type width length
    set ispec [expr {1e-9 * [dict get $fit ispec_${type}_na] * $width / $length}]
    set row [format "%-6s %-4s %8.2f %8.2f" $name ${type}mos [expr {$width * 1e6}] [expr {$length * 1e6}]]
    foreach column $columns {
        lassign $column ota mode
        if {![dict exists $currents $mode,$ota,$name]} {
            fail "no current for $ota $name in $mode mode"
        }
        set current [expr {abs([dict get $currents $mode,$ota,$name])}]
        append row [format " | %9.4f %8.3f" [expr {$current * 1e6}] [expr {$current / $ispec}]]
    }
    lappend lines $row
}
puts [join $lines \n]
