package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root doc plots plotdata.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots-test-[pid]]
file mkdir [file join $scratch files] [file join $scratch runs]
configure -tmpdir [file join $scratch files] {*}$argv
set runs [file join $scratch runs]

proc case {name} {
    return [file join $::here cases $name]
}

proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# header and rows of a written data file, rows keyed by their first fields
proc read_data {path {key 1}} {
    set header [dict create]
    set rows [dict create]
    set columns {}
    foreach line [split [string trim [read_text $path]] \n] {
        if {[regexp {^# (\S+) = (\S+)$} $line -> name value]} {
            dict set header $name $value
        } elseif {![llength $columns]} {
            set columns $line
        } else {
            dict set rows [lrange $line 0 $key-1] $line
        }
    }
    return [list $header $columns $rows]
}

# square wave of 32 ones and 32 zeros: every harmonic sits on a bin, so the sampled
# fundamental's amplitude is exactly 1 / (16 sin(pi/64)) of full scale
proc square_bits {count} {
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        lappend bits [expr {$n % 64 < 32}]
    }
    return [makeFile [join $bits \n] square.bits]
}

set pi [expr {acos(-1)}]
set fundamental_dbfs [expr {-20.0 * log10(16.0 * sin($pi / 64))}]

# a dc run folder: a bit a clock of period 1 us, clkd rising at 0.45 of each clock,
# ones up to bit 221 and zeros after it, with the listed bits flipped
proc dc_run {name flipped {params {}}} {
    set folder [file join $::runs $name]
    file mkdir $folder
    set period 1e-6
    set count 440
    set lines [list "time v(clkd) v(dout)"]
    for {set k 0} {$k < $count} {incr k} {
        set bit [expr {($k < 222) ^ ($k in $flipped)}]
        set dout [expr {1.2 * $bit}]
        foreach fraction {0.0 0.4 0.5 0.9} clkd {0 0 1.2 1.2} {
            lappend lines [format "%.6e %g %g" [expr {($k + $fraction) * $period}] $clkd $dout]
        }
    }
    set handle [open [file join $folder wave.txt] w]
    puts $handle [join $lines \n]
    close $handle

    set values [dict merge {vdd 3.3 vddd 1.2 tstop 4.399e-4 t_pos 1e-5 t_neg 2.22e-4
        u_pos 1 u_neg -1 wait 16 period 1e-6} $params]
    set handle [open [file join $folder params.txt] w]
    dict for {key value} $values {
        puts $handle "$key = $value"
    }
    close $handle
    return $folder
}

# one flipped bit at 120 in the +1 FS segment and two at 376 and 377 in the -1 FS segment
set dc [dc_run known {120 376 377}]
set dc_out [file join $scratch sinc2.txt]
set dc_status [run_script sinc2 -run $dc -out $dc_out]

# spectrum
test spectrum-known "a square wave's fundamental reads its known level at its frequency" -body {
    set out [file join $scratch square.txt]
    lassign [run_script spectrum -bits [square_bits 1024] -fs 2048 -band 200 -cycles 16 -out $out] status output
    lassign [read_data $out] header columns rows
    set level [lindex [dict get $rows 32] 1]
    list $status $columns [dict size $rows] [expr {abs($level - $fundamental_dbfs) < 0.002}] \
        [format %.4f $fundamental_dbfs]
} -result {0 {frequency_hz power_dbfs} 512 1 2.1017}

test spectrum-axis "bins run from fs/count to fs/2 without bin 0" -body {
    lassign [read_data [file join $scratch square.txt]] header columns rows
    list [lindex [dict keys $rows] 0] [lindex [dict keys $rows] end]
} -result {2 1024}

test spectrum-harmonic "the 3rd harmonic lies below the fundamental by the ratio of their sines" -body {
    lassign [read_data [file join $scratch square.txt]] header columns rows
    set drop [expr {[lindex [dict get $rows 32] 1] - [lindex [dict get $rows 96] 1]}]
    expr {abs($drop - 20.0 * log10(sin(3 * $pi / 64) / sin($pi / 64))) < 0.002}
} -result 1

test spectrum-sndr "the header carries sndr.tcl's figure, harmonics 3 and 5 as distortion" -body {
    lassign [read_data [file join $scratch square.txt]] header
    set expected [expr {10.0 * log10(sin($pi / 64) ** -2 / (sin(3 * $pi / 64) ** -2 + sin(5 * $pi / 64) ** -2))}]
    list [dict get $header fs] [dict get $header band] [dict get $header clocks] \
        [expr {abs([dict get $header sndr_db] - $expected) < 0.006}] [format %.2f $expected]
} -result {2048 200 1024 1 8.16}

test spectrum-cycles "a tone stated at the wrong bin fails and writes nothing" -body {
    set out [file join $scratch wrong.txt]
    lassign [run_script spectrum -bits [square_bits 1024] -fs 2048 -band 200 -cycles 17 -out $out] status output
    list $status $output [file exists $out]
} -match glob -result {1 {plotdata: largest in-band bin is 16, not the tone's bin 17} 0}

test spectrum-garbled "a garbled bit file fails" -body {
    run_script spectrum -bits [case plots_garbled.bits] -fs 2048 -band 200 -cycles 16 -out [file join $scratch garbled.txt]
} -match glob -result {1 {plotdata: line 4 of * is 'x', not a bit}}

test spectrum-missing "a missing bit file fails" -body {
    run_script spectrum -bits [case plots_missing.bits] -fs 2048 -band 200 -cycles 16 -out [file join $scratch missing.txt]
} -match glob -result {1 {plotdata: cannot read bit file *}}

test spectrum-option "a missing option fails" -body {
    run_script spectrum -bits [case plots_garbled.bits] -fs 2048 -cycles 16 -out [file join $scratch option.txt]
} -match glob -result {1 {plotdata: missing -band*}}

# sinc2 windows
test sinc2-positions "every judged window is written, counted from its own input change" -body {
    lassign [read_data $dc_out 2] header columns rows
    list $dc_status [dict get $header positions_pos] [dict get $header positions_neg] \
        [lindex [dict keys $rows] 0] [lindex [dict keys $rows] 69] [lindex [dict keys $rows] 70] [lindex [dict keys $rows] end]
} -result {{0 {}} 70 76 {1 16} {1 85} {-1 16} {-1 91}}

test sinc2-single "one flipped bit gives -2 w / 4096 with its triangle weight, worst in the middle" -body {
    lassign [read_data $dc_out 2] header columns rows
    list [lindex [dict get $rows {1 16}] end] [lindex [dict get $rows {1 47}] end] \
        [lindex [dict get $rows {1 85}] end] [dict get $header worst_pos_pct]
} -result {-1.6113 -3.1250 -1.2695 3.1250}

test sinc2-pair "two flipped bits read positive in the -1 FS segment, worst in its last window" -body {
    lassign [read_data $dc_out 2] header columns rows
    list [lindex [dict get $rows {-1 16}] end] [lindex [dict get $rows {-1 90}] end] \
        [lindex [dict get $rows {-1 91}] end] [dict get $header worst_neg_pct]
} -result {0.0000 6.1035 6.2012 6.2012}

test sinc2-output "outputs and start times come with each window" -body {
    lassign [read_data $dc_out 2] header columns rows
    list $columns [lrange [dict get $rows {1 47}] 2 3] [lrange [dict get $rows {-1 91}] 2 3]
} -result {{input_fs clocks_after_change start_s output_fs error_pct} {5.745000e-05 0.968750} {3.134500e-04 -0.937988}}

test sinc2-order "an earlier second input change moves the windows with it" -body {
    set folder [dc_run early {120 376 377} {t_neg 2.16e-4}]
    set out [file join $scratch early.txt]
    lassign [run_script sinc2 -run $folder -out $out] status output
    lassign [read_data $out 2] header
    list $status [dict get $header positions_pos] [dict get $header positions_neg]
} -result {0 64 82}

test sinc2-too-few "a segment with fewer than 64 judged windows fails" -body {
    set folder [dc_run few {} {t_neg 1.9e-4}]
    run_script sinc2 -run $folder -out [file join $scratch few.txt]
} -match glob -result {1 {plotdata: segment from bit 26 to 189 gives 38 window positions, fewer than 64}}

test sinc2-garbled "a garbled wave line fails" -body {
    set folder [dc_run garbled {}]
    set path [file join $folder wave.txt]
    set text [string map {"2.000000e-05 0 1.2" "2.000000e-05 0 l.2"} [read_text $path]]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    run_script sinc2 -run $folder -out [file join $scratch garbled_wave.txt]
} -match glob -result {1 {plotdata: non-numeric value 'l.2' on line * of *}}

test sinc2-short "a wave that ends before tstop fails" -body {
    set folder [dc_run short {} {tstop 5e-4}]
    run_script sinc2 -run $folder -out [file join $scratch short.txt]
} -match glob -result {1 {plotdata: * ends at 4.399000e-04 s, before tstop = 0.0005 s}}

test sinc2-no-period "params without the clock period fail" -body {
    run_script sinc2 -run [case plots_dc_no_period] -out [file join $scratch no_period.txt]
} -match glob -result {1 {plotdata: parameter file * lacks period}}

test sinc2-no-wave "a run folder without its wave fails" -body {
    run_script sinc2 -run [case plots_dc_no_wave] -out [file join $scratch no_wave.txt]
} -match glob -result {1 {plotdata: cannot read wave file *}}

test sinc2-no-folder "a missing run folder fails" -body {
    run_script sinc2 -run [case plots_dc_missing] -out [file join $scratch no_folder.txt]
} -match glob -result {1 {plotdata: cannot read parameter file *}}

# inversion coefficients from icreport's own output
test ic-known "each device's ic per ota and mode comes from icreport's table" -body {
    set report [makeFile [exec [info nameofexecutable] [file join $root scripts icreport.tcl] \
        [case ic_fit.txt] [case ic_op.txt] [case ic_ota.spice]] report.txt]
    set out [file join $scratch ic.txt]
    lassign [run_script ic -report $report -out $out] status output
    lassign [read_data $out] header columns rows
    list $status $columns [dict get $rows m1] [dict get $rows m2] [dict get $rows m3]
} -result {0 {device type ota1_fast ota1_slow ota2_fast ota2_slow} {m1 pmos 2.000 0.125 1.000 0.050} {m2 nmos 0.500 0.100 10.000 0.250} {m3 nmos 20.000 1.250 10.000 0.625}}

test ic-garbled "a row short of a column fails" -body {
    run_script ic -report [case plots_ic_garbled.txt] -out [file join $scratch ic_garbled.txt]
} -match glob -result {1 {plotdata: line 4 of * does not hold a device, its type and size and 4 columns}}

test ic-text "an ic that is no number fails" -body {
    run_script ic -report [case plots_ic_text.txt] -out [file join $scratch ic_text.txt]
} -match glob -result {1 {plotdata: line 4 of * holds 'nan', not a number}}

test ic-zero "an ic printed as zero fails, since a log axis cannot show it" -body {
    run_script ic -report [case plots_ic_zero.txt] -out [file join $scratch ic_zero.txt]
} -match glob -result {1 {plotdata: line 5 of * gives m3 an ic of 0.000, which a log axis cannot show}}

test ic-one-mode "a report with fast-scan columns only fails" -body {
    run_script ic -report [case plots_ic_fast_only.txt] -out [file join $scratch ic_fast.txt]
} -match glob -result {1 {plotdata: * has ota1 in fast-scan mode only}}

test ic-header "a report without its header fails" -body {
    run_script ic -report [case plots_ic_no_header.txt] -out [file join $scratch ic_header.txt]
} -match glob -result {1 {plotdata: first line of * is not icreport's header}}

test ic-missing "a missing report fails" -body {
    run_script ic -report [case plots_ic_missing.txt] -out [file join $scratch ic_missing.txt]
} -match glob -result {1 {plotdata: cannot read ic report *}}

test usage "an unknown kind of plot data fails" -body {
    run_script noise -out [file join $scratch noise.txt]
} -match glob -result {1 {plotdata: usage: *}}

cleanupTests
file delete -force $scratch
