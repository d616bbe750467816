package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts logicbench.tcl]
configure {*}$argv
cd $root

set work [makeDirectory logic_work]
set params [file join $here cases logic_fast.params]

# a copy of the decimator with one line changed
proc variant {name from to} {
    set handle [open rtl/sinc3.sv r]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "'$from' is not in rtl/sinc3.sv"
    }
    set path [file join $::work $name.sv]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

test count-known "the count is read among other lines" -body {
    logic::count "words = 175\nfailures = 3\nsinc3_tb.sv:135: \$finish called" failures
} -result 3

test count-missing "a log without the count fails" -body {
    logic::count "words = 175\n" failures
} -returnCodes error -result "no 'failures = N' line"

test count-garbled "a count that is not a whole number fails" -body {
    logic::count "failures = 3x\n" failures
} -returnCodes error -result "'failures = 3x' is not a count"

test count-negative "a negative count fails" -body {
    logic::count "failures = -1\n" failures
} -returnCodes error -result "'failures = -1' is not a count"

test count-twice "a count printed twice fails" -body {
    logic::count "failures = 0\nfailures = 2\n" failures
} -returnCodes error -result "'failures' printed 2 times"

test bench-clean "the decimator as written gives no failure" -body {
    logic::simulate $work failures $params
} -result 0

test bench-comb "a comb with the wrong delay register is caught" -body {
    expr {[logic::simulate $work failures $params \
        [variant comb {comb2 = comb1 - delay2} {comb2 = comb1 - delay1}]] > 100}
} -result 1

test bench-inverted "an inverted bitstream is caught" -body {
    expr {[logic::simulate $work failures $params \
        [variant inverted {integrator1 + WIDTH'(din)} {integrator1 + WIDTH'(!din)}]] > 100}
} -result 1

test bench-late "a valid strobe one clock late is caught" -body {
    expr {[logic::simulate $work failures $params \
        [variant late {valid <= &phase;} {valid <= phase == '0;}]] > 100}
} -result 1

test bench-no-params "the model without its parameters fails" -body {
    logic::simulate $work failures [file join $work missing.params]
} -returnCodes error -match glob -result "vvp of failures failed*"

test reset-clean "the decimator as written leaves no output bit unknown" -body {
    logic::simulate $work reset_unknowns ""
} -result 0

# the third delay register unknown spoils all 25 bits of the first word, which stands for 256
# samples, and holds a known value through the second reset
test reset-delay "a delay register left out of reset leaves the first word unknown" -body {
    logic::simulate $work reset_unknowns "" [variant unreset {delay3 <= '0;} {}]
} -result 6400

test reset-valid "a valid strobe left out of reset is unknown until its first clock" -body {
    expr {[logic::simulate $work reset_unknowns "" [variant novalid {valid <= 1'b0;} {}]] > 0}
} -result 1

cleanupTests
