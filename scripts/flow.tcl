#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design sinc3
    variable platform ihp-sg13g2
    variable libraries {
        slow sg13g2_stdcell_slow_1p08V_125C
        fast sg13g2_stdcell_fast_1p32V_m40C
    }
    variable number {-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc flow::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# the number in the last matching line of a log
proc flow::last_count {log pattern what} {
    set counts [regexp -all -inline -line $pattern [read_text $log]]
    if {![llength $counts]} {
        error "no $what in $log"
    }
    return [lindex $counts end]
}

# detailed router: one violation is three lines (type, sources, box)
proc flow::route_drc {report log} {
    set count 0
    set expect type
    set row 0
    foreach line [split [read_text $report] \n] {
        incr row
        if {[string trim $line] eq ""} continue
        switch -regexp -- $line {
            {^\s*violation type: \S} { set found type }
            {^\s*srcs:} { set found srcs }
            {^\s*bbox = \(.*\) - \(.*\) on Layer \S+\s*$} { set found bbox }
            default { error "unexpected line $row in $report: $line" }
        }
        if {$found ne $expect} {
            error "line $row of $report holds $found where $expect was expected"
        }
        switch $found {
            type { set expect srcs; incr count }
            srcs { set expect bbox }
            bbox { set expect type }
        }
    }
    if {$expect ne "type"} {
        error "$report ends inside a violation"
    }
    set logged [last_count $log {Number of violations = (\d+)\.} "router violation count"]
    if {$logged != $count} {
        error "$report lists $count violations, and $log counts $logged"
    }
    return $count
}

# antenna checker: each violating net opens with "Net: NAME" and its pins follow indented
proc flow::antennas {report log} {
    set count 0
    set row 0
    foreach line [split [read_text $report] \n] {
        incr row
        if {[string trim $line] eq ""} continue
        if {[regexp {^Net: \S} $line]} {
            incr count
        } elseif {![regexp {^\s} $line]} {
            error "unexpected line $row in $report: $line"
        }
    }
    set logged [last_count $log {Found (\d+) net violations\.} "antenna net count"]
    if {$logged != $count} {
        error "$report lists $count nets, and $log counts $logged"
    }
    return $count
}

# klayout's report database; run_drc.py exits 1 exactly when it holds violations
proc flow::klayout_drc {database status} {
    set text [read_text $database]
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "$database is not a complete report database"
    }
    if {[regexp {<items\s*/>} $text]} {
        set count 0
    } elseif {[regexp {<items>(.*)</items>} $text -> items]} {
        set count [regexp -all {<item>} $items]
        if {[regexp -all {</item>} $items] != $count || [regexp -all {<category>} $items] != $count} {
            error "$database holds items without a category or an end"
        }
    } else {
        error "$database has no list of items"
    }
    if {$status ni {0 1} || ($status == 1) != ($count > 0)} {
        error "the drc run exited with $status and $database holds $count violations"
    }
    return $count
}

# report_checks output, one path per group: the worst slack of them all
proc flow::worst_slack {report type} {
    variable number
    set slacks {}
    set types {}
    set row 0
    foreach line [split [read_text $report] \n] {
        incr row
        if {[regexp {^\s*Path Type:\s*(\S+)\s*$} $line -> found]} {
            lappend types $found
            continue
        }
        if {![regexp {slack} $line]} continue
        if {![regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $line -> slack verdict]} {
            error "unparsed slack on line $row of $report: [string trim $line]"
        }
        if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack > 0)} {
            error "slack $slack marked $verdict on line $row of $report"
        }
        lappend slacks $slack
    }
    if {![llength $slacks]} {
        error "no path in $report"
    }
    if {[llength $types] != [llength $slacks]} {
        error "$report holds [llength $slacks] slacks for [llength $types] paths"
    }
    foreach found $types {
        if {$found ne $type} {
            error "$report holds a $found path where only $type paths belong"
        }
    }
    return [tcl::mathfunc::min {*}$slacks]
}

proc flow::parse_arguments {arguments} {
    variable root
    set work [file join $root build flow]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -work {
                if {![llength $arguments]} {
                    error "-work needs a folder"
                }
                set arguments [lassign $arguments work]
            }
            default { error "unknown option $option (usage: flow.tcl ?-work folder?)" }
        }
    }
    return [file normalize $work]
}

proc flow::tools {} {
    variable platform
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME is unset or holds no OpenROAD-flow-scripts Makefile"
    }
    if {![file isfile [file join $::env(FLOW_HOME) platforms $platform config.mk]]} {
        error "the flow has no $platform platform in $::env(FLOW_HOME)/platforms"
    }
    foreach tool {make openroad yosys klayout python3} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set deck [file join $kit ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    if {![file isfile $deck]} {
        error "the kit's drc runner $deck is missing"
    }
    return $deck
}

# runs a command with its output in a log and returns its exit status; a command that
# could not start or was killed fails with the log's last lines
proc flow::status {log args} {
    if {![catch {exec {*}$args >& $log}]} {
        return 0
    }
    if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
        return [lindex $::errorCode 2]
    }
    error "[file tail [lindex $args 0]] failed ([lrange $::errorCode 0 2]), see $log:\n[log_tail $log]"
}

