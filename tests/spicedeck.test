package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts spicedeck.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spicedeck-test-[pid]]
file mkdir $scratch
configure {*}$argv

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set header [write header.spice "* tt\n.temp 27\n"]
set netlist [write cells.spice ".subckt inv a y\n.ends\n"]

test compose-1.1 {title first, then header and cells, then the bench with its project includes read in} -body {
    set bench [write bench.sp "bench title\n.include \$ROOT/tests/cases/spicedeck_part.sp\nv1 a 0 1\n.end\n"]
    split [spicedeck::compose $bench $header $netlist] \n
} -result [list {bench title} ".include \"[file join $scratch header.spice]\"" ".include \"[file join $scratch cells.spice]\"" \
    "* .include $root/tests/cases/spicedeck_part.sp" {* a part read in by a bench} {r1 a b 1k} {} {v1 a 0 1} .end {}]

test compose-1.2 {a file that includes itself fails} -body {
    set bench [write loop.sp "loop\n.include \$ROOT/tests/cases/spicedeck_self.sp\n"]
    spicedeck::compose $bench $header $netlist
} -returnCodes error -match glob -result {*spicedeck_self.sp includes itself}

test compose-1.3 {a missing header fails} -body {
    spicedeck::compose [write plain.sp "plain\n"] [file join $scratch absent.spice] $netlist
} -returnCodes error -match glob -result {cannot read *absent.spice}

test faults-1.1 {a clean log at the corner's temperature} -body {
    spicedeck::faults "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 10" 27
} -result {}

test faults-1.2 {an analysis at another temperature} -body {
    spicedeck::faults "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" 85
} -result {{analysis at 27.000000 C, not at the corner's 85 C}}

test faults-1.3 {a stop, an error line and an initial condition on a missing node} -body {
    spicedeck::faults [join {
        {Doing analysis at TEMP = 0.000000 and TNOM = 27.000000}
        {Warning : IC on non-existent node xdut.q}
        {doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-20}
        {Error: no such vector x1}
    } \n] 0
} -result {{Warning : IC on non-existent node xdut.q} {doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-20} {Error: no such vector x1}}

test faults-1.4 {a failed measure} -body {
    spicedeck::faults "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nmeas tran gbw when v(x)=1 failed!" 27
} -result {{meas tran gbw when v(x)=1 failed!}}

test faults-1.5 {a log with no analysis} -body {
    spicedeck::faults "Circuit: nothing" 27
} -result {{no analysis ran}}

test environment-1.1 {outside the sign-off the environment is missing} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    spicedeck::environment
} -cleanup {
    array set env $saved
} -returnCodes error -match glob -result {SIGNOFF_HEADER is not set*}

cleanupTests
file delete -force $scratch
