package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts fingers.tcl]
source $script
configure {*}$argv

proc convert {name {ports {VDD VSS IN OUT}}} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return [fingers::convert $text $ports]
}

proc devices {text} {
    lsearch -all -inline -glob [split $text \n] X*sg13_hv*
}

test mirrored "two mirrored fingers become one device with each side's diffusion summed" -body {
    devices [convert fingers_pair.spice]
} -result {{X0 OUT IN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.6p as=0.6p pd=4u ps=4u} {X1 OUT IN mid VSS sg13_hv_nmos w=2u l=0.45u ng=2 ad=0.4p as=0.7p pd=6u ps=4u}}

test kept "capacitors and other devices pass unchanged" -body {
    set text [convert fingers_pair.spice]
    list [lsearch -inline [split $text \n] {X3 *}] [lsearch -inline [split $text \n] {C0 *}]
} -result {{X3 OUT mid cap_cmim l=5u w=5u} {C0 OUT VSS 1.5f}}

test order "the same extraction written in another order gives the same netlist" -body {
    set first [lrange [split [convert fingers_order_a.spice] \n] 1 end]
    set second [lrange [split [convert fingers_order_b.spice] \n] 1 end]
    list [expr {$first eq $second}] [lsearch -all -inline -glob $first C*]
} -result {1 {{C0 IN mid 0.2f} {C1 OUT VDD 0.7f} {C2 OUT VSS 1.5f}}}

test lengths "other lengths or finger widths are not merged" -body {
    llength [devices [convert fingers_lengths.spice]]
} -result 3

test ports "ports in another order fail" -body {
    convert fingers_pair.spice {VDD VSS OUT IN}
} -returnCodes error -result {extracted ports 'VDD VSS IN OUT' differ from 'VDD VSS OUT IN'}

test garbled "a width that is no number fails" -body {
    convert fingers_garbled.spice
} -returnCodes error -result {'1x' is no number}

test unfinished "a netlist without .ends fails" -body {
    convert fingers_no_ends.spice
} -returnCodes error -result {no complete .subckt in the extracted netlist}

test missing "a missing file fails from the command line" -body {
    catch {exec [info nameofexecutable] $script [file join $here cases none.spice] /dev/null VDD} message
    set message
} -match glob -result {fingers: couldn't open *none.spice*}

cleanupTests
