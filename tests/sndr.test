package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts sndr.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sndr-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

proc case {name} {
    return [file join $::here cases $name]
}

proc within {low high} {
    return [list apply {{low high value} {
        expr {[string is double -strict $value] && $value >= $low && $value <= $high}
    }} $low $high]
}

proc in_range {expected actual} {
    return [{*}[within {*}$expected] $actual]
}
customMatch range in_range

# record of count samples: tones are {amplitude cycles} pairs, noise is
# seeded gaussian of the given rms, offset is added to every sample
proc record {count tones {rms 0.0} {seed 1} {offset 0.0}} {
    expr {srand($seed)}
    set step [expr {2.0 * acos(-1) / $count}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {amplitude cycles} $tones {
            set value [expr {$value + $amplitude * sin($step * $cycles * $n)}]
        }
        if {$rms > 0} {
            set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
            set value [expr {$value + $rms * $radius * cos(2.0 * acos(-1) * rand())}]
        }
        lappend samples $value
    }
    return $samples
}

# architecture loop equations, one +1 or -1 per clock
proc ideal_loop {count cycles amplitude} {
    set x1 0.0
    set x2 0.0
    set step [expr {2.0 * acos(-1) * $cycles / $count}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {$x2 >= 0.0 ? 1.0 : -1.0}]
        lappend samples $v
        set u [expr {$amplitude * sin($step * $n)}]
        set x2 [expr {$x2 + 0.2 * $x1 - 0.08 * $v}]
        set x1 [expr {$x1 + 0.2 * ($u - $v)}]
    }
    return $samples
}

proc sndr_of {samples fs band cycles} {
    return [dict get [sndr::measure $samples $fs $band $cycles] sndr_db]
}

proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    return [list $status $output]
}

# 16384 samples at 16384 Hz put bin k at k Hz, so the 4096 Hz band holds
# bins 1 to 4096 and 4089 of them are noise bins
set count 16384
set rms 3e-4
set clean_db [sndr_of [record $count {0.5 101} $rms] $count 4096 101]
set expected_db [expr {10.0 * log10(0.5 * 0.5 * $count / (4.0 * $rms * $rms * 4089))}]

# bins
test bins-fast "fast-scan record of 2^20 clocks spans bins 1 to 2048" -body {
    sndr::bins 1048576 2048000 4000
} -result {1 2048}

test bins-slow "slow-scan bin 1 lies below 1 Hz and is left out" -body {
    sndr::bins 262144 250000 500
} -result {2 524}

test window "the window is 6e-5 at its ends and 1 in its middle" -body {
    set weights [sndr::window 1024]
    list [format %.5f [lindex $weights 0]] [format %.5f [lindex $weights 512]] \
        [format %.5f [lindex $weights 256]] [format %.5f [lindex $weights 768]]
} -result {0.00006 1.00000 0.21747 0.21747}

# known figures
test noise "sine in white noise gives its known SNDR" -body {
    expr {$clean_db - $expected_db}
} -match range -result {-0.3 0.3}

test noise-double "doubling the noise power lowers the figure by 3 dB" -body {
    set louder [sndr_of [record $count {0.5 101} [expr {sqrt(2.0) * $rms}]] $count 4096 101]
    expr {$clean_db - $louder}
} -match range -result {3.00 3.02}

test harmonic "an in-band 3rd harmonic counts as distortion" -body {
    set samples [record $count {0.5 101 0.0005 303}]
    format %.4f [sndr_of $samples $count 4096 101]
} -result 60.0000

test harmonic-above "a harmonic above the band edge is left out" -body {
    set samples [record $count {0.5 101 0.0005 5000} $rms]
    expr {[sndr_of $samples $count 4096 101] - $clean_db}
} -match range -result {-0.01 0.01}

test offset "an offset leaves the figure alone" -body {
    set samples [record $count {0.5 101} $rms 1 0.3]
    expr {[sndr_of $samples $count 4096 101] - $clean_db}
} -match range -result {-0.001 0.001}

