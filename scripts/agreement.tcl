#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]

namespace eval agreement {
    variable here $::here
    variable vref 1.5
    # x1 and x2 are read this long before each clock edge, where the loop bench reads them too
    variable before 2e-9
    # the first clocks carry the power-up of both integrators, which the model starts past
    variable skip 16
}

# largest difference between the mean judged sinc2 outputs of two runs of the same inputs, % FS
proc agreement::gap {transistor model segments} {
    set count [llength $transistor]
    if {[llength $model] != $count} {
        error "the model gave [llength $model] bits for the transistors' $count"
    }
    set worst 0.0
    foreach one [measure::judge [measure::sinc2 $transistor] $segments] \
            other [measure::judge [measure::sinc2 $model] $segments] {
        set worst [expr {max($worst, 100.0 * abs([dict get $one mean] - [dict get $other mean]))}]
    }
    return $worst
}

proc agreement::at {times values time} {
    set index [lsearch -sorted -increasing -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "no sample around $time s"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    return [expr {$v0 + ($time - $t0) / ($t1 - $t0) * ([lindex $values $index+1] - $v0)}]
}

# one row a clock n: u[n] in FS, the decision v[n] read at the end of phase 1, and x1[n] and x2[n]
# read at the end of the phase 2 before the clock's rising edge
proc agreement::replay_rows {states t_edge period clocks change u_pos u_neg threshold} {
    variable before
    foreach name {time clk x1 x2 xdut.d} {
        set column($name) [measure::column $states $name]
    }
    set times $column(time)
    set rows {}
    for {set n 0} {$n < $clocks} {incr n} {
        set end2 [expr {$t_edge + $n * $period - $before}]
        set end1 [expr {$end2 + 0.5 * $period}]
        if {[at $times $column(clk) $end2] > $threshold || [at $times $column(clk) $end1] < $threshold} {
            error "the clock is not low at $end2 s and high at $end1 s, so clock $n is not where t_edge and period put it"
        }
        set v [expr {[at $times $column(xdut.d) $end1] > $threshold ? 1 : -1}]
        set u [expr {$n < $change ? $u_pos : $u_neg}]
        lappend rows [list $u $v [at $times $column(x1) $end2] [at $times $column(x2) $end2]]
    }
    return $rows
}

# rms of the differences between the model's one-clock predictions and the transistors' next
# states, x1 and x2 apart, in mV; the clocks in left_out are not compared
proc agreement::increment_gap {rows predicted from {left_out {}}} {
    if {[llength $predicted] != [llength $rows]} {
        error "[llength $predicted] predictions for [llength $rows] clocks"
    }
    set sums {0.0 0.0}
    set count 0
    for {set n $from} {$n + 1 < [llength $rows]} {incr n} {
        if {$n in $left_out} {
            continue
        }
        set next [lrange [lindex $rows $n+1] 2 3]
        set guess [lindex $predicted $n]
        if {[llength $guess] != 2} {
            error "prediction '$guess' for clock $n is not x1 and x2"
        }
        set sums [lmap sum $sums want $next got $guess {expr {$sum + ($got - $want) ** 2}}]
        incr count
    }
    if {$count < 1} {
        error "no clock to compare from clock $from"
    }
    return [lmap sum $sums {expr {1e3 * sqrt($sum / $count)}}]
}

proc agreement::read_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    close $handle
    return $lines
}

proc agreement::read_bits {path} {
    set bits [read_lines $path]
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "$path holds '$bit', which is not a bit"
        }
    }
    return $bits
}

proc agreement::read_states {path} {
    set states {}
    foreach line [read_lines $path] {
        if {[llength $line] != 2 || ![measure::is_number [lindex $line 0]] || ![measure::is_number [lindex $line 1]]} {
            error "$path holds '$line', which is not x1 and x2"
        }
        lappend states $line
    }
    return $states
}