proc flow::log_tail {log} {
    if {[catch {read_text $log} text]} {
        return ""
    }
    return [join [lrange [split [string trim $text] \n] end-14 end] \n]
}

proc flow::run {log args} {
    set code [status $log {*}$args]
    if {$code != 0} {
        error "[file tail [lindex $args 0]] exited with $code, see $log:\n[log_tail $log]"
    }
}

proc flow::stock_flow {work} {
    variable root
    variable design

    # abc hangs on a long TMPDIR
    set ::env(TMPDIR) /tmp
    set ::env(PYTHONDONTWRITEBYTECODE) 1

    # yosys's history and the gui's runtime files stay in the run folder
    set user [file join $work user]
    foreach {name folder} {XDG_RUNTIME_DIR runtime XDG_STATE_HOME state XDG_CONFIG_HOME config XDG_CACHE_HOME cache} {
        set ::env($name) [file join $user $folder]
        file mkdir $::env($name)
    }
    file attributes $::env(XDG_RUNTIME_DIR) -permissions 0700

    # a make that starts this script passes its -j, -k and job server down through MAKEFLAGS, and
    # the flow's steps then race for the files that one step leaves for the next
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }

    cd $work
    run [file join $work flow.log] make -j 1 -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow $design config.mk] \
        WORK_HOME=$work FLOW_HOME=$::env(FLOW_HOME) NUM_CORES=1 finish
}

proc flow::sta {work results corner library} {
    variable root
    variable design
    variable platform
    set folder [file join $work sta $corner]
    file mkdir $folder
    set setup [file join $folder setup.rpt]
    set hold [file join $folder hold.rpt]
    file delete $setup $hold

    set script [file join $folder sta.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        [list read_db [file join $results 6_final.odb]] \
        [list read_liberty [file join $::env(FLOW_HOME) platforms $platform lib $library.lib]] \
        "set ::clock_tree_built 1" \
        [list read_sdc [file join $root flow $design constraint.sdc]] \
        "set_propagated_clock \[all_clocks\]" \
        "set_timing_derate -early -cell_delay 0.95" \
        "set_timing_derate -late -cell_delay 1.05" \
        "set_timing_derate -early -net_delay 0.95" \
        "set_timing_derate -late -net_delay 1.05" \
        [list read_spef [file join $results 6_final.spef]] \
        "if {!\[check_setup -verbose\]} { error \"check_setup found unclocked or unconstrained parts\" }" \
        "report_parasitic_annotation" \
        [list report_checks -path_delay max -group_path_count 1 -digits 4 > $setup] \
        [list report_checks -path_delay min -group_path_count 1 -digits 4 > $hold]] \n]
    close $handle

    run [file join $folder sta.log] openroad -exit -no_init -threads 1 $script
    return [list [worst_slack $setup max] [worst_slack $hold min]]
}

proc flow::main {arguments} {
    variable design
    variable platform
    variable libraries
    set work [parse_arguments $arguments]
    set deck [tools]

    # fresh flow folders, so that no report of an earlier run is read
    file mkdir $work
    foreach folder {logs objects reports results user sta drc flow.log drc.log} {
        file delete -force [file join $work $folder]
    }
    set start [clock seconds]
    stock_flow $work

    set branch [file join $platform $design base]
    set results [file join $work results $branch]
    set reports [file join $work reports $branch]
    set logs [file join $work logs $branch]
    set routed [route_drc [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
    set antenna [antennas [file join $reports drt_antennas.log] [file join $logs 5_2_route.log]]

    # the kit's whole deck with its antenna rules, but no density rules, since the
    # block carries no metal fill of its own
    set drc [file join $work drc]
    set code [status [file join $work drc.log] python3 $deck --path=[file join $results 6_final.gds] \
        --topcell=$design --mp=1 --density_thr=1 --no_density --antenna --run_dir=$drc]
    set databases [glob -nocomplain -directory $drc *_full.lyrdb]
    if {[llength $databases] != 1} {
        error "the kit's drc left [llength $databases] merged report databases in $drc, see [file join $work drc.log]"
    }
    set layout [klayout_drc [lindex $databases 0] $code]

    set figures [list violations [expr {$routed + $antenna + $layout}]]
    foreach {corner library} $libraries {
        lassign [sta $work $results $corner $library] setup hold
        lappend figures setup_${corner}_ns [format %.4f $setup] hold_${corner}_ns [format %.4f $hold]
    }
    set notes [list "router $routed, antenna $antenna, kit drc $layout" \
        "flow and checks took [expr {[clock seconds] - $start}] s"]
    return [list $figures $notes]
}

if {[info script] eq $argv0} {
    if {[catch {flow::main $argv} outcome]} {
        puts stderr "flow: $outcome"
        exit 1
    }
    lassign $outcome figures notes
    foreach {name value} $figures {
        puts "$name = $value"
    }
    foreach note $notes {
        puts stderr "flow: $note"
    }
}