# tone placement
test tone-above "a tone above its stated bin fails" -body {
    sndr_of [record $count {0.5 105} $rms] $count 4096 101
} -returnCodes error -result "largest in-band bin is 105, not the tone's bin 101"

test tone-below "a tone below its stated bin fails" -body {
    sndr_of [record $count {0.5 97} $rms] $count 4096 101
} -returnCodes error -result "largest in-band bin is 97, not the tone's bin 101"

test spur-below "a spur larger than the tone below it fails" -body {
    sndr_of [record $count {0.5 101 0.6 50} $rms] $count 4096 101
} -returnCodes error -result "largest in-band bin is 50, not the tone's bin 101"

test spur-above "a spur larger than the tone above it fails" -body {
    sndr_of [record $count {0.5 101 0.6 200} $rms] $count 4096 101
} -returnCodes error -result "largest in-band bin is 200, not the tone's bin 101"

test fraction "a tone a tenth of a bin off fails" -body {
    sndr_of [record $count {0.5 101.1} $rms] $count 4096 101
} -returnCodes error -match glob -result "tone at bin 101 is not coherent*"

test out-of-band "a tone whose lobe crosses the band edge fails" -body {
    sndr_of [record $count {0.5 4094} $rms] $count 4096 4094
} -returnCodes error -match glob -result "tone at bin 4094 leaves bins 1 to 4096 *"

test cycles-whole "a fractional cycle count fails" -body {
    sndr_of [record $count {0.5 101} $rms] $count 4096 101.5
} -returnCodes error -result "tone cycles '101.5' are not a whole number"

test count "a record that is not a power of two fails" -body {
    sndr_of [record 1000 {0.5 13}] 1000 100 13
} -returnCodes error -result "record of 1000 samples is not a power of two"

# ideal loop at -6 dBFS, 2^18 clocks, OSR 256
test ideal-loop "the ideal loop gives about 100 dB at OSR 256" -body {
    sndr_of [ideal_loop 262144 101 0.5] 2048000 4000 101
} -match range -result {99.1 100.3}

test ideal-script "the script gives the ideal loop's figure from a bit file" -body {
    set bits {}
    foreach sample [ideal_loop 262144 401 0.5] {
        lappend bits [expr {$sample > 0}]
    }
    set path [makeFile [join $bits \n] ideal.bits]
    lassign [run_script -bits $path -fs 2048000 -band 4000 -cycles 401 -points 262144] status output
    list $status [regexp {^sndr_db = (\S+)$} $output -> value] [{*}[within 99.1 100.3] $value]
} -result {0 1 1}

# bad input
test garbled "a file with a garbled line fails" -body {
    sndr::read_bits [case sndr_garbled.txt]
} -returnCodes error -match glob -result "line 517 of * is 'l', not a bit"

test short "a file whose bit count is not a power of two fails" -body {
    sndr::from_file [case sndr_short.txt] 2048000 4000 13
} -returnCodes error -result "record of 1000 samples is not a power of two"

test points "a file shorter than the run fails" -body {
    sndr::from_file [case sndr_short.txt] 2048000 4000 13 1024
} -returnCodes error -match glob -result "* holds 1000 bits, expected 1024"

test missing "a missing file fails" -body {
    sndr::read_bits [case sndr_missing.txt]
} -returnCodes error -match glob -result "cannot read bit file *"

test script-garbled "the script exits non-zero on a garbled file" -body {
    run_script -bits [case sndr_garbled.txt] -fs 2048000 -band 4000 -cycles 13
} -match glob -result {1 {sndr: line 517 of * is 'l', not a bit*}}

test script-missing "the script exits non-zero on a missing file" -body {
    run_script -bits [case sndr_missing.txt] -fs 2048000 -band 4000 -cycles 13
} -match glob -result {1 {sndr: cannot read bit file *}}

test script-option "the script exits non-zero without a band" -body {
    run_script -bits [case sndr_short.txt] -fs 2048000 -cycles 13
} -match glob -result {1 {sndr: missing -band*}}

cleanupTests
file delete -force $scratch
