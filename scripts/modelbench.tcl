#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sndr.tcl]

# -6 dBFS tones of a prime number of cycles in the record, below a fifth
# of the band so that the 3rd and 5th harmonics fall in band and count
# (fast-scan 401 cycles is 783.2 Hz, slow-scan 103 cycles is 98.2 Hz)
set amplitude 0.5
set modes {
    fast {clocks 1048576 fs 2048000 band 4000 cycles 401}
    slow {clocks 262144 fs 250000 band 500 cycles 103}
}

proc fail {message} {
    puts "model: $message"
    exit 1
}

proc run {arguments} {
    if {[catch {exec [info nameofexecutable] {*}$arguments >@ stdout 2>@ stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[lindex $arguments 0] exited with status [lindex $code 2]"
        }
        error $message
    }
}

proc seconds {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set folder [file normalize $env(SIGNOFF_DIR)]
cd $root

# block benches
set start [clock milliseconds]
if {[catch {run [list scripts/blocks.tcl -out [file join $folder blocks]]} message]} {
    fail "block benches failed: $message"
}
puts "model: block benches took [seconds $start] s"

# a mode that fails prints no figure, and the other mode still runs
set failed {}
dict for {mode setup} $modes {
    dict with setup {}
    set bits [file join $folder $mode.bits]
    file delete $bits

    set start [clock milliseconds]
    if {[catch {run [list scripts/modelrun.tcl \
            -params [file join $folder blocks $mode.params] \
            -work [file join $folder model] \
            -clocks $clocks -seed 1 -noise on \
            -tone $amplitude $cycles -out $bits]} message]} {
        puts "model: $mode-scan model run failed: $message"
        lappend failed $mode
        continue
    }
    puts "model: $mode-scan model run took [seconds $start] s"

    set start [clock milliseconds]
    if {[catch {sndr::from_file $bits $fs $band $cycles $clocks} sndr_db]} {
        puts "model: $mode-scan SNDR failed: $sndr_db"
        lappend failed $mode
        continue
    }
    puts "model: $mode-scan SNDR took [seconds $start] s"
    puts [format "sndr_%s_db = %.2f" $mode $sndr_db]
}

if {[llength $failed]} {
    fail "no SNDR for [join $failed { and }]-scan mode"
}
