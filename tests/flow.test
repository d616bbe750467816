package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts flow.tcl]
source $script
configure {*}$argv

proc case {name} {
    return [file join $::here cases $name]
}

# router

test route-known "three violations in the report and in the router's last count" -body {
    flow::route_drc [case flow_route_drc.rpt] [case flow_route.log]
} -result 3

test route-clean "an empty report with a last count of zero is clean" -body {
    flow::route_drc [case flow_empty.rpt] [case flow_route_clean.log]
} -result 0

test route-disagree "a report that disagrees with the router's last count fails" -body {
    flow::route_drc [case flow_route_drc.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result "*flow_route_drc.rpt lists 3 violations, and *flow_route_clean.log counts 0"

test route-uncounted "a log without the router's count fails" -body {
    flow::route_drc [case flow_empty.rpt] [case flow_route_uncounted.log]
} -returnCodes error -match glob -result "no router violation count in *"

test route-garbled "a garbled box line fails" -body {
    flow::route_drc [case flow_route_drc_garbled.rpt] [case flow_route.log]
} -returnCodes error -match glob -result "unexpected line 6 in *flow_route_drc_garbled.rpt: *"

test route-cut "a report cut inside a violation fails" -body {
    flow::route_drc [case flow_route_drc_cut.rpt] [case flow_route.log]
} -returnCodes error -match glob -result "*flow_route_drc_cut.rpt ends inside a violation"

test route-missing "a missing report fails" -body {
    flow::route_drc [case flow_no_such.rpt] [case flow_route.log]
} -returnCodes error -match glob -result "cannot read *flow_no_such.rpt"

# antennas

test antenna-known "two violating nets in the report and in the checker's last count" -body {
    flow::antennas [case flow_antennas.rpt] [case flow_route.log]
} -result 2

test antenna-clean "an empty report with a last count of zero is clean" -body {
    flow::antennas [case flow_empty.rpt] [case flow_route_clean.log]
} -result 0

test antenna-disagree "a report that disagrees with the checker's last count fails" -body {
    flow::antennas [case flow_antennas.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result "*flow_antennas.rpt lists 2 nets, and *flow_route_clean.log counts 0"

test antenna-garbled "a line outside any net fails" -body {
    flow::antennas [case flow_antennas_garbled.rpt] [case flow_route.log]
} -returnCodes error -match glob -result "unexpected line 9 in *: Layer: Metal2"

test antenna-uncounted "a log without the checker's count fails" -body {
    flow::antennas [case flow_empty.rpt] [case flow_route_uncounted.log]
} -returnCodes error -match glob -result "no antenna net count in *"

# kit drc

test klayout-known "two violations, and the run exited 1" -body {
    flow::klayout_drc [case flow_klayout.lyrdb] 1
} -result 2

test klayout-clean "no violations, and the run exited 0" -body {
    flow::klayout_drc [case flow_klayout_clean.lyrdb] 0
} -result 0

test klayout-failed-run "a clean database from a run that exited 1 fails" -body {
    flow::klayout_drc [case flow_klayout_clean.lyrdb] 1
} -returnCodes error -match glob -result "the drc run exited with 1 and * holds 0 violations"

test klayout-passed-violations "violations from a run that exited 0 fail" -body {
    flow::klayout_drc [case flow_klayout.lyrdb] 0
} -returnCodes error -match glob -result "the drc run exited with 0 and * holds 2 violations"

test klayout-cut "a database cut short fails" -body {
    flow::klayout_drc [case flow_klayout_cut.lyrdb] 1
} -returnCodes error -match glob -result "* is not a complete report database"

test klayout-missing "a missing database fails" -body {
    flow::klayout_drc [case flow_no_such.lyrdb] 0
} -returnCodes error -match glob -result "cannot read *"

# slack

test setup-worst-last "the worse group is picked when it comes last" -body {
    flow::worst_slack [case flow_setup.rpt] max
} -result 190.2685

test setup-worst-first "the worse group is picked when it comes first" -body {
    flow::worst_slack [case flow_setup_worst_first.rpt] max
} -result 190.2685

test hold-known "the clock group's hold slack is below the removal slack" -body {
    flow::worst_slack [case flow_hold.rpt] min
} -result 0.3713

test hold-violated "a violated hold comes out negative, first or not" -body {
    flow::worst_slack [case flow_hold_violated.rpt] min
} -result -0.0421

test slack-swapped "hold paths read as setup fail" -body {
    flow::worst_slack [case flow_hold.rpt] max
} -returnCodes error -match glob -result "* holds a min path where only max paths belong"

test slack-garbled "a garbled slack fails" -body {
    flow::worst_slack [case flow_slack_garbled.rpt] min
} -returnCodes error -match glob -result "unparsed slack on line 58 of *: 0.37x3   slack (MET)"

test slack-marked "a negative slack marked as met fails" -body {
    flow::worst_slack [case flow_slack_marked.rpt] min
} -returnCodes error -match glob -result "slack -0.3713 marked MET on line 58 of *"

test slack-no-paths "a report without paths fails" -body {
    flow::worst_slack [case flow_no_paths.rpt] max
} -returnCodes error -match glob -result "no path in *"

test slack-missing "a missing report fails" -body {
    flow::worst_slack [case flow_no_such.rpt] max
} -returnCodes error -match glob -result "cannot read *"

# running the tools

test status-exit "a command's own exit status comes back" -setup {
    close [file tempfile log]
} -body {
    flow::status $log sh -c {echo routed; exit 3}
} -cleanup {
    file delete $log
} -result 3

test run-exit "a command that exits non-zero fails with its log's last lines" -setup {
    close [file tempfile log]
} -body {
    flow::run $log sh -c {echo step one; echo step two; exit 2}
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result "sh exited with 2, see *:\nstep one\nstep two"

test status-missing "a command that cannot start fails" -setup {
    close [file tempfile log]
} -body {
    flow::status $log no_such_tool_here
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result "no_such_tool_here failed (POSIX ENOENT *"

# the whole script

test no-flow "without the flow the script fails and prints no figure" -setup {
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) [case no_such_flow]
} -body {
    list [catch {exec [info nameofexecutable] $script -work [case no_such_work] 2>@1} output] $output \
        [file exists [case no_such_work]]
} -cleanup {
    unset ::env(FLOW_HOME)
    array set ::env $saved
} -match glob -result {1 {flow: FLOW_HOME is unset or holds no OpenROAD-flow-scripts Makefile*} 0}

test bad-option "an unknown option fails" -body {
    list [catch {exec [info nameofexecutable] $script -folder x 2>@1} output] $output
} -match glob -result {1 {flow: unknown option -folder *}}

cleanupTests
