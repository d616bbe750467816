#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vref 1.5
    # phase 2 settles from the rise of p2 to the fall of p2e, so the benches' 8 ns gap and 3 ns
    # early phase are taken off the half period
    variable nonoverlap 11e-9
    # clocks is the length of the ota decks' settling transient; at ff_hot six clocks left the
    # common modes within 4 mV of a 32-clock settle and moved no figure by 1%
    variable modes {
        fast {fast 1 period 488.28125e-9 fsingle 100e3 fwhite 1e6 clocks 6}
        slow {fast 0 period 4e-6 fsingle 10e3 fwhite 100e3 clocks 6}
    }
    # comparator ramps: the coarse one spans the mismatch of the input pair, the fine one
    # straddles both coarse thresholds
    variable coarse_span 0.06
    variable fine_margin 0.002
    variable ramp_clocks 60
}

# wrdata output with wr_singlescale and wr_vecnames set, scale first
proc blocks::read_table {path scale} {
    if {![file readable $path]} {
        error "cannot read table $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set names {}
    set row 0
    foreach line $lines {
        incr row
        if {[string trim $line] ne ""} {
            set names $line
            break
        }
    }
    if {[catch {llength $names} count] || $count < 2} {
        error "no line of vector names in $path"
    }
    set canonical {}
    foreach name $names {
        if {[measure::is_number $name]} {
            error "first line of $path holds numbers, not vector names"
        }
        lappend canonical [measure::canonical $name]
    }
    if {[lindex $canonical 0] ne $scale} {
        error "first vector of $path is [lindex $names 0], not $scale"
    }

    set data [lrepeat $count {}]
    foreach line [lrange $lines $row end] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != $count} {
            error "line $row of $path does not hold $count numbers"
        }
        set column 0
        foreach value $line {
            if {![measure::is_number $value]} {
                error "non-numeric value '$value' on line $row of $path"
            }
            lset data $column end+1 $value
            incr column
        }
    }
    if {[llength [lindex $data 0]] < 2} {
        error "fewer than two rows in $path"
    }
    set table [dict create file $path]
    foreach name $canonical values $data {
        dict set table columns $name $values
    }
    return $table
}

proc blocks::column {table name} {
    set key [measure::canonical $name]
    if {![dict exists $table columns $key]} {
        error "no column $name in [dict get $table file]"
    }
    return [dict get $table columns $key]
}

# linear interpolation at x over an increasing list
proc blocks::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs $last]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs $last]"
    }
    set index [lsearch -sorted -increasing -real -bisect $xs $x]
    if {$index >= $last} {
        return [lindex $ys $last]
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# times at which a signal crosses level in one direction
proc blocks::crossings {times values level direction} {
    set result {}
    set before [lindex $values 0]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set after [lindex $values $i]
        if {($direction eq "rise" && $before < $level && $after >= $level) ||
            ($direction eq "fall" && $before > $level && $after <= $level)} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            lappend result [expr {$t0 + ($level - $before) * ($t1 - $t0) / ($after - $before)}]
        }
        set before $after
    }
    return $result
}

# phase-2 windows from the rise of p2 to the fall of p2e, each through half their swing
proc blocks::phase2_windows {table} {
    set times [column $table time]
    set p2 [column $table p2]
    set p2e [column $table p2e]
    set level [expr {[tcl::mathfunc::max {*}$p2] / 2.0}]
    if {$level <= 0} {
        error "phase 2 never rises in [dict get $table file]"
    }
    set windows {}
    foreach start [crossings $times $p2 $level rise] {
        foreach end [crossings $times $p2e $level fall] {
            if {$end > $start} {
                lappend windows [list $start $end]
                break
            }
        }
    }
    return $windows
}

# the slew rate that makes a step of delta, slewing first and then settling with time constant
# tau, reach 10% of delta from its end at time t10: the error of such a step is
# y exp(delta / y - 1) exp(-t / tau) with y = slew * tau, falling in y up to y = delta
proc blocks::effective_slew {delta t10 tau} {
    if {$delta <= 0 || $t10 <= 0 || $tau <= 0} {
        error "step $delta V, time $t10 s and time constant $tau s must be positive"
    }
    set target [expr {0.1 * $delta}]
    if {$delta * exp(-$t10 / $tau) >= $target} {
        return [expr {$delta / $tau}]
    }
    set low [expr {1e-9 * $delta}]
    set high $delta
    for {set i 0} {$i < 200} {incr i} {
        set y [expr {0.5 * ($low + $high)}]
        set error [expr {$y * exp(min($delta / $y - 1.0 - $t10 / $tau, 700.0))}]
        if {$error > $target} {
            set low $y
        } else {
            set high $y
        }
    }
    return [expr {0.5 * ($low + $high) / $tau}]
}

