#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval modelrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/dsm_model.sv model/dsm_run.sv}
    variable scalars {
        vref period nonoverlap temperature cs1 ci1 cs2 cd2 ci2 comparator_offset comparator_hysteresis
        ota1_beta ota1_tau ota1_slew ota1_offset ota1_white ota1_flicker ota1_points
        ota2_beta ota2_tau ota2_slew ota2_offset ota2_white ota2_flicker ota2_points
    }
    variable usage "usage: tclsh scripts/modelrun.tcl -params FILE -work DIR -clocks N -seed S -noise on|off\
        (-tone AMP CYCLES | -steps FILE | -replay FILE) -out FILE"
}

proc modelrun::options {arguments} {
    variable usage
    set options [dict create]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -params - -work - -clocks - -seed - -noise - -steps - -replay - -out {
                set count 1
            }
            -tone {
                set count 2
            }
            default {
                error "unknown option '$option'; $usage"
            }
        }
        if {[dict exists $options $option]} {
            error "$option given twice"
        }
        if {[llength $arguments] < $count} {
            error "$option needs $count value(s)"
        }
        dict set options $option [lrange $arguments 0 $count-1]
        set arguments [lrange $arguments $count end]
    }
    foreach option {-params -work -clocks -seed -noise -out} {
        if {![dict exists $options $option]} {
            error "$option is missing; $usage"
        }
        dict set options $option [lindex [dict get $options $option] 0]
    }
    set inputs [lmap option {-tone -steps -replay} {expr {[dict exists $options $option] ? $option : [continue]}}]
    if {[llength $inputs] != 1} {
        error "give exactly one of -tone, -steps and -replay; $usage"
    }
    dict set options input [lindex $inputs 0]

    set clocks [dict get $options -clocks]
    if {![string is integer -strict $clocks] || $clocks < 1 || $clocks > 1 << 28} {
        error "-clocks must be a whole number from 1 to [expr {1 << 28}], not '$clocks'"
    }
    set seed [dict get $options -seed]
    if {![string is integer -strict $seed] || $seed < -(1 << 31) || $seed >= 1 << 31} {
        error "-seed must be a 32-bit whole number, not '$seed'"
    }
    if {[dict get $options -noise] ni {on off}} {
        error "-noise must be on or off, not '[dict get $options -noise]'"
    }
    if {[dict exists $options -tone]} {
        foreach value [dict get $options -tone] {
            if {![measure::is_number $value]} {
                error "-tone takes an amplitude and a cycle count, not '[dict get $options -tone]'"
            }
        }
    }
    if {[dict exists $options -replay] && [dict get $options -noise] eq "on"} {
        error "-replay runs with its noise off, so it takes -noise off"
    }
    return $options
}

# the model reads the file itself; this check names what is wrong before the simulator starts
proc modelrun::check_params {path} {
    variable scalars
    set params [measure::read_params $path $scalars]
    set known $scalars
    foreach ota {ota1 ota2} {
        set points [dict get $params ${ota}_points]
        if {$points != int($points) || $points < 2 || $points > 256} {
            error "${ota}_points in $path must be a whole number from 2 to 256"
        }
        set table {}
        for {set index 0} {$index < int($points)} {incr index} {
            lappend table ${ota}_swing_$index ${ota}_gain_$index
        }
        measure::read_params $path $table
        lappend known {*}$table
    }
    foreach name [dict keys $params] {
        if {$name ni $known} {
            error "unknown parameter $name in $path"
        }
    }
    return $params
}

proc modelrun::lines {path} {
    if {![file readable $path]} {
        error "cannot read input file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] ne ""} {
            lappend result $row [string trim $line]
        }
    }
    return $result
}

# "CLOCK U" a line, clocks rising from 0 and below the run's length
proc modelrun::read_steps {path clocks} {
    set result {}
    set last -1
    foreach {row line} [lines $path] {
        if {[catch {llength $line} count] || $count != 2} {
            error "line $row of $path is not 'CLOCK U'"
        }
        lassign $line clock value
        if {![string is integer -strict $clock] || ![measure::is_number $value]} {
            error "line $row of $path is not 'CLOCK U'"
        }
        if {$last < 0 && $clock != 0} {
            error "the first line of $path is clock $clock, not clock 0"
        }
        if {$clock <= $last} {
            error "clock $clock on line $row of $path does not follow clock $last"
        }
        if {$clock >= $clocks} {
            error "clock $clock on line $row of $path lies beyond the run's $clocks clocks"
        }
        lappend result "$clock [expr {double($value)}]"
        set last $clock
    }
    if {![llength $result]} {
        error "$path holds no steps"
    }
    return [join $result \n]
}

