package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir [file join $scratch files] [file join $scratch runs]
configure -tmpdir [file join $scratch files] {*}$argv
set runs [file join $scratch runs]

proc case {name} {
    return [file join $::here cases $name]
}

# numbers equal to 1 part in 1e9, element by element
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-9 * abs($want) + 1e-15} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc repeat {pattern count} {
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bits [lindex $pattern [expr {$i % [llength $pattern]}]]
    }
    return $bits
}

proc ideal_loop {input count} {
    set x1 0.0
    set x2 0.0
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {$x2 >= 0.0 ? 1.0 : -1.0}]
        lappend bits [expr {$v > 0}]
        set next [expr {$x1 + 0.2 * ($input - $v)}]
        set x2 [expr {$x2 + 0.2 * $x1 - 0.08 * $v}]
        set x1 $next
    }
    return $bits
}

# sinc2 as two 64-bit moving sums, an independent route to the same answer
proc boxcar_sinc2 {bits} {
    set signs {}
    foreach bit $bits {
        lappend signs [expr {2 * $bit - 1}]
    }
    set first {}
    for {set k 0} {$k + 64 <= [llength $signs]} {incr k} {
        lappend first [tcl::mathop::+ {*}[lrange $signs $k $k+63]]
    }
    set second {}
    for {set k 0} {$k + 64 <= [llength $first]} {incr k} {
        lappend second [expr {[tcl::mathop::+ {*}[lrange $first $k $k+63]] / 4096.0}]
    }
    return $second
}

proc sampled {path} {
    set wave [measure::read_wave $path]
    return [measure::bits [measure::column $wave time] [measure::column $wave clkd] \
        [measure::column $wave dout] 0.6]
}

# one bit per clock of the given periods, CLKD rising mid-period through
# 2 ns edges with DOUT steady around it
proc write_wave {path bits periods vdd_currents {vddd_current -1e-6}} {
    set handle [open $path w]
    puts $handle " time            v(clkd)         v(dout)         i(vdd)          i(vddd)        "
    set start 0.0
    foreach bit $bits period $periods current $vdd_currents {
        set dout [expr {1.2 * $bit}]
        foreach {offset clkd} [list 0.0 0.0 [expr {$period / 2 - 1e-9}] 0.0 \
                [expr {$period / 2 + 1e-9}] 1.2 [expr {$period - 1e-9}] 1.2] {
            puts $handle [format " %.10e  %.8e  %.8e  %.8e  %.8e " [expr {$start + $offset}] \
                $clkd $dout $current $vddd_current]
        }
        set start [expr {$start + $period}]
    }
    puts $handle [format " %.10e  %.8e  %.8e  %.8e  %.8e " $start 0.0 0.0 [lindex $vdd_currents end] $vddd_current]
    close $handle
    return $start
}

proc write_params {path values} {
    set handle [open $path w]
    foreach {name value} $values {
        puts $handle "$name = $value"
    }
    close $handle
}

