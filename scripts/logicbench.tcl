#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval logic {
    variable testbenches {
        failures {sources {model/dsm_model.sv benches/sinc3_tb.sv} top sinc3_tb}
        reset_unknowns {sources {benches/sinc3_reset_tb.sv} top sinc3_reset_tb}
    }
}

# the one "name = count" line of a testbench log
proc logic::count {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (.*)$} [string trim $line] -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "no '$name = N' line"
    }
    if {[llength $found] > 1} {
        error "'$name' printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is digit -strict $value]} {
        error "'$name = $value' is not a count"
    }
    return [scan $value %d]
}

proc logic::simulate {folder name params {design rtl/sinc3.sv}} {
    variable testbenches
    set setup [dict get $testbenches $name]
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete $image $log
    exec iverilog -g2012 -s [dict get $setup top] -o $image $design {*}[dict get $setup sources] 2>@ stderr
    set arguments [list vvp -n $image]
    if {$params ne ""} {
        lappend arguments +params=$params +seed=1 +noise=1
    }
    if {[catch {exec {*}$arguments > $log 2>@ stderr} message]} {
        error "vvp of $name failed: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return [count $text $name]
}

proc logic::main {} {
    global env root
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
    cd $root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }

    # the model's parameters from the block benches at this corner; a part that fails prints
    # no figure, and the other part still runs
    set failed 0
    if {[catch {exec [info nameofexecutable] scripts/blocks.tcl -out [file join $folder blocks] >@ stdout 2>@ stderr} message]} {
        puts "logic: block benches failed: $message"
        set failed 1
    } elseif {[catch {simulate $folder failures [file join $folder blocks fast.params]} failures]} {
        puts "logic: $failures"
        set failed 1
    } else {
        puts "failures = $failures"
    }
    if {[catch {simulate $folder reset_unknowns ""} unknowns]} {
        puts "logic: $unknowns"
        set failed 1
    } else {
        puts "reset_unknowns = $unknowns"
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main failed]} {
        puts "logic: $failed"
        exit 1
    }
    exit $failed
}
