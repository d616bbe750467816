package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts blocks.tcl]
source [file join [file dirname $here] scripts modelrun.tcl]
configure {*}$argv

set cases [file join $here cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] blocks_test_[pid]]
file mkdir $work

# a table as ngspice's wrdata writes it, from a list of columns
proc table {name names columns} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts $handle " [join $names {  }]"
    foreach row [lmap index [lsearch -all [lindex $columns 0] *] {
        lmap column $columns {format %.10e [lindex $column $index]}
    }] {
        puts $handle " [join $row {  }]"
    }
    close $handle
    return $path
}

# a dc sweep whose ota needs an input of -offset + x / gain, with the gain below zero apart
proc sweep {name offset low high} {
    set outputs {}
    set inputs {}
    for {set k -10} {$k <= 10} {incr k} {
        set x [expr {0.1 * $k}]
        lappend outputs $x
        lappend inputs [expr {-$offset + ($x < 0 ? $x / $low : $x / $high)}]
    }
    return [blocks::read_table [table $name {v-sweep x1 vin} [list $outputs $outputs $inputs]] v-sweep]
}

# phase-2 steps of 0.5 V, up in the first window and down in the second, each slewing at its
# own rate to within slew tau of its end and then settling with tau; phase 2 runs from 250 ns
# to 480 ns of each 500 ns clock
proc steps {name up down tau} {
    set times {}
    set values {}
    set p2 {}
    set p2e {}
    set level -0.25
    foreach {clock rate} [list 0 $up 1 $down] {
        set start [expr {$clock * 500e-9 + 250e-9}]
        set end [expr {$start + 230e-9}]
        set from $level
        set to [expr {-$level}]
        set delta [expr {abs($to - $from)}]
        set sign [expr {$to > $from ? 1.0 : -1.0}]
        set linear [expr {$rate * $tau}]
        set slewing [expr {$delta / $rate - $tau}]
        for {set i 0} {$i < 5000} {incr i} {
            set t [expr {$clock * 500e-9 + $i * 0.1e-9}]
            if {$t < $start} {
                set x $from
            } elseif {$t - $start < $slewing} {
                set x [expr {$from + $sign * $rate * ($t - $start)}]
            } else {
                set x [expr {$to - $sign * $linear * exp(-($t - $start - $slewing) / $tau)}]
            }
            lappend times $t
            lappend values $x
            lappend p2 [expr {$t >= $start && $t < $end + 2e-9 ? 3.3 : 0.0}]
            lappend p2e [expr {$t >= $start && $t < $end ? 3.3 : 0.0}]
        }
        set level $to
    }
    return [blocks::read_table [table $name {time x1 v(p2) v(p2e)} [list $times $values $p2 $p2e]] time]
}

# a comparator ramp: the input steps by 0.25 mV a clock from -5 mV up and back down, and each
# decision turns d over 5 ns after its rising edge, high above offset + hysteresis / 2 after a
# low decision and above offset - hysteresis / 2 after a high one
proc ramp {name offset hysteresis {glitch -1}} {
    set times {}
    set clock {}
    set data {}
    set inputs {}
    set d 0.0
    set decision 0
    for {set k 0} {$k < 82} {incr k} {
        set vd [expr {$k <= 40 ? -5e-3 + 0.25e-3 * $k : 5e-3 - 0.25e-3 * ($k - 40)}]
        for {set i 0} {$i < 100} {incr i} {
            set t [expr {$k * 100e-9 + $i * 1e-9}]
            lappend times $t
            lappend clock [expr {$i < 2 ? 1.65 * $i : ($i < 50 ? 3.3 : 0.0)}]
            if {$i == 5} {
                set threshold [expr {$decision ? $offset - 0.5 * $hysteresis : $offset + 0.5 * $hysteresis}]
                set decision [expr {$vd > $threshold || $k == $glitch}]
                set d [expr {3.3 * $decision}]
            }
            lappend data $d
            lappend inputs $vd
        }
    }
    return [blocks::read_table [table $name {time v(p1) v(d) vd} [list $times $clock $data $inputs]] time]
}

test read-missing "a missing table fails" -body {
    blocks::read_table [file join $cases no_such_table.txt] time
} -returnCodes error -match glob -result "cannot read table *no_such_table.txt"