# drops the parameter, or sets it when a value is given
proc edit_params {folder name {value {}}} {
    set path [file join $folder params.txt]
    set handle [open $path]
    set lines [lsearch -all -inline -not -glob [split [string trim [read $handle]] \n] "$name =*"]
    close $handle
    if {$value ne ""} {
        lappend lines "$name = $value"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc run_post {script args} {
    set status [catch {exec [info nameofexecutable] [file join $::root scripts $script] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

set fast_period [expr {1.0 / 2.048e6}]
set slow_period 4e-6
set five_eighths {1 1 0 1 1 0 1 0}
set one_quarter {1 0 0 0}

# dc run of 256 clocks at +0.25 FS and 256 at -0.5 FS, the first 64 bits
# after the change made to differ from both patterns at the boundaries
proc dc_run {folder u_pos u_neg {clocks 256} {wait 64}} {
    file mkdir $folder
    set bits [concat [repeat $::five_eighths $clocks] [repeat $::one_quarter $clocks]]
    lset bits $clocks 0
    for {set i [expr {$clocks + 1}]} {$i < $clocks + 64} {incr i} {
        lset bits $i 1
    }
    set count [llength $bits]
    set tstop [write_wave [file join $folder wave.txt] $bits [lrepeat $count $::fast_period] \
        [lrepeat $count -20e-6]]
    set held [concat [lrepeat 16 -200e-6] [lrepeat 16 -80e-6]]
    write_wave [file join $folder fastbias.txt] [lrepeat 32 0] [lrepeat 32 $::fast_period] $held
    set values [list vdd 3.3 vddd 1.2 tstop $tstop t_pos 0 t_neg [expr {$clocks * $::fast_period}] \
        u_pos $u_pos u_neg $u_neg wait $wait power_from [expr {64 * $::fast_period}] power_to $tstop \
        fastbias_from [expr {16 * $::fast_period}] fastbias_to [expr {32 * $::fast_period}]]
    write_params [file join $folder params.txt] $values
    return $folder
}

# toggle run at +0.25 FS: fast 128 clocks, slow 320, fast 320
proc toggle_run {folder u_in flips} {
    file mkdir $folder
    set bits [repeat $::five_eighths 768]
    foreach index $flips {
        lset bits $index [expr {1 - [lindex $bits $index]}]
    }
    set periods [concat [lrepeat 128 $::fast_period] [lrepeat 320 $::slow_period] [lrepeat 320 $::fast_period]]
    set tstop [write_wave [file join $folder wave.txt] $bits $periods [lrepeat 768 -20e-6]]
    set t_slow [expr {128 * $::fast_period}]
    set t_fast [expr {$t_slow + 320 * $::slow_period}]
    write_params [file join $folder params.txt] [list vddd 1.2 tstop $tstop t_slow $t_slow t_fast $t_fast u_in $u_in]
    return $folder
}

# sinc2

test sinc2-1.1 {all ones give exactly +1 at every position} -body {
    set outputs [measure::sinc2 [lrepeat 300 1]]
    list [llength $outputs] [lsort -unique $outputs]
} -result {174 1.0}

test sinc2-1.2 {all zeros give exactly -1} -body {
    lsort -unique [measure::sinc2 [lrepeat 200 0]]
} -result {-1.0}

test sinc2-1.3 {a single one shows the triangular weights} -body {
    set result {}
    foreach position {0 1 62 63 64 126} {
        set bits [lrepeat 127 0]
        lset bits $position 1
        lappend result [expr {[lindex [measure::sinc2 $bits] 0] * 4096 + 4096}]
    }
    set result
} -match near -result {2 4 126 128 126 2}

test sinc2-1.4 {one bit in four gives exactly -0.5 at all 64 phases} -body {
    lsort -unique [measure::sinc2 [repeat {0 0 1 0} 400]]
} -result {-0.5}

test sinc2-1.5 {one bit in three matches two moving sums at every position} -body {
    set bits [repeat {1 0 0} 400]
    set outputs [measure::sinc2 $bits]
    list [expr {$outputs eq [boxcar_sinc2 $bits]}] [expr {[llength [lsort -unique $outputs]] > 1}] [llength $outputs]
} -result {1 1 274}

test sinc2-1.6 {fewer bits than one window fail} -body {
    measure::sinc2 [lrepeat 126 1]
} -returnCodes error -match glob -result {only 126 bits*}

test sinc2-1.7 {a bit other than 0 or 1 fails} -body {
    measure::sinc2 [concat [lrepeat 126 1] 2]
} -returnCodes error -match glob -result {bit '2'*}

# ideal loop

test loop-1.1 {ideal loop at +0.25 FS lands within 0.5% FS at every position} -body {
    set outputs [measure::sinc2 [ideal_loop 0.25 1024]]
    set result [lindex [measure::judge $outputs {{64 1023 0.25}}] 0]
    list [dict get $result positions] [expr {[dict get $result worst_pct] <= 0.5}] \
        [expr {abs([dict get $result mean] - 0.25) < 0.005}]
} -result {834 1 1}

test loop-1.2 {ideal loop at -0.37 FS lands within 0.5% FS} -body {
    set outputs [measure::sinc2 [ideal_loop -0.37 1024]]
    set result [lindex [measure::judge $outputs {{64 1023 -0.37}}] 0]
    list [expr {[dict get $result worst_pct] <= 0.5}] [expr {abs([dict get $result mean] + 0.37) < 0.005}]
} -result {1 1}

# bits

test bits-1.1 {bits are taken at the rising clock edge} -body {
    dict get [sampled [case edges.txt]] bits
} -result {1 0 1 1}

test bits-1.2 {bit times are the rising crossings} -body {
    dict get [sampled [case edges.txt]] times
} -match near -result {0.5e-6 1.5e-6 2.5e-6 3.5e-6}

test bits-1.3 {names without v() read the same} -body {
    dict get [sampled [case bare_names.txt]] bits
} -result {1 0 1 1}

test bits-1.4 {data is interpolated at the crossing} -body {
    concat {*}[lmap last {1.0 1.4} {
        set sampled [measure::bits {0 1 2} {0 0 1.2} [list 0 0 $last] 0.6]
        list [dict get $sampled bits] [dict get $sampled times]
    }]
} -match near -result {0 1.5 1 1.5}

test bits-1.5 {ringing through the threshold counts once} -body {
    dict get [measure::bits {0 1 2 3 4 5 6} {0 0.7 0.55 1.2 0 0 1.2} {0 0 0 0 0 0 0} 0.6] times
} -match near -result {0.857142857142857 5.5}

test bits-1.6 {a clock that starts high has no edge at the start} -body {
    dict get [measure::bits {0 1 2 3} {1.2 1.2 0 1.2} {1.2 1.2 1.2 1.2} 0.6] times
} -match near -result {2.5}

test bits-1.7 {a clock that never rises fails} -body {
    sampled [case stuck_clock.txt]
} -returnCodes error -match glob -result {no rising clock edge*}

test bits-1.8 {columns of unequal length fail} -body {
    measure::bits {0 1 2} {0 1.2} {0 0 0} 0.6
} -returnCodes error -match glob -result {*differ in length}

# bit index

test index-1.1 {first bit at or after a time} -body {
    set times {1e-6 2e-6 3e-6}
    lmap time {0 1e-6 1.5e-6 2e-6 2.5e-6 3e-6 4e-6} {measure::bit_index $times $time}
} -result {0 0 1 1 2 2 3}

# judging

test judge-1.1 {windows must lie wholly inside the segment} -body {
    set outputs [lrepeat 300 0.25]
    lset outputs 174 0.35
    set inside [measure::judge $outputs {{10 299 0.25}}]
    lset outputs 173 0.35
    set touching [measure::judge $outputs {{10 299 0.25}}]
    list [dict get [lindex $inside 0] positions] [dict get [lindex $inside 0] worst_pct] \
        [dict get [lindex $touching 0] worst_pct]
} -match near -result {164 0.0 10.0}

test judge-1.2 {windows before first_bit are not judged} -body {
    set outputs [lrepeat 300 0.25]
    lset outputs 9 0.35
    dict get [lindex [measure::judge $outputs {{10 299 0.25}}] 0] worst_pct
} -match near -result {0.0}

test judge-1.3 {64 positions are enough} -body {
    dict get [lindex [measure::judge [lrepeat 300 0.0] {{0 189 0.0}}] 0] positions
} -result 64

test judge-1.4 {63 positions fail} -body {
    measure::judge [lrepeat 300 0.0] {{0 188 0.0}}
} -returnCodes error -match glob -result {*63 window positions, fewer than 64}

test judge-1.5 {a segment past the end of a short record fails} -body {
    measure::judge [lrepeat 60 0.0] {{0 1000 0.0}}
} -returnCodes error -match glob -result {*fewer than 64}

test judge-1.6 {mean and worst error per segment} -body {
    set outputs [concat [lrepeat 150 0.253] [lrepeat 150 0.249]]
    set result [lindex [measure::judge $outputs {{0 425 0.25}}] 0]
    list [dict get $result positions] [dict get $result worst_pct] [dict get $result mean]
} -match near -result {300 0.3 0.251}

test judge-1.7 {the worse segment wins whichever comes first} -body {
    set result {}
    foreach {positive negative} {0.253 -0.51 0.26 -0.503} {
        set outputs [concat [lrepeat 300 $positive] [lrepeat 300 $negative]]
        foreach segments {{{0 299 0.25} {300 599 -0.5}} {{300 599 -0.5} {0 299 0.25}}} {
            lappend result [measure::worst_pct [measure::judge $outputs $segments]]
        }
    }
    set result
} -match near -result {1.0 1.0 1.0 1.0}

test judge-1.8 {results come back in segment order} -body {
    set outputs [concat [lrepeat 300 0.253] [lrepeat 300 -0.51]]
    lmap result [measure::judge $outputs {{300 599 -0.5} {0 299 0.25}}] {dict get $result worst_pct}
} -match near -result {1.0 0.3}

test judge-1.9 {a malformed segment fails} -body {
    measure::judge [lrepeat 300 0.0] {{0 299}}
} -returnCodes error -match glob -result {segment*}

# power

test power-1.1 {power of flat currents, drawn current positive} -body {
    measure::power [measure::read_wave [case power.txt]] {i(vdd) 3.3 i(vddd) 1.2} 0 1e-6
} -match near -result 35.4

test power-1.2 {trapezoidal mean over a window that cuts a ramp} -body {
    measure::power [measure::read_wave [case power.txt]] {i(vdd) 3.3 i(vddd) 1.2} 1.5e-6 3e-6
} -match near -result 95.9

test power-1.3 {current into a source counts as negative power} -setup {
    set path [makeFile " time i(vdd)\n 0 10e-6\n 1e-6 10e-6" charging.txt]
} -body {
    measure::power [measure::read_wave $path] {i(vdd) 3.3} 0 1e-6
} -cleanup {
    removeFile charging.txt
} -match near -result -33.0

test power-1.4 {source#branch names read as i()} -body {
    measure::power [measure::read_wave [case power_bare.txt]] {i(vdd) 3.3 vddd#branch 1.2} 1.5e-6 3e-6
} -match near -result 95.9

test power-1.5 {a window outside the record fails} -body {
    measure::power [measure::read_wave [case power.txt]] {i(vdd) 3.3} 0 4e-6
} -returnCodes error -match glob -result {power window*outside*}

test power-1.6 {an empty window fails} -body {
    measure::power [measure::read_wave [case power.txt]] {i(vdd) 3.3} 2e-6 2e-6
} -returnCodes error -match glob -result {power window*empty}

test power-1.7 {a missing current column fails} -body {
    measure::power [measure::read_wave [case edges.txt]] {i(vdd) 3.3} 0 1e-6
} -returnCodes error -match glob -result {no column i(vdd)*}

# reading

test read-1.1 {a missing file fails} -body {
    measure::read_wave [case absent.txt]
} -returnCodes error -match glob -result {cannot read wave file*}

test read-1.2 {a garbled number fails} -body {
    measure::read_wave [case garbled.txt]
} -returnCodes error -match glob -result {non-numeric value '1.2000O000e+00' on line 12*}

test read-1.3 {nan fails} -setup {
    set path [makeFile " time v(dout)\n 0 0\n 1e-9 nan\n 2e-9 0" nan.txt]
} -body {
    measure::read_wave $path
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result {non-numeric value 'nan'*}

test read-1.4 {a single row fails} -body {
    measure::read_wave [case short.txt]
} -returnCodes error -match glob -result {only 1 data rows*}

test read-1.5 {a file without vector names fails} -body {
    measure::read_wave [case no_names.txt]
} -returnCodes error -match glob -result {*not vector names*}

test read-1.6 {a short row fails} -body {
    measure::read_wave [case ragged.txt]
} -returnCodes error -match glob -result {line 8 * has 2 fields, expected 3}

test read-1.7 {a time column per vector fails} -setup {
    set path [makeFile " time v(clkd) time v(dout)\n 0 0 0 0\n 1e-9 0 1e-9 0" multiscale.txt]
} -body {
    measure::read_wave $path
} -cleanup {
    removeFile multiscale.txt
} -returnCodes error -match glob -result {vector time appears twice*}

test read-1.8 {time running backwards fails} -setup {
    set path [makeFile " time v(dout)\n 0 0\n 2e-9 0\n 1e-9 0" backwards.txt]
} -body {
    measure::read_wave $path
} -cleanup {
    removeFile backwards.txt
} -returnCodes error -match glob -result {time runs backwards*}

test read-1.9 {a missing column fails} -body {
    measure::column [measure::read_wave [case edges.txt]] v(clk)
} -returnCodes error -match glob -result {no column v(clk)*}

# parameters

test params-1.1 {names, values and comments} -body {
    set params [measure::read_params [case params.txt] {vdd vddd t_neg tstop}]
    lmap name {vdd vddd t_neg tstop} {dict get $params $name}
} -match near -result {3.3 1.2 2e-6 1.25e-6}

test params-1.2 {a missing parameter fails by name} -body {
    measure::read_params [case params.txt] {vdd u_pos t_neg power_to}
} -returnCodes error -match glob -result {*lacks u_pos, power_to}

test params-1.3 {a value of several numbers fails} -body {
    measure::read_params [case params_garbled.txt] {vdd}
} -returnCodes error -match glob -result {parameter vddd * not a number*}

test params-1.4 {a parameter given twice fails} -body {
    measure::read_params [case params_twice.txt] {vdd}
} -returnCodes error -match glob -result {parameter vdd given twice*}

test params-1.5 {a missing file fails} -body {
    measure::read_params [case absent.params] {vdd}
} -returnCodes error -match glob -result {cannot read parameter file*}

# dc post

test dcpost-1.1 {figures of a known dc run, positive input worse} -body {
    lindex [run_post dcpost.tcl -fastbias [dc_run [file join $runs dc1] 0.26 -0.503]] 1
} -result {err_pct = 1.0000
err_pos_pct = 1.0000
err_neg_pct = 0.3000
positions_pos = 66
positions_neg = 66
sinc2_pos = 0.25000
sinc2_neg = -0.50000
power_uw = 67.200
power_fastbias_uw = 265.200}

test dcpost-1.2 {negative input worse} -body {
    lindex [run_post dcpost.tcl [dc_run [file join $runs dc2] 0.253 -0.51]] 1
} -result {err_pct = 1.0000
err_pos_pct = 0.3000
err_neg_pct = 1.0000
positions_pos = 66
positions_neg = 66
sinc2_pos = 0.25000
sinc2_neg = -0.50000
power_uw = 67.200}

test dcpost-1.3 {run folder from SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [dc_run [file join $runs dc3] 0.25 -0.5]
} -body {
    run_post dcpost.tcl
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {0 {err_pct = 0.0000
err_pos_pct = 0.0000
err_neg_pct = 0.0000
positions_pos = 66
positions_neg = 66
sinc2_pos = 0.25000
sinc2_neg = -0.50000
power_uw = 67.200}}

test dcpost-1.4 {inputs held 200 clocks fail} -body {
    run_post dcpost.tcl [dc_run [file join $runs dc4] 0.25 -0.5 200]
} -match glob -result {1 {dcpost: *10 window positions, fewer than 64*}}

test dcpost-1.5 {a missing parameter fails} -setup {
    set folder [dc_run [file join $runs dc5] 0.25 -0.5]
    edit_params $folder t_neg
} -body {
    run_post dcpost.tcl $folder
} -match glob -result {1 {dcpost: *lacks t_neg*}}

test dcpost-1.6 {a missing second transient fails} -setup {
    set folder [dc_run [file join $runs dc6] 0.25 -0.5]
    file delete [file join $folder fastbias.txt]
} -body {
    run_post dcpost.tcl -fastbias $folder
} -match glob -result {1 {dcpost: cannot read wave file *fastbias.txt}}

test dcpost-1.7 {fast-bias window parameters are required} -setup {
    set folder [dc_run [file join $runs dc7] 0.25 -0.5]
    edit_params $folder fastbias_to
} -body {
    run_post dcpost.tcl -fastbias $folder
} -match glob -result {1 {dcpost: *lacks fastbias_to}}

test dcpost-1.8 {a record shorter than tstop fails} -setup {
    set folder [dc_run [file join $runs dc8] 0.25 -0.5]
    edit_params $folder tstop [expr {520 * $fast_period}]
} -body {
    run_post dcpost.tcl $folder
} -match glob -result {1 {dcpost: *ends at * before tstop*}}

test dcpost-1.10 {a short wait judges the windows over the step and its error} -body {
    set short [run_post dcpost.tcl [dc_run [file join $runs dc10] 0.25 -0.5 256 16]]
    set long [run_post dcpost.tcl [dc_run [file join $runs dc11] 0.25 -0.5 256 64]]
    list [lindex [split [lindex $short 1] \n] 2] [lindex [split [lindex $long 1] \n] 2]
} -match glob -result {{err_neg_pct = *} {err_neg_pct = 0.0000}}

test dcpost-1.11 {the short wait sees the step} -body {
    set short [run_post dcpost.tcl [dc_run [file join $runs dc12] 0.25 -0.5 256 16]]
    regexp {err_neg_pct = ([0-9.]+)} [lindex $short 1] -> value
    expr {$value > 1.0}
} -result 1

test dcpost-1.12 {a wait that is no whole clock count fails} -setup {
    set folder [dc_run [file join $runs dc13] 0.25 -0.5]
    edit_params $folder wait 16.5
} -body {
    run_post dcpost.tcl $folder
} -result {1 {dcpost: wait = 16.5 is not a whole number of clocks}}

test span-1.1 {a tstop rounded up in its sixth digit still passes} -body {
    set wave [dict create file w.txt columns [dict create time {0.0 1.505336914063e-03}]]
    measure::require_span $wave 0.00150534
} -result {}

test span-1.2 {a record a microsecond short fails} -body {
    set wave [dict create file w.txt columns [dict create time {0.0 1.504336914063e-03}]]
    measure::require_span $wave 0.00150534
} -returnCodes error -match glob -result {w.txt ends at * before tstop*}

test dcpost-1.9 {no run folder fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    run_post dcpost.tcl
} -cleanup {
    array set env $saved
} -result {1 {dcpost: no run folder given and SIGNOFF_DIR not set}}

# toggle post

test togglepost-1.1 {bits just outside the judged windows change nothing} -body {
    lindex [run_post togglepost.tcl [toggle_run [file join $runs toggle1] 0.255 {256 448 576}]] 1
} -result {to_slow_pct = 0.5000
to_fast_pct = 0.5000}

test togglepost-1.2 {each mode reports its own windows} -body {
    lindex [run_post togglepost.tcl [toggle_run [file join $runs toggle2] 0.255 {320 577}]] 1
} -result {to_slow_pct = 3.6250
to_fast_pct = 0.5488}

test togglepost-1.3 {a missing mode change time fails} -setup {
    set folder [toggle_run [file join $runs toggle3] 0.25 {}]
    edit_params $folder t_fast
} -body {
    run_post togglepost.tcl $folder
} -match glob -result {1 {togglepost: *lacks t_fast}}

cleanupTests
file delete -force $scratch
