#!/usr/bin/env tclsh
package require Tcl 8.6
package require math::fourier

namespace eval sndr {
    # 4-term Blackman-Harris, -92 dB sidelobes
    variable terms {0.35875 0.48829 0.14128 0.01168}

    # the periodic window's transform is exactly 7 bins wide, so a coherent
    # tone lies wholly in its bin and three on each side
    variable lobe 3

    # bins next to the tone must agree within this many dB, which a tone
    # 0.05 bin off its stated bin already exceeds
    variable symmetry_db 0.5
}

proc sndr::read_bits {path} {
    if {![file readable $path]} {
        error "cannot read bit file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set samples {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "1"} {
            lappend samples 1.0
        } elseif {$line eq "0"} {
            lappend samples -1.0
        } else {
            error "line $row of $path is '$line', not a bit"
        }
    }
    return $samples
}

proc sndr::is_power_of_two {count} {
    return [expr {$count >= 2 && ($count & ($count - 1)) == 0}]
}

proc sndr::window {count} {
    variable terms
    lassign $terms a0 a1 a2 a3
    set step [expr {2.0 * acos(-1) / $count}]
    set weights {}
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {$step * $n}]
        lappend weights [expr {$a0 - $a1 * cos($angle) + $a2 * cos(2.0 * $angle) - $a3 * cos(3.0 * $angle)}]
    }
    return $weights
}

# power of bins 0 to last of the windowed record
proc sndr::spectrum {samples last} {
    set count [llength $samples]
    set weights [window $count]

    # the window spreads the record's mean over bins 0 to 3, where it would
    # count as noise. Taking off the window-weighted mean first empties bin 0
    # and that spread exactly, and leaves a coherent tone alone.
    set total 0.0
    set weighted 0.0
    foreach weight $weights sample $samples {
        set total [expr {$total + $weight}]
        set weighted [expr {$weighted + $weight * $sample}]
    }
    set mean [expr {$weighted / $total}]

    set windowed {}
    foreach weight $weights sample $samples {
        lappend windowed [expr {$weight * ($sample - $mean)}]
    }
    unset weights

    set power {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 $last] {
        lassign $bin re im
        lappend power [expr {$re * $re + $im * $im}]
    }
    return $power
}

# first and last bin from 1 Hz to the band edge
proc sndr::bins {count fs band} {
    set resolution [expr {double($fs) / $count}]
    set first [expr {max(1, int(ceil(1.0 / $resolution - 1e-9)))}]
    set last [expr {int(floor($band / $resolution + 1e-9))}]
    return [list $first $last]
}

# signal from the tone's lobe, noise and distortion from every other bin
# from 1 Hz to the band edge, harmonics included
proc sndr::measure {samples fs band cycles} {
    variable lobe
    variable symmetry_db

    set count [llength $samples]
    if {![is_power_of_two $count]} {
        error "record of $count samples is not a power of two"
    }
    foreach {name value} [list fs $fs band $band] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name '$value' is not a positive number"
        }
    }
    if {$band >= $fs / 2.0} {
        error "band $band Hz reaches half the sampling rate $fs Hz"
    }
    if {![string is integer -strict $cycles]} {
        error "tone cycles '$cycles' are not a whole number"
    }

    lassign [bins $count $fs $band] first last
    if {$cycles - $lobe < $first || $cycles + $lobe > $last} {
        error "tone at bin $cycles leaves bins $first to $last of a $count-sample record"
    }

    set power [spectrum $samples $last]

    set peak $first
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {[lindex $power $bin] > [lindex $power $peak]} {
            set peak $bin
        }
    }
    if {$peak != $cycles} {
        error "largest in-band bin is $peak, not the tone's bin $cycles"
    }
    set below [lindex $power [expr {$cycles - 1}]]
    set above [lindex $power [expr {$cycles + 1}]]
    if {$below <= 0 || $above <= 0 || abs(10.0 * log10($above / $below)) > $symmetry_db} {
        error "tone at bin $cycles is not coherent, its neighbours differ by more than $symmetry_db dB"
    }

    set signal 0.0
    set noise 0.0
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {abs($bin - $cycles) <= $lobe} {
            set signal [expr {$signal + [lindex $power $bin]}]
        } else {
            set noise [expr {$noise + [lindex $power $bin]}]
        }
    }
    if {$noise <= 0} {
        error "no noise in bins $first to $last"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $noise)}] \
        first $first last $last signal $signal noise $noise]
}

# points, when given, is the count the record must hold
proc sndr::from_file {path fs band cycles {points {}}} {
    set samples [read_bits $path]
    if {$points ne "" && [llength $samples] != $points} {
        error "$path holds [llength $samples] bits, expected $points"
    }
    return [dict get [measure $samples $fs $band $cycles] sndr_db]
}

proc sndr::main {arguments} {
    set usage "usage: sndr.tcl -bits FILE -fs HZ -band HZ -cycles K ?-points N?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    set options [dict create -points {}]
    foreach {name value} $arguments {
        if {$name ni {-bits -fs -band -cycles -points}} {
            error "unknown option $name\n$usage"
        }
        dict set options $name $value
    }
    foreach name {-bits -fs -band -cycles} {
        if {![dict exists $options $name]} {
            error "missing $name\n$usage"
        }
    }
    dict with options {
        set result [from_file ${-bits} ${-fs} ${-band} ${-cycles} ${-points}]
    }
    puts [format "sndr_db = %.3f" $result]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sndr::main $argv} message]} {
        puts stderr "sndr: $message"
        exit 1
    }
}