test read-garbled "a table with a garbled number fails" -body {
    blocks::read_table [file join $cases blocks_sweep_garbled.txt] v-sweep
} -returnCodes error -match glob -result "non-numeric value '-5.00000x0000e-06' on line 3 of *"

test read-scale "a table of another analysis fails" -body {
    blocks::read_table [file join $cases blocks_sweep_garbled.txt] frequency
} -returnCodes error -match glob -result "first vector of * is v-sweep, not frequency"

test gain-known "the gain table and offset of a known sweep are recovered" -body {
    set gains [blocks::gain_table [sweep known.txt 2e-3 1e5 1e5] x1 vin]
    list [lsort -unique [lmap gain [dict get $gains gains] {format %.1f $gain}]] \
        [format %.6f [dict get $gains offset]] [format %.2f [blocks::gain_db $gains 0]]
} -result {100000.0 0.002000 100.00}

test gain-offset-sign "an ota that needs a positive input for zero output has a negative offset" -body {
    format %.6f [dict get [blocks::gain_table [sweep negative.txt -1.5e-3 1e5 1e5] x1 vin] offset]
} -result -0.001500

test gain-worst-negative "the lower gain at the swing is taken when it lies below zero" -body {
    format %.2f [blocks::gain_db [blocks::gain_table [sweep low_negative.txt 0 1e4 1e5] x1 vin] 0.8]
} -result 80.00

test gain-worst-positive "the lower gain at the swing is taken when it lies above zero" -body {
    format %.2f [blocks::gain_db [blocks::gain_table [sweep low_positive.txt 0 1e5 1e4] x1 vin] 0.8]
} -result 80.00

test gain-fold "a sweep whose output does not rise fails" -body {
    blocks::gain_table [blocks::read_table [file join $cases blocks_sweep_fold.txt] v-sweep] x1 vin
} -returnCodes error -match glob -result "output and input of * do not both rise at point 2"

test slew-known "a step slewing at 10 V/us with 10 ns of settling is 10 V/us" -body {
    # 0.5 V at 10 V/us slews for 40 ns, and 0.1 exp(-t / 10 ns) reaches 0.05 V after ln 2 of tau
    format %.4e [blocks::effective_slew 0.5 [expr {40e-9 + 10e-9 * log(2)}] 10e-9]
} -result 1.0000e+07

test slew-linear "a step that settles as fast as linear settling allows is not slew-limited" -body {
    format %.4e [blocks::effective_slew 0.5 [expr {10e-9 * log(10)}] 10e-9]
} -result 5.0000e+07

test slew-bad "a step that takes no time fails" -body {
    blocks::effective_slew 0.5 0 10e-9
} -returnCodes error -match glob -result "step 0.5 V, time 0 s and time constant * must be positive"

test slew-up-slower "the slower of two steps is taken when the first one is slower" -body {
    set result [blocks::slew [steps up_slower.txt 8e6 12e6 10e-9] x1 10e-9]
    list [format %.2f [expr {[dict get $result slew] / 8e6}]] [format %.3f [dict get $result delta]]
} -result {1.00 0.500}

test slew-down-slower "the slower of two steps is taken when the second one is slower" -body {
    set result [blocks::slew [steps down_slower.txt 12e6 8e6 10e-9] x1 10e-9]
    format %.2f [expr {[dict get $result slew] / 8e6}]
} -result 1.00

test slew-windows "a record with fewer than two phase-2 windows fails" -body {
    set record [steps windows.txt 8e6 12e6 10e-9]
    dict set record columns p2e [lrepeat [llength [blocks::column $record p2e]] 3.3]
    blocks::slew $record x1 10e-9
} -returnCodes error -match glob -result "* holds 0 whole phase-2 windows, fewer than 2"

test noise-known "white and flicker terms of a known density are recovered" -body {
    set frequencies {}
    set densities {}
    for {set k 4} {$k <= 24} {incr k} {
        set f [expr {10 ** ($k / 4.0)}]
        lappend frequencies $f
        lappend densities [expr {sqrt(1e-15 + 3e-11 / $f)}]
    }
    set fit [blocks::noise_fit [blocks::read_table [table noise.txt {frequency inoise_spectrum} [list $frequencies $densities]] frequency]]
    list [format %.4e [dict get $fit white]] [format %.4e [dict get $fit flicker]]
} -result {1.0000e-15 3.0000e-11}

