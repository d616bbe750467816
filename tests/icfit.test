package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts icfit.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] icfit-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

# exit status and output of one icfit run
proc icfit {args} {
    set status 0
    if {[catch {exec tclsh $::script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name"
    }
    return $value
}

# numbers within 2 percent, element by element
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 0.02 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch within within

# simplified ekv drain current in saturation with the source at 0 V
# solves exp(u) + u - ln 2 = (vgs - vt0) / (n ut) for u = ln(sqrt(1 + 4 ic) - 1)
proc ekv {vgs threshold slope ispec thermal} {
    set x [expr {($vgs - $threshold) / ($slope * $thermal)}]
    set u [expr {$x < 1.0 ? $x + log(2.0) : log($x)}]
    for {set i 0} {$i < 100} {incr i} {
        set step [expr {(exp($u) + $u - log(2.0) - $x) / (exp($u) + 1.0)}]
        set u [expr {$u - $step}]
        if {abs($step) < 1e-13} {
            break
        }
    }
    set e [expr {exp($u)}]
    return [expr {$ispec * $e * (2.0 + $e) / 4.0}]
}

# sweep rows as the ic bench writes them, ispec in nA per square
proc sweep {args} {
    array set setting {
        temp 27.0 w 10.0 l 1.0 top 3.3 leak 0.0
        vt_n 0.70 n_n 1.32 ispec_n 270.0
        vt_p 0.75 n_p 1.53 ispec_p 117.0
    }
    array set setting $args
    set thermal [expr {1.380649e-23 * ($setting(temp) + 273.15) / 1.602176634e-19}]
    set squares [expr {$setting(w) / $setting(l)}]
    set rows {}
    for {set k 0} {$k * 0.005 <= $setting(top) + 1e-9} {incr k} {
        set vgs [expr {$k * 0.005}]
        set nmos [expr {$setting(leak) + [ekv $vgs $setting(vt_n) $setting(n_n) [expr {1e-9 * $setting(ispec_n) * $squares}] $thermal]}]
        set pmos [expr {$setting(leak) + [ekv $vgs $setting(vt_p) $setting(n_p) [expr {1e-9 * $setting(ispec_p) * $squares}] $thermal]}]
        lappend rows [list $vgs $vgs $nmos $pmos $setting(temp) $setting(w) $setting(l)]
    }
    return $rows
}

proc write_sweep {name rows {header {v-sweep vgs id_n id_p temp_c w_um l_um}}} {
    set lines [list " [join $header {  }]"]
    foreach row $rows {
        set fields {}
        foreach value $row {
            if {[string is double -strict $value] && ![catch {format %.7e $value} text]} {
                set value $text
            }
            lappend fields $value
        }
        lappend lines " [join $fields {  }]"
    }
    return [makeFile [join $lines \n] $name]
}

# a copy of the rows with one field replaced
proc changed {rows row column value} {
    lset rows $row $column $value
    return $rows
}

proc fitted {output} {
    set values {}
    foreach name {ispec_n_na n_n ispec_p_na n_p} {
        lappend values [figure $output $name]
    }
    return $values
}

set nominal [sweep]

# known curves
test icfit-known "ekv curves give back their ispec and n" -body {
    lassign [icfit [write_sweep nominal.dat $nominal]] status output
    list $status {*}[fitted $output]
} -match within -result {0 270.0 1.32 117.0 1.53}

test icfit-swapped "the nmos curve in the pmos column moves with it" -body {
    set rows {}
    foreach row $nominal {
        lassign $row sweep vgs nmos pmos temp w l
        lappend rows [list $sweep $vgs $pmos $nmos $temp $w $l]
    }
    lassign [icfit [write_sweep swapped.dat $rows]] status output
    list $status {*}[fitted $output]
} -match within -result {0 117.0 1.53 270.0 1.32}

test icfit-squares "ispec is per square of the swept device" -body {
    lassign [icfit [write_sweep narrow.dat [sweep w 4.0 l 0.5]]] status output
    list $status [figure $output ispec_n_na] [figure $output ispec_p_na]
} -match within -result {0 270.0 117.0}

test icfit-hot "n uses the thermal voltage of the sweep temperature" -body {
    lassign [icfit [write_sweep hot.dat [sweep temp 85.0 n_n 1.25 n_p 1.41 ispec_n 310.0 ispec_p 96.0]]] status output
    list $status [figure $output fit_temp_c] {*}[fitted $output]
} -match within -result {0 85.0 310.0 1.25 96.0 1.41}

test icfit-leakage "a 1 pA junction floor leaves the fit within 2 percent" -body {
    lassign [icfit [write_sweep leaky.dat [sweep leak 1e-12]]] status output
    list $status {*}[fitted $output]
} -match within -result {0 270.0 1.32 117.0 1.53}

test icfit-signoff-dir "the sweep is found in SIGNOFF_DIR" -setup {
    set folder [file join $scratch run]
    file mkdir $folder
    file copy -force [write_sweep nominal.dat $nominal] [file join $folder ic_sweep.dat]
    set env(SIGNOFF_DIR) $folder
} -body {
    lassign [icfit] status output
    list $status [figure $output ispec_n_na]
} -cleanup {
    unset env(SIGNOFF_DIR)
    file delete -force $folder
} -match within -result {0 270.0}

# inputs that must fail
test icfit-missing-file "a missing sweep file fails" -body {
    icfit [file join $scratch no_such.dat]
} -match glob -result {1 {icfit: cannot read sweep file*}}

test icfit-no-file "no argument and no SIGNOFF_DIR fails" -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    icfit
} -match glob -result {1 {icfit: no sweep file given*}}

test icfit-empty "an empty sweep file fails" -body {
    icfit [makeFile "" empty.dat]
} -match glob -result {1 {icfit: column * missing*}}

test icfit-column "a missing id_p column fails" -body {
    set rows {}
    foreach row $nominal {
        lappend rows [lreplace $row 3 3]
    }
    icfit [write_sweep no_pmos.dat $rows {v-sweep vgs id_n temp_c w_um l_um}]
} -match glob -result {1 {icfit: column id_p missing*}}

test icfit-text "a current that is no number fails" -body {
    icfit [write_sweep text.dat [changed $nominal 300 2 abc]]
} -match glob -result {1 {icfit: non-numeric value 'abc' in column id_n*}}

test icfit-nan "a nan current fails" -body {
    icfit [write_sweep nan.dat [changed $nominal 300 3 nan]]
} -match glob -result {1 {icfit: non-numeric value 'nan' in column id_p*}}

test icfit-inf "an infinite current fails" -body {
    icfit [write_sweep inf.dat [changed $nominal 300 2 inf]]
} -match glob -result {1 {icfit: non-numeric value 'inf' in column id_n*}}

test icfit-short-row "a cut-off last row fails" -body {
    icfit [write_sweep cut.dat [lreplace $nominal end end [lrange [lindex $nominal end] 0 3]]]
} -match glob -result {1 {icfit: row of 4 fields*}}

test icfit-few "30 points are too few" -body {
    icfit [write_sweep few.dat [lrange $nominal 0 29]]
} -match glob -result {1 {icfit: only 30 sweep points*}}

test icfit-sign "negative nmos currents fail" -body {
    set rows {}
    foreach row $nominal {
        lappend rows [lset row 2 [expr {-[lindex $row 2]}]]
    }
    icfit [write_sweep negative.dat $rows]
} -match glob -result {1 {icfit: no weak-inversion region*}}

test icfit-weak-only "a sweep that stops in weak inversion fails" -body {
    icfit [write_sweep weak.dat [sweep top 0.6]]
} -match glob -result {1 {icfit: gm/id never falls*}}

test icfit-usage "two files are refused" -body {
    set path [write_sweep nominal.dat $nominal]
    icfit $path $path
} -match glob -result {1 {icfit: usage*}}

cleanupTests
file delete -force $scratch