# one phase-2 step: its size, the time from the window's start until the output is first
# within 10% of the step from its end value, and the slew rate that time implies
proc blocks::step {table name window tau} {
    lassign $window start end
    set times [column $table time]
    set values [column $table $name]
    set from [interpolate $times $values $start]
    set to [interpolate $times $values $end]
    set delta [expr {abs($to - $from)}]
    if {$delta == 0} {
        error "no step in the phase 2 from $start s in [dict get $table file]"
    }
    set sign [expr {$to > $from ? 1.0 : -1.0}]
    set level [expr {$to - $sign * 0.1 * $delta}]
    set first [lsearch -sorted -increasing -real -bisect $times $start]
    set reached {}
    for {set i [expr {max($first, 0)}]} {$i + 1 < [llength $times]} {incr i} {
        set t1 [lindex $times $i+1]
        if {$t1 > $end} {
            break
        }
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        if {$sign * ($v1 - $level) >= 0 && $sign * ($v0 - $level) < 0} {
            set t0 [lindex $times $i]
            set reached [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            break
        }
    }
    if {$reached eq ""} {
        error "the phase 2 from $start s in [dict get $table file] never comes within 10% of its step"
    }
    set t10 [expr {max($reached - $start, 0.0)}]
    return [dict create delta $delta t10 $t10 slew [effective_slew $delta $t10 $tau]]
}

# the last two phase-2 steps, which run in opposite directions; the slower sets the slew rate
proc blocks::slew {table name tau} {
    set windows [phase2_windows $table]
    if {[llength $windows] < 2} {
        error "[dict get $table file] holds [llength $windows] whole phase-2 windows, fewer than 2"
    }
    set steps {}
    foreach window [lrange $windows end-1 end] {
        lappend steps [step $table $name $window $tau]
    }
    set slowest [lindex $steps 0]
    foreach step $steps {
        if {[dict get $step slew] < [dict get $slowest slew]} {
            set slowest $step
        }
    }
    return $slowest
}

# gain against output from a dc sweep of output and ota input differentials, by central
# differences, and the input-referred offset that drives the integrator as an input would: the
# ota needs an input of -offset for zero output
proc blocks::gain_table {table output input} {
    set outputs [column $table $output]
    set inputs [column $table $input]
    set count [llength $outputs]
    if {$count < 3} {
        error "[dict get $table file] holds $count sweep points, fewer than 3"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $outputs $i] <= [lindex $outputs $i-1] || [lindex $inputs $i] <= [lindex $inputs $i-1]} {
            error "output and input of [dict get $table file] do not both rise at point $i"
        }
    }
    set swings {}
    set gains {}
    for {set i 0} {$i < $count} {incr i} {
        set low [expr {max($i - 1, 0)}]
        set high [expr {min($i + 1, $count - 1)}]
        lappend swings [lindex $outputs $i]
        lappend gains [expr {([lindex $outputs $high] - [lindex $outputs $low]) /
            ([lindex $inputs $high] - [lindex $inputs $low])}]
    }
    set offset [expr {-[interpolate $outputs $inputs 0.0]}]
    return [dict create swings $swings gains $gains offset $offset]
}

# gain in dB at a swing, and the lower of the two at plus and minus a swing
proc blocks::gain_db {gains swing} {
    set swings [dict get $gains swings]
    set values [dict get $gains gains]
    if {$swing == 0} {
        return [expr {20 * log10([interpolate $swings $values 0.0])}]
    }
    set low [expr {min([interpolate $swings $values $swing], [interpolate $swings $values -$swing])}]
    return [expr {20 * log10($low)}]
}

