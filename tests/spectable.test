package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts spectable.tcl]
configure {*}$argv

set cases [file join $here cases spectable]

# the cells of one row of the table, after its name
proc cells {text name} {
    set lines [split $text \n]
    set at [lsearch -exact $lines "   * - $name"]
    if {$at < 0} {
        error "no row $name"
    }
    set result {}
    foreach line [lrange $lines $at+1 $at+5] {
        lappend result [string range $line 7 end]
    }
    return $result
}

set table [spectable::table [file join $cases report.json] [list [file join $cases rows.toml]]]

test met "a met row gives its limit, worst figure, corner and source" -body {
    cells $table dc_fast
} -result {{fast-scan sinc2 error} {at most 1 % FS} {0.1465 % FS} ff_hot {schematic, met}}

test unmet "an unmet agreement row says so and names the model" -body {
    cells $table agreement
} -result {{model against transistors} {at most 0.5 % FS} {0.62 % FS} {tt sample 2} {model against schematic, not met}}

test stretch "a stretch row is marked" -body {
    lindex [cells $table sndr] end
} -result {model, met (stretch, gates nothing)}

test pending "a pending row gives its reason and no figure" -body {
    lrange [cells $table flow_violations] 1 end
} -result {{at most 0} {not measured} {} {routed layout, OpenROAD, pending: not routed yet}}

test corners "the corner list is not a row" -body {
    string match "*- corners*" $table
} -result 0

test no-limit "a row without a limit fails" -body {
    set path [makeFile "\[\[spec\]\]\nname = \"dc_fast\"\nfigure = \"dc_fast.error_pct\"\n" nolimit.toml]
    spectable::table [file join $cases report.json] [list $path]
} -returnCodes error -result {row dc_fast: row without a limit}

test garbled "a result that can't be read fails" -body {
    spectable::table [file join $cases garbled.json] [list [file join $cases rows.toml]]
} -returnCodes error -result {unread result '0.1465 percent, worst at ff_hot'}

test unknown-row "a row that the configuration lacks fails" -body {
    spectable::table [file join $cases report.json] [list [file join $cases rows.toml] ]
    spectable::table [file join $cases report.json] {}
} -returnCodes error -match glob -result {row dc_fast is not in *}

test missing "a missing report fails" -body {
    spectable::table [file join $cases none.json] [list [file join $cases rows.toml]]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
