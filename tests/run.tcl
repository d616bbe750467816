#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

# each file runs in its own tclsh, and one that ends without a summary
# line counts as a failure
set passed 0
set failed 0
foreach path $files {
    set name [file tail $path]
    catch {exec [info nameofexecutable] $path 2>@1} output
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
            $output -> total good skipped bad]} {
        puts "$name: no summary, counted as one failure"
        incr failed
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped tests counted as failures"
    }
    incr passed $good
    incr failed [expr {$bad + $skipped}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