# least-squares fit of a noise density to white + flicker / f in relative terms, so that every
# frequency counts alike; density in V/rtHz, white in V^2/Hz, flicker in V^2
proc blocks::noise_fit {table} {
    set frequencies [column $table frequency]
    set densities [column $table inoise_spectrum]
    set aa 0.0
    set ab 0.0
    set bb 0.0
    set ay 0.0
    set by 0.0
    foreach frequency $frequencies density $densities {
        if {$frequency <= 0 || $density <= 0} {
            error "frequency $frequency Hz or density $density in [dict get $table file] is not positive"
        }
        set spectrum [expr {$density * $density}]
        set a [expr {1.0 / $spectrum}]
        set b [expr {1.0 / ($frequency * $spectrum)}]
        set aa [expr {$aa + $a * $a}]
        set ab [expr {$ab + $a * $b}]
        set bb [expr {$bb + $b * $b}]
        set ay [expr {$ay + $a}]
        set by [expr {$by + $b}]
    }
    set determinant [expr {$aa * $bb - $ab * $ab}]
    if {$determinant <= 1e-12 * $aa * $bb} {
        error "the frequencies of [dict get $table file] cannot separate white and flicker noise"
    }
    set white [expr {($ay * $bb - $by * $ab) / $determinant}]
    set flicker [expr {($aa * $by - $ab * $ay) / $determinant}]
    if {$white <= 0 || $flicker < 0} {
        error "the noise of [dict get $table file] fits no positive white and flicker terms"
    }
    return [dict create white $white flicker $flicker]
}

# comparator thresholds from a ramp up and back down: each decision is read on d at the next
# rising edge of the clock, and each threshold lies halfway between the inputs of the last
# decision before the change and the first after it
proc blocks::thresholds {table} {
    set times [column $table time]
    set clock [column $table p1]
    set level [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]
    set sampled [measure::bits $times $clock [column $table d] $level]
    set edges [dict get $sampled times]
    set bits [dict get $sampled bits]
    set inputs {}
    foreach edge $edges {
        lappend inputs [interpolate $times [column $table vd] $edge]
    }
    if {[llength $edges] < 6} {
        error "[dict get $table file] holds [llength $edges] clock edges, too few for a ramp"
    }

    # decision of edge k is the bit sampled at edge k + 1
    set peak 0
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        if {[lindex $inputs $k] > [lindex $inputs $peak]} {
            set peak $k
        }
    }
    set result {}
    foreach {name first last want} [list up 0 $peak 1 down $peak [expr {[llength $edges] - 2}] 0] {
        set changes {}
        for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
            if {[lindex $bits $k+1] != [lindex $bits $k]} {
                lappend changes $k
            }
        }
        if {[llength $changes] != 1} {
            error "the ramp $name in [dict get $table file] changes the decision [llength $changes] times, not once"
        }
        set k [lindex $changes 0]
        if {[lindex $bits $k+1] != $want} {
            error "the ramp $name in [dict get $table file] turns the decision to [lindex $bits $k+1]"
        }
        dict set result $name [expr {0.5 * ([lindex $inputs $k-1] + [lindex $inputs $k])}]
    }
    dict set result offset [expr {0.5 * ([dict get $result up] + [dict get $result down])}]
    dict set result hysteresis [expr {[dict get $result up] - [dict get $result down]}]
    return $result
}