proc agreement::write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc agreement::model {arguments} {
    variable here
    exec [info nameofexecutable] [file join $here modelrun.tcl] {*}$arguments >@ stdout 2>@ stderr
}

proc agreement::options {arguments} {
    if {[llength $arguments] != 6 || [lindex $arguments 0] ne "-mode" || [lindex $arguments 2] ne "-run"
            || [lindex $arguments 4] ne "-out" || [lindex $arguments 1] ni {fast slow}} {
        error "usage: agreement.tcl -mode fast|slow -run FOLDER -out FILE"
    }
    return [dict create mode [lindex $arguments 1] run [lindex $arguments 3] out [lindex $arguments 5]]
}

proc agreement::main {arguments} {
    variable here
    variable skip
    set given [options $arguments]
    dict with given {}

    set required {vdd vddd tstop t_pos t_neg u_pos u_neg wait period t_edge}
    set params [measure::read_params [file join $run params.txt] $required]
    foreach name $required {
        set $name [dict get $params $name]
    }

    # the transistors' bits and windows, as the dc figures take them
    set wave [measure::read_wave [file join $run wave.txt]]
    measure::require_span $wave $tstop
    set sampled [measure::bits [measure::column $wave time] [measure::column $wave clkd] \
        [measure::column $wave dout] [expr {$vddd / 2.0}]]
    set times [dict get $sampled times]
    set bits [dict get $sampled bits]
    set segments [measure::dc_segments $times $t_pos $t_neg $wait $u_pos $u_neg]
    set clocks [llength $bits]

    # phase 1 of the clock after the change samples the new input; the output buffer can stamp a
    # bit as it powers up, before the first clock edge, and the model's record keeps that place
    set change [expr {[measure::bit_index $times $t_neg] + 1}]
    set first [measure::bit_index $times $t_edge]

    # block benches of this corner
    set blocks [file join $run blocks]
    exec [info nameofexecutable] [file join $here blocks.tcl] -out $blocks > [file join $run blocks.log] 2>@1
    set model_params [file join $blocks $mode.params]

    # the model on the same inputs, with its noise
    set work [file join $run model]
    set steps [file join $run model_steps.txt]
    write_lines $steps [list "0 $u_pos" "$change $u_neg"]
    set model_bits [file join $run model.bits]
    model [list -params $model_params -work $work -clocks $clocks -seed 1 -noise on -steps $steps -out $model_bits]
    set gap [gap $bits [read_bits $model_bits] $segments]

    # the model replays the transistors' own states and decisions, one clock at a time
    set states [measure::read_wave [file join $run states.txt]]
    set rows [replay_rows $states $t_edge $period [expr {$clocks - $first}] [expr {$change - $first}] \
        $u_pos $u_neg [expr {$vdd / 2.0}]]
    foreach row $rows bit [lrange $bits $first end] {
        if {([lindex $row 1] > 0) != $bit} {
            error "the decisions read from D at the end of phase 1 differ from the bits of DOUT"
        }
    }
    set replay [file join $run replay.txt]
    write_lines $replay [lmap row $rows {join $row " "}]
    set predicted [file join $run replay_model.txt]
    model [list -params $model_params -work $work -clocks [llength $rows] -seed 1 -noise off -replay $replay -out $predicted]
    # the input source moves as phase 1 of the clock before the change opens its switches, so what
    # Cs1 took then is known to neither side
    set moving [expr {$change - $first - 1}]
    lassign [increment_gap $rows [read_states $predicted] $skip [list $moving]] gap_x1 gap_x2

    write_lines $out [list \
        "gap_pct = [format %.4f $gap]" \
        "increment_gap_mv = [format %.4f [expr {max($gap_x1, $gap_x2)}]]" \
        "increment_gap_x1_mv = [format %.4f $gap_x1]" \
        "increment_gap_x2_mv = [format %.4f $gap_x2]"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agreement::main $argv} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
