#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "dcpost: $message"
    exit 1
}

proc main {arguments} {
    set fastbias [expr {[lindex $arguments 0] eq "-fastbias"}]
    if {$fastbias} {
        set arguments [lrange $arguments 1 end]
    }
    set folder [measure::run_folder $arguments]

    set required {vdd vddd tstop t_pos t_neg u_pos u_neg wait power_from power_to}
    if {$fastbias} {
        lappend required fastbias_from fastbias_to
    }
    set params [measure::read_params [file join $folder params.txt] $required]
    foreach name $required {
        set $name [dict get $params $name]
    }
    if {!($t_pos < $t_neg && $t_neg < $tstop)} {
        error "input change times t_pos = $t_pos and t_neg = $t_neg do not lie in order before tstop = $tstop"
    }

    # bits and sinc2 outputs
    set record [measure::sinc2_record $folder $tstop $vddd]
    set wave [dict get $record wave]
    set times [dict get $record times]
    set outputs [dict get $record outputs]

    set segments [measure::dc_segments $times $t_pos $t_neg $wait $u_pos $u_neg]
    set results [measure::judge $outputs $segments]
    lassign $results positive negative

    set supplies [list i(vdd) $vdd i(vddd) $vddd]
    set figures [list \
        err_pct [format %.4f [measure::worst_pct $results]] \
        err_pos_pct [format %.4f [dict get $positive worst_pct]] \
        err_neg_pct [format %.4f [dict get $negative worst_pct]] \
        positions_pos [dict get $positive positions] \
        positions_neg [dict get $negative positions] \
        sinc2_pos [format %.5f [dict get $positive mean]] \
        sinc2_neg [format %.5f [dict get $negative mean]] \
        power_uw [format %.3f [measure::power $wave $supplies $power_from $power_to]]]

    # second transient with MODE held high
    if {$fastbias} {
        set held [measure::read_wave [file join $folder fastbias.txt]]
        lappend figures power_fastbias_uw \
            [format %.3f [measure::power $held $supplies $fastbias_from $fastbias_to]]
    }
    return $figures
}

if {[catch {main $argv} figures]} {
    fail $figures
}
foreach {name value} $figures {
    puts "$name = $value"
}
