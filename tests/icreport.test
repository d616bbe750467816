package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts icreport.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] icreport-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

proc case {name} {
    return [file join $::here cases $name]
}

proc contents {name} {
    set handle [open [case $name] r]
    set text [read $handle]
    close $handle
    return $text
}

set fit [case ic_fit.txt]
set op [case ic_op.txt]
set netlist [case ic_ota.spice]

# exit status and output of one icreport run
proc icreport {args} {
    set status 0
    if {[catch {exec tclsh $::script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# a case file with its text edited, as a scratch file
proc edited {name map} {
    return [makeFile [string map $map [contents $name]] edited_$name]
}

# one entry of the table: id_ua or ic of a device in a column such as "ota1 fast"
proc entry {output device column quantity} {
    set lines [split $output \n]
    set columns {}
    foreach field [lrange [split [lindex $lines 0] |] 1 end] {
        lappend columns [string trim $field]
    }
    set index [lsearch -exact $columns $column]
    if {$index < 0} {
        return "no column $column"
    }
    foreach line [lrange $lines 2 end] {
        set fields [split $line |]
        if {[lindex [lindex $fields 0] 0] eq $device} {
            set values [lindex $fields [expr {$index + 1}]]
            return [lindex $values [expr {$quantity eq "ic" ? 1 : 0}]]
        }
    }
    return "no device $device"
}

# known values
test icreport-pmos "a pmos uses the pmos ispec and its own w/l" -body {
    lassign [icreport $fit $op $netlist] status output
    list $status [entry $output m1 "ota1 fast" id_ua] [entry $output m1 "ota1 fast" ic] \
        [entry $output m1 "ota2 slow" ic]
} -result {0 1.8720 2.000 0.050}

test icreport-nmos "an nmos uses the nmos ispec and its own w/l" -body {
    lassign [icreport $fit $op $netlist] status output
    list [entry $output m2 "ota1 fast" ic] [entry $output m2 "ota2 fast" ic] \
        [entry $output m3 "ota1 slow" ic] [entry $output m3 "ota2 slow" ic]
} -result {0.500 10.000 1.250 0.625}

test icreport-columns "every ota appears in both modes" -body {
    lassign [icreport $fit $op $netlist] status output
    lmap field [lrange [split [lindex [split $output \n] 0] |] 1 end] {string trim $field}
} -result {{ota1 fast} {ota1 slow} {ota2 fast} {ota2 slow}}

test icreport-sizes "sizes come from the ota subcircuit only" -body {
    lassign [icreport $fit $op $netlist] status output
    lmap line [lrange [split $output \n] 2 end] {lrange $line 0 3}
} -result {{m1 pmos 16.00 2.00} {m2 nmos 15.60 6.50} {m3 nmos 0.80 2.00}}

test icreport-ispec-order "the pmos and nmos specific currents are not interchangeable" -body {
    set swapped [edited ic_fit.txt {ispec_n_na ispec_p_na ispec_p_na ispec_n_na}]
    lassign [icreport $swapped $op $netlist] status output
    list $status [entry $output m1 "ota1 fast" ic] [entry $output m2 "ota1 fast" ic]
} -result {0 0.867 1.154}

# missing inputs
test icreport-usage "two arguments are refused" -body {
    icreport $fit $op
} -match glob -result {1 {icreport: usage*}}

test icreport-no-fit "a missing fit file fails" -body {
    icreport [file join $scratch no_fit.txt] $op $netlist
} -match glob -result {1 {icreport: cannot read*no_fit.txt}}

test icreport-no-op "a missing operating-point file fails" -body {
    icreport $fit [file join $scratch no_op.txt] $netlist
} -match glob -result {1 {icreport: cannot read*no_op.txt}}

test icreport-no-netlist "a missing netlist fails" -body {
    icreport $fit $op [file join $scratch no_ota.spice]
} -match glob -result {1 {icreport: cannot read*no_ota.spice}}

# garbled fit
test icreport-fit-missing "a fit without the pmos ispec fails" -body {
    icreport [edited ic_fit.txt {ispec_p_na n_p_extra}] $op $netlist
} -match glob -result {1 {icreport: ispec_p_na missing*}}

test icreport-fit-text "a fit value that is no number fails" -body {
    icreport [edited ic_fit.txt {270.00 abc}] $op $netlist
} -match glob -result {1 {icreport: value 'abc' of ispec_n_na*}}

test icreport-fit-nan "a nan fit value fails" -body {
    icreport [edited ic_fit.txt {117.00 nan}] $op $netlist
} -match glob -result {1 {icreport: value 'nan' of ispec_p_na*}}

test icreport-fit-negative "a negative ispec fails" -body {
    icreport [edited ic_fit.txt {270.00 -270.00}] $op $netlist
} -match glob -result {1 {icreport: ispec_n_na missing or not positive*}}

# garbled operating point
test icreport-op-text "a current that is no number fails" -body {
    icreport $fit [edited ic_op.txt {3.24000E-07 3.24.000E-07}] $netlist
} -match glob -result {1 {icreport: current '3.24.000E-07' of ota1 m2*}}

test icreport-op-nan "a nan current fails" -body {
    icreport $fit [edited ic_op.txt {-1.17000E-07 nan}] $netlist
} -match glob -result {1 {icreport: current 'nan' of ota1 m1*}}

test icreport-op-inf "an infinite current fails" -body {
    icreport $fit [edited ic_op.txt {6.48000E-06 inf}] $netlist
} -match glob -result {1 {icreport: current 'inf' of ota2 m2*}}

test icreport-op-empty "a current line without a value fails" -body {
    icreport $fit [edited ic_op.txt {"= 1.08000E-06" =}] $netlist
} -match glob -result {1 {icreport: no value for ota2 m3 in fast mode*}}

test icreport-op-garbled "a current line without an equals sign fails" -body {
    icreport $fit [edited ic_op.txt {"id_fast_ota1_m2 =" "id_fast_ota1_m2"}] $netlist
} -match glob -result {1 {icreport: garbled line 'id_fast_ota1_m2 3.24000E-07'*}}

test icreport-op-unknown-mode "a mode other than fast or slow fails" -body {
    icreport $fit [edited ic_op.txt {id_fast_ota1_m1 id_fsat_ota1_m1}] $netlist
} -match glob -result {1 {icreport: unknown mode fsat for ota1 m1*}}

test icreport-op-device "a device without a current fails" -body {
    icreport $fit [edited ic_op.txt {"id_slow_ota2_m3 = 6.75000E-08" ""}] $netlist
} -match glob -result {1 {icreport: no current for ota2 m3 in slow mode}}

test icreport-op-twice "a current given twice fails" -body {
    icreport $fit [edited ic_op.txt {id_slow_ota2_m3 id_slow_ota2_m2}] $netlist
} -match glob -result {1 {icreport: current of ota2 m2 in slow mode given twice*}}

test icreport-op-mode "a mode missing for every device fails" -body {
    icreport $fit [edited ic_op.txt {id_slow_ota sl_ota}] $netlist
} -match glob -result {1 {icreport: no current for ota1 m1 in slow mode}}

test icreport-op-ota "an ota missing in one mode fails" -body {
    icreport $fit [edited ic_op.txt {id_slow_ota2 xx_slow_ota2}] $netlist
} -match glob -result {1 {icreport: no current for ota2 m1 in slow mode}}

test icreport-op-none "a file without currents fails" -body {
    icreport $fit $fit $netlist
} -match glob -result {1 {icreport: no device currents*}}

# garbled netlist
test icreport-netlist-no-ota "a netlist without the ota subcircuit fails" -body {
    icreport $fit $op [edited ic_ota.spice {".subckt ota " ".subckt ota_old "}]
} -match glob -result {1 {icreport: no ota devices*}}

test icreport-netlist-no-width "a device without w fails" -body {
    icreport $fit $op [edited ic_ota.spice {" w=15.6u" ""}]
} -match glob -result {1 {icreport: no w or l for M2*}}

test icreport-netlist-bad-width "a width that is no number fails" -body {
    icreport $fit $op [edited ic_ota.spice {w=0.8u w=0.8x}]
} -match glob -result {1 {icreport: bad size of M3*}}

cleanupTests
file delete -force $scratch