test noise-band "the fit leaves out the frequencies below 10 Hz" -body {
    set frequencies {1 3 10 30 100 300}
    set table [blocks::read_table [table band.txt {frequency inoise_spectrum} [list $frequencies $frequencies]] frequency]
    blocks::column [blocks::band $table 10.0] frequency
} -result {1.0000000000e+01 3.0000000000e+01 1.0000000000e+02 3.0000000000e+02}

test noise-zero "a density of zero fails" -body {
    blocks::noise_fit [blocks::read_table [file join $cases blocks_noise_zero.txt] frequency]
} -returnCodes error -match glob -result "frequency * Hz or density 0.0000000000e+00 in * is not positive"

test thresholds-positive "a comparator offset above zero and its hysteresis are recovered" -body {
    set found [blocks::thresholds [ramp positive.txt 0.15e-3 1.5e-3]]
    lmap key {up down offset hysteresis} {format %.4f [expr {1e3 * [dict get $found $key]}]}
} -result {0.8750 -0.6250 0.1250 1.5000}

test thresholds-negative "a comparator offset below zero is recovered with its sign" -body {
    set found [blocks::thresholds [ramp negative.txt -0.6e-3 0.5e-3]]
    lmap key {up down offset hysteresis} {format %.4f [expr {1e3 * [dict get $found $key]}]}
} -result {-0.3750 -0.8750 -0.6250 0.5000}

test thresholds-twice "a ramp whose decision changes twice fails" -body {
    blocks::thresholds [ramp glitch.txt 0.15e-3 1.5e-3 10]
} -returnCodes error -match glob -result "the ramp up in * changes the decision 3 times, not once"

test measured-known "measured names are read from an ngspice log" -body {
    blocks::measured [read [open [file join $cases blocks_log.txt]]] {tran_end beta gbw}
} -result {tran_end 2.3985e-5 beta 0.830969 gbw 1695060.0}

test measured-failed "a failed measure leaves its name without a value, which fails" -body {
    blocks::measured [read [open [file join $cases blocks_log_failed.txt]]] {tran_end beta gbw}
} -returnCodes error -result "beta is not measured, it reads ''"

test measured-missing "a name the log never measures fails" -body {
    blocks::measured [read [open [file join $cases blocks_log.txt]]] {tran_end beta gbw unit_cap}
} -returnCodes error -result "unit_cap is never measured"

test measured-twice "a name measured twice fails" -body {
    blocks::measured [read [open [file join $cases blocks_log_twice.txt]]] {beta}
} -returnCodes error -result "beta is measured twice"

test failures-found "ngspice's error lines are found in its output" -body {
    blocks::failures [read [open [file join $cases blocks_log_failed.txt]]]
} -result {{meas tran past_x1p find v(x1p) at=2.3e-05 failed!} {Error: measure  past_x1p  find(AT) : out of interval}}

test failures-none "a clean log has no failures" -body {
    blocks::failures [read [open [file join $cases blocks_log.txt]]]
} -result {}

test figure-zero "a figure that rounds to zero has no minus sign" -body {
    list [blocks::figure a -0.0004 3] [blocks::figure b -0.0006 3] [blocks::figure c 12.345 1]
} -result {{a = 0.000} {b = -0.001} {c = 12.3}}

test params-model "a parameter file written for a mode is one the model takes" -body {
    set gains [blocks::gain_table [sweep model_gain.txt 1e-4 1e5 1e5] x1 vin]
    set ota [dict create beta 0.83 gbw 1.5e7 tau 1.28e-8 slew 1.4e7 offset 1e-4 gains $gains \
        white 1.1e-15 flicker 2.9e-11 kelvin 300.15 unit 2.5e-13]
    set path [file join $work fast.params]
    blocks::write_params $path fast $ota [dict replace $ota unit 5e-14] {offset 1e-4 hysteresis 2e-5}
    set params [modelrun::check_params $path]
    exec [info nameofexecutable] [file join [file dirname $here] scripts modelrun.tcl] -params $path \
        -work $work -clocks 64 -seed 1 -noise on -tone 0.5 1 -out [file join $work bits.txt]
    list [dict get $params ota1_points] [format %.4e [dict get $params cs1]] [format %.4e [dict get $params cd2]] \
        [format %.6e [dict get $params period]]
} -result {21.0 1.0000e-12 1.0000e-13 4.882813e-07}

file delete -force $work
cleanupTests