# "u v x1 x2" a line, one line a clock, v of +1 or -1
proc modelrun::read_replay {path clocks} {
    set result {}
    foreach {row line} [lines $path] {
        if {[catch {llength $line} count] || $count != 4} {
            error "line $row of $path is not 'u v x1 x2'"
        }
        foreach value $line {
            if {![measure::is_number $value]} {
                error "line $row of $path is not 'u v x1 x2'"
            }
        }
        lassign $line input decision x1 x2
        if {$decision != 1 && $decision != -1} {
            error "decision $decision on line $row of $path is neither +1 nor -1"
        }
        lappend result [format "%.17g %d %.17g %.17g" $input [expr {int($decision)}] $x1 $x2]
    }
    if {[llength $result] != $clocks} {
        error "$path holds [llength $result] clocks, not $clocks"
    }
    return [join $result \n]
}

# the compiled model is kept in the work folder and rebuilt only when a source is newer; it is
# compiled under a name of its own and renamed, so runs that share the folder never see half of it
proc modelrun::compile {work} {
    variable root
    variable sources
    set target [file join $work dsm_model.vvp]
    set paths [lmap source $sources {file join $root $source}]
    if {[file exists $target]} {
        set fresh 1
        foreach path $paths {
            if {[file mtime $path] > [file mtime $target]} {
                set fresh 0
            }
        }
        if {$fresh} {
            return $target
        }
    }
    set partial $target.[pid]
    if {[catch {exec iverilog -g2012 -o $partial {*}$paths 2>@1} message]} {
        file delete $partial
        error "iverilog failed: $message"
    }
    file rename -force $partial $target
    return $target
}

proc modelrun::check_output {path kind clocks} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows [split [string trimright $text \n] \n]
    if {[llength $rows] != $clocks} {
        error "the model wrote [llength $rows] lines, not $clocks"
    }
    set row 0
    foreach line $rows {
        incr row
        if {$kind eq "bits"} {
            if {$line ne "0" && $line ne "1"} {
                error "line $row of the model's output is not a bit: '$line'"
            }
        } elseif {[llength $line] != 2 || ![measure::is_number [lindex $line 0]] || ![measure::is_number [lindex $line 1]]} {
            error "line $row of the model's output is not 'x1 x2': '$line'"
        }
    }
}

proc modelrun::main {arguments} {
    set options [options $arguments]
    set work [file normalize [dict get $options -work]]
    set out [file normalize [dict get $options -out]]
    set clocks [dict get $options -clocks]
    set params [file normalize [dict get $options -params]]
    file delete $out
    check_params $params
    file mkdir $work

    set plusargs [list +params=$params +seed=[dict get $options -seed] \
        +noise=[expr {[dict get $options -noise] eq "on"}] +clocks=$clocks]
    set input {}
    switch -- [dict get $options input] {
        -tone {
            lassign [dict get $options -tone] amplitude cycles
            lappend plusargs +tone=$amplitude +cycles=$cycles
            set kind bits
        }
        -steps {
            set text [read_steps [lindex [dict get $options -steps] 0] $clocks]
            set kind bits
            set input [file join $work steps.[pid].txt]
            lappend plusargs +steps=$input
        }
        -replay {
            set text [read_replay [lindex [dict get $options -replay] 0] $clocks]
            set kind states
            set input [file join $work replay.[pid].txt]
            lappend plusargs +replay=$input
        }
    }
    if {$input ne ""} {
        set handle [open $input w]
        puts $handle $text
        close $handle
    }

    set program [compile $work]
    set partial $out.[pid]
    set status [catch {exec vvp -n $program {*}$plusargs +out=$partial 2>@1} message]
    if {$input ne ""} {
        file delete $input
    }
    if {$status || [regexp -nocase {fatal|error} $message]} {
        file delete $partial
        error "the model failed: $message"
    }
    if {[catch {check_output $partial $kind $clocks} problem]} {
        file delete $partial
        error $problem
    }
    file rename -force $partial $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelrun::main $argv} message]} {
        puts stderr "modelrun: $message"
        exit 1
    }
}
