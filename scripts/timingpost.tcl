#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# cpu seconds per clock from what ngspice's rusage wrote for each 32-clock run
proc cpu_per_clock {path clocks} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {Transient analysis time\s*=\s*(\S+)} $text -> seconds] || ![measure::is_number $seconds]} {
        error "no transient analysis time in $path"
    }
    return [expr {$seconds / $clocks}]
}

if {[info script] eq $argv0} {
    if {[catch {
        set folder [measure::run_folder $argv]
        set lines {}
        foreach mode {fast slow} {
            set value [cpu_per_clock [file join $folder cpu_$mode.txt] 32]
            lappend lines "cpu_per_clock_${mode}_s = [format %.4f $value]"
        }
        puts [join $lines \n]
    } message]} {
        puts stderr "timingpost: $message"
        exit 1
    }
}
