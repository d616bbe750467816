package require Tcl 8.6
package provide spicedeck 1.0

namespace eval spicedeck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc spicedeck::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# project files named by $ROOT are read in, since ngspice knows no such variable
proc spicedeck::inline {path {parents {}}} {
    variable root
    if {$path in $parents} {
        error "$path includes itself"
    }
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string map [list {$ROOT} $root {${ROOT}} $root] $line]
        if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> name] && [string first $root $name] == 0} {
            lappend lines "* $line"
            lappend lines {*}[inline $name [list {*}$parents $path]]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# the bench's title line, then the corner's header and the cells from the sign-off, then the bench
proc spicedeck::compose {bench header netlist} {
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set lines [inline $bench]
    return [join [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\"" {*}[lrange $lines 1 end]] \n]
}

# the corner and cells of the sign-off's command environment
proc spicedeck::environment {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set: run this through the sign-off's command bench"
        }
    }
    return [dict create header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
        folder $env(SIGNOFF_DIR) temp $env(SIGNOFF_TEMP) \
        seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]]
}

# lines of an ngspice log that make its results worthless
proc spicedeck::faults {text temp} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|timestep too small|simulation\(s\) aborted|IC on non-existent node|failed!?\s*$} $line]} {
            lappend found [string trim $line]
        }
    }
    set temperatures [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {![llength $temperatures]} {
        lappend found "no analysis ran"
    }
    foreach {match used} $temperatures {
        if {abs($used - $temp) > 0.01} {
            lappend found "analysis at $used C, not at the corner's $temp C"
        }
    }
    return $found
}

# runs ngspice on the deck in folder and returns its log, which echo copies to standard output;
# a fault in the log is an error
proc spicedeck::run {deck folder name temp {echo 1}} {
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $path w]
    puts $handle $deck
    close $handle

    # ngspice writes its files where it runs
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here

    set text [read_text $log]
    if {$echo} {
        puts -nonewline $text
        flush stdout
    }
    if {$status} {
        error "ngspice on $path ended with: [lindex [split $message \n] 0]"
    }
    set found [faults $text $temp]
    if {[llength $found]} {
        error "ngspice on $path: [lindex $found 0]"
    }
    return $text
}
