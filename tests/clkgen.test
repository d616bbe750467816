package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
configure {*}$argv

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# nets of an xschem cell from its labels, supplies and clock input left out
proc cell_nets {path} {
    set nets {}
    foreach {match net} [regexp -all -inline {\{name=l\d+ lab=(\w+)\}} [read_text $path]] {
        lappend nets [string tolower $net]
    }
    if {![llength $nets]} {
        error "no labelled nets in $path"
    }
    return [lsort -unique [lsearch -all -inline -not -regexp $nets {^(vdd|vss|clk)$}]]
}

# nets that a bench holds against the rails in its foreach loop
proc watched_nets {path} {
    if {![regexp -line {^foreach node (.+)$} [read_text $path] -> list]} {
        error "no rail check in $path"
    }
    set nets {}
    foreach node $list {
        regsub {^xdut\.} $node {} node
        lappend nets [string tolower $node]
    }
    return [lsort -unique $nets]
}

test clkgen-watched "the rail check covers every net of the clock generator" -body {
    set cell [cell_nets [file join $root cells clkgen.sch]]
    set bench [watched_nets [file join $root benches clkgen.sp]]
    list [llength $cell] [expr {$cell eq $bench}]
} -result {22 1}

test clkgen-missing "a missing schematic fails" -body {
    cell_nets [file join $here cases no_such_cell.sch]
} -returnCodes error -match glob -result "cannot read*"

test clkgen-garbled "a deck without the rail check fails" -body {
    watched_nets [file join $here cases garbled.txt]
} -returnCodes error -match glob -result "no rail check*"

cleanupTests