# "measured NAME VALUE" lines of a log, each name once and a number
proc blocks::measured {log names} {
    set values [dict create]
    foreach line [split $log \n] {
        if {![regexp {^measured\s+(\S+)\s*(.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$name is measured twice"
        }
        if {![measure::is_number [string trim $value]]} {
            error "$name is not measured, it reads '[string trim $value]'"
        }
        dict set values $name [expr {double([string trim $value])}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$name is never measured"
        }
    }
    return $values
}

# ngspice reports a failed analysis or measure in its output but still exits with 0
proc blocks::failures {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|error:|timestep too small|failed!|no such vector|not available|simulation interrupted|doanalyses|singular matrix} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc blocks::deck {bench params path} {
    variable root
    global env
    set handle [open [file join $root benches $bench.sp] r]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set deck [list [lindex $lines 0] \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\""]
    foreach {name value} $params {
        lappend deck ".param $name=$value"
    }
    lappend deck [string map [list \$ROOT $root] [join [lrange $lines 1 end] \n]]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
}

# one ngspice run in the run folder, its output passed on; the run's files carry its name
proc blocks::simulate {dir name bench params expected} {
    blocks::deck $bench $params [file join $dir $name.sp]
    set here [pwd]
    cd $dir
    set start [clock milliseconds]
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    set handle [open [file join $dir $name.log] r]
    set log [read $handle]
    close $handle
    puts $log
    puts "blocks: $name ran for $seconds s"
    if {$status} {
        error "$name: ngspice failed: $message"
    }
    set found [failures $log]
    if {[llength $found]} {
        error "$name: [lindex $found 0]"
    }
    return [measured $log $expected]
}

proc blocks::require_span {what values end} {
    if {[dict get $values tran_end] < $end * (1.0 - 1e-5)} {
        error "$what: the transient stopped at [dict get $values tran_end] s, before $end s"
    }
}

# one ota in its network: gain table and offset from the dc sweep, feedback factor and
# gain-bandwidth product from the ac, time constant from both, slew rate from the last two
# phase-2 steps, and the fitted noise
proc blocks::ota {dir ota mode settings} {
    set name ${ota}_$mode
    set files [list ${ota}_tran.txt ${ota}_sweep.txt ${ota}_noise.txt]
    foreach file $files {
        file delete [file join $dir $file]
    }
    set values [simulate $dir $name blocks_$ota $settings {
        tran_end settled_out_cm settled_sum_cm drift_out_cm held_out_cm_offset held_sum_cm_offset
        kelvin beta gbw unit_cap}]
    foreach file $files {
        file rename -force [file join $dir $file] [file join $dir ${name}_[string range $file 5 end]]
    }

    set period [dict get $settings period]
    require_span $name $values [expr {[dict get $settings clocks] * $period - 15e-9}]
    foreach check {drift_out_cm held_out_cm_offset held_sum_cm_offset} {
        if {abs([dict get $values $check]) > 5e-3} {
            error "$name: $check is [dict get $values $check] V, more than 5 mV, so the common modes are not settled"
        }
    }

    set output [string map {ota x} $ota]
    set beta [dict get $values beta]
    set gbw [dict get $values gbw]
    set tau [expr {1.0 / (2.0 * acos(-1) * $beta * $gbw)}]
    set step [slew [read_table [file join $dir ${name}_tran.txt] time] $output $tau]
    set gains [gain_table [read_table [file join $dir ${name}_sweep.txt] v-sweep] $output vin]
    set noise [noise_fit [band [read_table [file join $dir ${name}_noise.txt] frequency] 10.0]]
    return [dict create beta $beta gbw $gbw tau $tau slew [dict get $step slew] \
        offset [dict get $gains offset] gains $gains white [dict get $noise white] \
        flicker [dict get $noise flicker] kelvin [dict get $values kelvin] unit [dict get $values unit_cap]]
}

# rows of a noise table at or above a frequency: below about 10 Hz the input-referred density
# rises faster than 1/f, which the white and flicker terms cannot describe
proc blocks::band {table from} {
    set keep {}
    set index 0
    foreach frequency [column $table frequency] {
        if {$frequency >= $from} {
            lappend keep $index
        }
        incr index
    }
    if {[llength $keep] < 3} {
        error "[dict get $table file] holds [llength $keep] frequencies from $from Hz, fewer than 3"
    }
    set result [dict create file [dict get $table file]]
    dict for {name values} [dict get $table columns] {
        set kept {}
        foreach index $keep {
            lappend kept [lindex $values $index]
        }
        dict set result columns $name $kept
    }
    return $result
}

# comparator thresholds: a coarse ramp over the mismatch range, then a fine one around both
# coarse thresholds
proc blocks::comparator {dir mode settings} {
    variable coarse_span
    variable fine_margin
    variable ramp_clocks
    set base [list fast [dict get $settings fast] period [dict get $settings period]]
    set found {}
    foreach {pass low high clocks} [list coarse -$coarse_span $coarse_span [expr {$ramp_clocks / 2}] fine {} {} $ramp_clocks] {
        if {$pass eq "fine"} {
            set low [expr {min([dict get $found up], [dict get $found down]) - $fine_margin}]
            set high [expr {max([dict get $found up], [dict get $found down]) + $fine_margin}]
        }
        set name cmp_${mode}_$pass
        file delete [file join $dir cmp_ramp.txt]
        set values [simulate $dir $name blocks_cmp [concat $base [list low $low high $high clocks $clocks]] tran_end]
        require_span $name $values [expr {(2 * $clocks + 0.5) * [dict get $settings period]}]
        file rename -force [file join $dir cmp_ramp.txt] [file join $dir ${name}.txt]
        set found [thresholds [read_table [file join $dir ${name}.txt] time]]
    }
    return $found
}

# the model's parameters for one mode, one "name = value" a line in SI units
proc blocks::write_params {path mode ota1 ota2 comparator} {
    variable vref
    variable nonoverlap
    variable modes
    set unit1 [dict get $ota1 unit]
    set unit2 [dict get $ota2 unit]
    set lines [list \
        "vref = $vref" \
        "period = [dict get $modes $mode period]" \
        "nonoverlap = $nonoverlap" \
        "temperature = [dict get $ota1 kelvin]" \
        "cs1 = [expr {4 * $unit1}]" \
        "ci1 = [expr {20 * $unit1}]" \
        "cs2 = [expr {5 * $unit2}]" \
        "cd2 = [expr {2 * $unit2}]" \
        "ci2 = [expr {25 * $unit2}]"]
    foreach {ota values} [list ota1 $ota1 ota2 $ota2] {
        foreach key {beta tau slew offset white flicker} {
            lappend lines "${ota}_$key = [dict get $values $key]"
        }
        set swings [dict get $values gains swings]
        lappend lines "${ota}_points = [llength $swings]"
        set index 0
        foreach swing $swings gain [dict get $values gains gains] {
            lappend lines "${ota}_swing_$index = $swing" "${ota}_gain_$index = $gain"
            incr index
        }
    }
    lappend lines "comparator_offset = [dict get $comparator offset]" \
        "comparator_hysteresis = [dict get $comparator hysteresis]"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# "name = value" with a fixed number of decimals, and no minus sign on a value that rounds to zero
proc blocks::figure {name value decimals} {
    set text [format "%.${decimals}f" $value]
    if {[string trimleft $text -0.] eq ""} {
        set text [string trimleft $text -]
    }
    return "$name = $text"
}

proc blocks::figures {mode ota1 ota2 comparator} {
    set lines {}
    foreach {ota values} [list ota1 $ota1 ota2 $ota2] {
        set gains [dict get $values gains]
        lappend lines \
            [figure ${ota}_gbw_${mode}_mhz [expr {1e-6 * [dict get $values gbw]}] 4] \
            [figure ${ota}_tau_${mode}_ns [expr {1e9 * [dict get $values tau]}] 3] \
            [figure ${ota}_slew_${mode}_vus [expr {1e-6 * [dict get $values slew]}] 4] \
            [figure ${ota}_offset_${mode}_uv [expr {1e6 * [dict get $values offset]}] 3] \
            [figure ${ota}_gain_${mode}_db [gain_db $gains 0] 2] \
            [figure ${ota}_gain_swing_${mode}_db [gain_db $gains 0.8] 2] \
            [figure ${ota}_white_${mode}_nvrthz [expr {1e9 * sqrt([dict get $values white])}] 2] \
            [figure ${ota}_corner_${mode}_khz [expr {1e-3 * [dict get $values flicker] / [dict get $values white]}] 3]
    }
    lappend lines \
        [figure comparator_offset_${mode}_mv [expr {1e3 * [dict get $comparator offset]}] 4] \
        [figure comparator_hysteresis_${mode}_mv [expr {1e3 * [dict get $comparator hysteresis]}] 4]
    return $lines
}

proc blocks::main {arguments} {
    variable modes
    global env
    if {[llength $arguments] != 2 || [lindex $arguments 0] ne "-out"} {
        error "usage: tclsh scripts/blocks.tcl -out DIR"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {
            error "$name does not name a readable file"
        }
    }
    set dir [file normalize [lindex $arguments 1]]
    file mkdir $dir
    foreach mode [dict keys $modes] {
        file delete [file join $dir $mode.params]
    }

    set figures {}
    foreach mode [dict keys $modes] {
        set settings [dict get $modes $mode]
        set ota1 [ota $dir ota1 $mode $settings]
        set ota2 [ota $dir ota2 $mode $settings]
        set comparator [comparator $dir $mode $settings]
        write_params [file join $dir $mode.params] $mode $ota1 $ota2 $comparator
        lappend figures {*}[figures $mode $ota1 $ota2 $comparator]
    }
    lappend figures [figure cs1_ff [expr {4e15 * [dict get $ota1 unit]}] 2] \
        [figure cs2_ff [expr {5e15 * [dict get $ota2 unit]}] 2]
    puts [join $figures \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {blocks::main $argv} message]} {
        puts "blocks: $message"
        exit 1
    }
}
