# first integrator: ota, cmfb, ten tgates and the cs1/ci1 array on a metal5 spine
# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/int1.tcl

# device sizes from cells/ota.sch, cells/cmfb.sch and cells/tgate.sch
# m5 and m6 are each drawn as two devices of six fingers, which extract as the same twelve
# name kind drain gate source bulk w l fingers, with w the total width
set ota_devices {
    m1  p IREF  IREF  VDD   VDD  2    2   1
    m2  p tail  IREF  VDD   VDD  16   2   8
    m3  p xp    INP   tail  tail 32   1.5 4
    m4  p xn    INN   tail  tail 32   1.5 4
    m5a n xp    vbn   VSS   VSS  7.8  6.5 6
    m5b n xp    vbn   VSS   VSS  7.8  6.5 6
    m6a n xn    vbn   VSS   VSS  7.8  6.5 6
    m6b n xn    vbn   VSS   VSS  7.8  6.5 6
    m7  p gp    pd    VDD   VDD  4    2   2
    m8  p gn    pd    VDD   VDD  4    2   2
    m9  n gp    vbn2  xp    VSS  2    2   1
    m10 n gn    vbn2  xn    VSS  2    2   1
    m11 p xp    vbp2  gp    VDD  2    2   1
    m12 p xn    vbp2  gn    VDD  2    2   1
    m13 p OUTP  gp    VDD   VDD  18   2   10
    m14 p OUTN  gn    VDD   VDD  18   2   10
    m15 n OUTP  xp    VSS   VSS  8    2   10
    m16 n OUTN  xn    VSS   VSS  8    2   10
    m17 p vbn2  IREF  VDD   VDD  2    2   1
    m18 n vbn2  vbn2  vbn1  VSS  2    2   1
    m19 n vbn1  vbn1  VSS   VSS  0.8  2   1
    m20 p vbp1  vbp1  VDD   VDD  1.8  2   1
    m21 p vbp2  vbp2  vbp1  VDD  2    2   1
    m22 n vbp2  vbn1  VSS   VSS  0.8  2   1
    m23 p vbn   IREF  VDD   VDD  1    2   1
    m24 n vbn   vbn   VSS   VSS  1.3  6.5 1
    m25 n pd    CMC   VSS   VSS  2.6  6.5 2
    m26 p pd    pd    VDD   VDD  2    2   1
    m27 n OUTP  VDD   zp    VSS  0.7  2   1
    m28 p zp    VSS   OUTP  VDD  1.9  2   1
    m29 n OUTN  VDD   zn    VSS  0.7  2   1
    m30 p zn    VSS   OUTN  VDD  1.9  2   1
    m31 p CMREF IREF  VDD   VDD  1    2   1
    m32 n CMREF CMREF VSS   VSS  1.3  6.5 1
}
# name top bottom side (um)
set ota_caps {
    c1 xp zp 13.3
    c2 xn zn 13.3
    c3 gp zp 13.3
    c4 gn zn 13.3
}
# rows bottom first, the p half left of the bar and the n half mirrored right of it
set ota_rows {
    {m5a m24 | m32 m6a}
    {m5b m19 m22 m18 | m25 m6b}
    {m9 m15 m27 | m29 m16 m10}
    {m11 m13 m28 m7 m20 | m26 m21 m8 m30 m14 m12}
    {m3 m1 m17 m23 m31 | m2 m4}
    {c1 c3 | c4 c2}
}
set ota_ports {VDD VSS INP INN OUTP OUTN CMC CMREF IREF}
set ota_sides {
    xp left gp left zp left OUTP left INP left
    xn right gn right zn right OUTN right INN right
}
set ota_sensitive {xp xn gp gn zp zn pd OUTP OUTN INP INN}
# riser columns from the devices outward
set ota_risers {
    left {xp gp zp OUTP INP VSS VDD}
    right {xn gn zn OUTN INN VSS VDD}
    centre {pd VSS VDD}
}
set ota_port_order {VSS OUTP VDD OUTN VSS INP VDD INN VSS CMC VDD CMREF IREF VSS}

set cmfb_devices {
    m1  p VCM   P2B rpb   VDD 1   0.45 1
    m2  n rpb   P2  VCM   VSS 0.5 0.45 1
    m3  p CMREF P2B rpt   VDD 1   0.45 1
    m4  n rpt   P2  CMREF VSS 0.5 0.45 1
    m5  p OUTP  P1B rpb   VDD 1   0.45 1
    m6  n rpb   P1  OUTP  VSS 0.5 0.45 1
    m7  p CMC   P1B rpt   VDD 1   0.45 1
    m8  n rpt   P1  CMC   VSS 0.5 0.45 1
    m9  p VCM   P2B rnb   VDD 1   0.45 1
    m10 n rnb   P2  VCM   VSS 0.5 0.45 1
    m11 p CMREF P2B rnt   VDD 1   0.45 1
    m12 n rnt   P2  CMREF VSS 0.5 0.45 1
    m13 p OUTN  P1B rnb   VDD 1   0.45 1
    m14 n rnb   P1  OUTN  VSS 0.5 0.45 1
    m15 p CMC   P1B rnt   VDD 1   0.45 1
    m16 n rnt   P1  CMC   VSS 0.5 0.45 1
}
set cmfb_caps {
    c1 CMC OUTP 9.9
    c2 rpt rpb  5.7
    c3 CMC OUTN 9.9
    c4 rnt rnb  5.7
}
set cmfb_rows {
    {m2 m4 m6 m8 m10 m12 m14 m16}
    {m1 m3 m5 m7 m9 m11 m13 m15}
}
set cmfb_ports {VDD VSS OUTP OUTN CMC CMREF VCM P1 P1B P2 P2B}

set tgate_devices {
    m1 p B ENB A VDD 2 0.45 1
    m2 n A EN  B VSS 1 0.45 1
}
set tgate_rows {{m2 m1}}
set tgate_ports {A B EN ENB VDD VSS}

# int1 switches: instance A B EN ENB, from the int1 network
set switches {
    sinp inp  botp p1   p1b
    sinn inn  botn p1   p1b
    srpp refp botp selp selpb
    srnp refn botp seln selnb
    srnn refn botn selp selpb
    srpn refp botn seln selnb
    stcp topp vcm  p1e  p1eb
    stcn topn vcm  p1e  p1eb
    stsp topp sump p2e  p2eb
    stsn topn sumn p2e  p2eb
}

# cs1 and ci1 units, bottom row first: A = ci1 p side, B = ci1 n side, a = cs1 p side, b = cs1 n side
set unit 12.86
set unit_pitch 16.0
set array {
    AAAAAAAA
    BBBBBBBB
    ABabbaBA
    ABabbaBA
    BBBBBBBB
    AAAAAAAA
}
array set unit_top    {A sump B sumn a topp b topn D vss}
array set unit_bottom {A outp B outn a botp b botn D vss}

set int1_ports {vdd vss inp inn outp outn vcm refp refn iref p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb}

# spine lines left to right, shield lines on vss
# the clock and select lines stay left of the plates and summing nodes and span the whole stack,
# so the tracks of a p and an n net cross the same ones and no clock track passes under a plate or
# summing-node line. The other lines span only their own tracks, which keeps the inputs light.
# shields also keep the clocks off cmc, which has no dc path.
set spine_order {
    vdd inp inn vss outp outn vcm cmref cmc iref refp refn shield
    p1 p1b p2 p2b p1e p1eb p2e p2eb selp selpb seln selnb shield
    botp shield botn shield topp shield topn shield sump shield sumn shield
}
set spine_whole {p1 p1b p2 p2b p1e p1eb p2e p2eb selp selpb seln selnb}

set track_pitch 0.8
set spine_pitch 1.0

# drawing
proc snap {v} { expr {round($v * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc dot {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc bbox {instance} {
    select cell $instance
    set found [box values]
    select clear
    return $found
}

proc pin {net layer x y} {
    dot $layer $x $y 0.2
    label $net c $layer
    port make
}

# transistors
# Each finger's stripe, gate pad and the guard ring corner go down or up on metal3 to a metal4 track.
# The positions below follow the kit generator: finger pitch l + 0.38, gate pads 0.22 beyond the channel,
# ring 0.51 outside the outer stripes and 0.59 below the channel.
proc mos {name spec x y} {
    lassign $spec kind drain gate source bulk w l fingers
    set finger [expr {double($w) / $fingers}]
    set device [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    box values $x $y $x $y
    magic::gencell sg13g2::$device $name w $finger l $l nf $fingers guard 1
    lassign [bbox $name] x1 y1 x2 y2
    select cell $name
    move e [expr {$x - $x1}]
    move n [expr {$y - $y1}]
    lassign [bbox $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set half [expr {$finger / 2.0}]
    set ends {}

    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
        lappend ends [list [expr {$k % 2 ? $source : $drain}] $sx [expr {$cy + 0.2}] down]
        dot via2 $sx $cy 0.2
    }

    # metal2 minimum area on short stripes and narrow gate pads
    if {$fingers == 1 && $finger < 0.85} {
        set left [expr {$cx - $pitch / 2.0}]
        set right [expr {$cx + $pitch / 2.0}]
        set low [expr {$cy - $half + 0.03}]
        set high [expr {$cy + $half - 0.03}]
        rect metal2 [expr {$left - 0.3}] $low [expr {$left + 0.1}] $high
        rect metal2 [expr {$right - 0.1}] $low [expr {$right + 0.3}] $high
    }
    set pad [expr {$pitch - 0.6}]
    for {set k 0} {$k < $fingers} {incr k} {
        set gx [expr {$cx + ($k + 0.5 - $fingers / 2.0) * $pitch}]
        set gy [expr {$cy + $half + 0.22}]
        if {$pad < 0.5} {
            rect metal2 [expr {$gx - $pad / 2}] [expr {$gy - 0.14}] [expr {$gx + $pad / 2}] [expr {$gy + 0.6}]
            rect metal2 [expr {$gx - $pad / 2}] [expr {2 * $cy - $gy + 0.14}] [expr {$gx + $pad / 2}] [expr {2 * $cy - $gy - 0.6}]
        }
        dot via2 $gx $gy 0.2
        lappend ends [list $gate $gx [expr {$gy - 0.2}] up]
    }

    set rx [expr {$cx - $fingers * $pitch / 2.0 - 0.51}]
    set ry [expr {$cy - $half - 0.59}]
    dot metal1 $rx $ry 0.36
    dot via1 $rx $ry 0.2
    rect metal2 [expr {$rx - 0.1}] [expr {$ry + 0.15}] [expr {$rx + 0.1}] [expr {$ry - 0.65}]
    dot via2 $rx [expr {$ry - 0.5}] 0.2
    lappend ends [list $bulk $rx [expr {$ry - 0.3}] down]
    return $ends
}

# mim capacitor, bottom plate tapped at a metal5 corner and top plate by a topmetal1 tab on the left
proc mim {name top bottom side x y} {
    set plate [expr {$side / 2.0 + 0.6}]
    box values $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    lassign [bbox $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set edge [expr {$cx - $side / 2.0}]
    set ends {}

    set bx [expr {$cx + 2.0}]
    set by [expr {$cy - $side / 2.0 - 0.3}]
    dot via4 $bx $by 0.2
    vwire metal4 $bx [expr {$cy - $plate - 0.7}] [expr {$by + 0.1}] 0.3
    dot via3 $bx [expr {$cy - $plate - 0.5}] 0.2
    lappend ends [list $bottom $bx [expr {$cy - $plate - 0.3}] down]

    set tx [expr {$edge - 2.4}]
    rect metal6 [expr {$edge - 3.2}] [expr {$cy - 0.82}] [expr {$edge + 1.0}] [expr {$cy + 0.82}]
    rect metal5 [expr {$tx - 0.5}] [expr {$cy - 1.6}] [expr {$tx + 0.5}] [expr {$cy + 0.5}]
    dot via5 $tx $cy 0.62
    dot via4 $tx [expr {$cy - 1.2}] 0.2
    vwire metal4 $tx [expr {$cy - 2.0}] [expr {$cy - 1.05}] 0.3
    dot via3 $tx [expr {$cy - 1.8}] 0.2
    lappend ends [list $top $tx [expr {$cy - 1.6}] down]
    return [list $ends [expr {$cx + $plate}]]
}

# metal4 tracks of one bundle, by net
proc bundle {nets y} {
    global track_pitch
    set found {}
    foreach net $nets {
        if {![dict exists $found $net]} {
            dict set found $net $y
            set y [expr {$y + $track_pitch}]
        }
    }
    return $found
}

# metal3 from each end to its track, and a via3 on it
proc drop {ends tracks direction} {
    foreach end $ends {
        lassign $end net x y way
        if {$way ne $direction} continue
        set ty [dict get $tracks $net]
        set over [expr {$ty > $y ? 0.25 : -0.25}]
        vwire metal3 $x $y [expr {$ty + $over}] 0.2
        dot via3 $x $ty 0.2
    }
}

# a leaf of transistor rows and a row of capacitors on top, bottom row first
# Every bundle spans the leaf; nets in more than one bundle meet on metal3 risers at the right.
proc leaf {cell devices caps rows ports} {
    global track_pitch leaf_tracks leaf_edge
    load $cell -silent
    set specs {}
    foreach {name kind drain gate source bulk w l fingers} $devices {
        dict set specs $name [list $kind $drain $gate $source $bulk $w $l $fingers]
    }
    set bundles {}
    set xmax 0
    set y 0.5

    foreach row $rows {
        set low {}
        set high {}
        foreach name $row {
            lassign [dict get $specs $name] kind drain gate source bulk
            foreach net [list $drain $source $bulk] { if {$net ni $low} { lappend low $net } }
            if {$gate ni $high} { lappend high $gate }
        }
        set tracks [bundle $low $y]
        set y [expr {$y + [llength $low] * $track_pitch + 1.0}]
        set x 0
        set previous ""
        set ends {}
        set top $y
        foreach name $row {
            set spec [dict get $specs $name]
            set well "[lindex $spec 0][lindex $spec 4]"
            if {$previous ne "" && $well ne $previous} { set x [expr {$x + 2.0}] }
            if {$well eq $previous && [lindex $spec 0] eq "p"} { set x [expr {$x - 1.0}] }
            set previous $well
            set ends [concat $ends [mos $name $spec $x $y]]
            lassign [bbox $name] x1 y1 x2 y2
            set x [expr {$x2 + 1.0}]
            set top [expr {max($top, $y2)}]
        }
        set xmax [expr {max($xmax, $x)}]
        drop $ends $tracks down
        set y [expr {$top + 1.0}]
        set gates [bundle $high $y]
        drop $ends $gates up
        set y [expr {$y + [llength $high] * $track_pitch + 1.0}]
        lappend bundles $tracks $gates
    }

    if {[llength $caps]} {
        set nets {}
        foreach {name top bottom side} $caps {
            foreach net [list $top $bottom] { if {$net ni $nets} { lappend nets $net } }
        }
        set tracks [bundle $nets $y]
        set y [expr {$y + [llength $nets] * $track_pitch + 2.5}]
        set x 4.0
        set ends {}
        foreach {name top bottom side} $caps {
            lassign [mim $name $top $bottom $side $x $y] found right
            set ends [concat $ends $found]
            set x [expr {$right + 5.0}]
        }
        set xmax [expr {max($xmax, $x)}]
        drop $ends $tracks down
        lappend bundles $tracks
    }

    set count {}
    foreach tracks $bundles {
        dict for {net ty} $tracks { dict lappend count $net $ty }
    }
    set x [expr {$xmax + 0.5}]
    dict for {net ys} $count {
        if {[llength $ys] < 2} continue
        set ys [lsort -real $ys]
        vwire metal3 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.2
        foreach ty $ys { dot via3 $x $ty 0.2 }
        set x [expr {$x + $track_pitch}]
    }
    set edge [expr {$x + 0.5}]

    set leaf_tracks($cell) {}
    foreach tracks $bundles {
        dict for {net ty} $tracks {
            hwire metal4 $ty -1.0 $edge 0.3
            lappend leaf_tracks($cell) $net $ty
        }
    }
    set leaf_edge($cell) $edge
    foreach net $ports {
        foreach tracks $bundles {
            if {[dict exists $tracks $net]} {
                pin $net metal4 [expr {$edge - 0.2}] [dict get $tracks $net]
                break
            }
        }
    }
    finish $cell
}

# a leaf of two mirrored halves about a centre line
# Every track runs only between its own ends and its net's riser, so nets of opposite halves never
# run side by side. Risers for the p half are left of the rows, for the n half right of them, and for
# the bias nets in a gap on the centre line. Ports leave on a bundle of their own below the rows.
proc footprint {spec} {
    if {[lindex $spec 0] eq "c"} {
        set side [lindex $spec 3]
        return [list 2.6 [expr {$side + 3.8}] cap]
    }
    lassign $spec kind drain gate source bulk w l fingers
    set width [expr {$fingers * ($l + 0.38) + ($kind eq "p" ? 2.56 : 1.94)}]
    return [list 0 $width $kind$bulk]
}

proc spacing {left right} {
    if {$left eq "cap" || $right eq "cap"} { return 2.4 }
    if {$left ne $right} { return 3.0 }
    if {[string index $left 0] eq "p"} { return 0.0 }
    return 1.0
}

# the x of each end that mos or mim will return for a device placed at x
proc reach {spec x} {
    set ends {}
    if {[lindex $spec 0] eq "c"} {
        lassign $spec kind top bottom side
        set cx [expr {$x + $side / 2.0 + 0.6}]
        lappend ends [list $bottom [expr {$cx + 2.0}] down]
        lappend ends [list $top [expr {$cx - $side / 2.0 - 2.4}] down]
        return $ends
    }
    lassign $spec kind drain gate source bulk w l fingers
    set pitch [expr {$l + 0.38}]
    set cx [expr {$x + [lindex [footprint $spec] 1] / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend ends [list [expr {$k % 2 ? $source : $drain}] [expr {$cx + ($k - $fingers / 2.0) * $pitch}] down]
    }
    for {set k 0} {$k < $fingers} {incr k} {
        lappend ends [list $gate [expr {$cx + ($k + 0.5 - $fingers / 2.0) * $pitch}] up]
    }
    lappend ends [list $bulk [expr {$cx - $fingers * $pitch / 2.0 - 0.51}] down]
    return $ends
}

# x of every device in a row, the left part ending at -gap/2 and the right part starting at gap/2
proc place_row {row specs gap} {
    set bar [lsearch $row |]
    set placed {}
    set x [expr {$gap / 2.0}]
    set previous ""
    foreach name [lrange $row [expr {$bar + 1}] end] {
        lassign [footprint [dict get $specs $name]] lead width well
        if {$previous ne ""} { set x [expr {$x + [spacing $previous $well]}] }
        dict set placed $name [expr {$x + $lead}]
        set x [expr {$x + $width}]
        set previous $well
    }
    set x [expr {-$gap / 2.0}]
    set previous ""
    foreach name [lreverse [lrange $row 0 [expr {$bar - 1}]]] {
        lassign [footprint [dict get $specs $name]] lead width well
        if {$previous ne ""} { set x [expr {$x - [spacing $well $previous]}] }
        set x [expr {$x - $width}]
        dict set placed $name [expr {$x + $lead}]
        set previous $well
    }
    return $placed
}

# tracks of one bundle: signal nets first, with no other net beside a signal net
proc pack {spans sensitive} {
    set order {}
    foreach pass {1 0} {
        set group {}
        dict for {net span} $spans {
            if {($net in $sensitive) == $pass} {
                lappend group [list $net [expr {[lindex $span 1] - [lindex $span 0]}]]
            }
        }
        foreach item [lsort -real -decreasing -index 1 $group] { lappend order [lindex $item 0] }
    }
    set tracks {}
    set found {}
    foreach net $order {
        lassign [dict get $spans $net] a b
        for {set t 0} {1} {incr t} {
            while {[llength $tracks] <= $t + 1} { lappend tracks {} }
            set free 1
            foreach {other c d} [lindex $tracks $t] {
                if {$a < $d + 1.0 && $b > $c - 1.0} { set free 0 }
            }
            foreach side [list [expr {$t - 1}] [expr {$t + 1}]] {
                if {$side < 0} continue
                foreach {other c d} [lindex $tracks $side] {
                    if {($net in $sensitive || $other in $sensitive) && $a < $d + 1.0 && $b > $c - 1.0} { set free 0 }
                }
            }
            if {$free} break
        }
        lset tracks $t [concat [lindex $tracks $t] [list $net $a $b]]
        dict set found $net $t
    }
    return $found
}

proc mirrored_leaf {cell devices caps rows ports sides sensitive risers port_order} {
    global track_pitch leaf_tracks leaf_edge
    load $cell -silent
    set specs {}
    foreach {name kind drain gate source bulk w l fingers} $devices {
        dict set specs $name [list $kind $drain $gate $source $bulk $w $l $fingers]
    }
    foreach {name top bottom side} $caps {
        dict set specs $name [list c $top $bottom $side]
    }

    # bundles each net meets: ports, then low and gate bundles of every row
    set member {}
    foreach net $ports { dict lappend member $net ports }
    set r 0
    foreach row $rows {
        foreach name $row {
            if {$name eq "|"} continue
            set spec [dict get $specs $name]
            if {[lindex $spec 0] eq "c"} {
                set low [lrange $spec 1 2]
                set high {}
            } else {
                lassign $spec kind drain gate source bulk
                set low [list $drain $source $bulk]
                set high [list $gate]
            }
            foreach net $low { dict lappend member $net low$r }
            foreach net $high { dict lappend member $net gate$r }
        }
        incr r
    }
    dict for {net bundles} $member { dict set member $net [lsort -unique $bundles] }

    # riser columns
    set columns [dict create left {} right {} centre {}]
    foreach side {left right centre} {
        foreach net [dict get $risers $side] { dict lappend columns $side $net }
    }
    dict for {net bundles} $member {
        if {[llength $bundles] < 2 || $net in {VDD VSS}} continue
        set side centre
        if {[dict exists $sides $net]} { set side [dict get $sides $net] }
        if {$net ni [dict get $columns $side]} { dict lappend columns $side $net }
    }

    # column offsets, a free column on each side of a signal riser
    set offsets {}
    foreach side {left right centre} {
        set k -1
        set previous 0
        foreach net [dict get $columns $side] {
            set signal [expr {$net in $sensitive}]
            incr k [expr {$k >= 0 && ($signal || $previous) ? 2 : 1}]
            dict lappend offsets $side $net [expr {$k * $track_pitch}]
            set previous $signal
        }
        dict set offsets $side:width [expr {$k * $track_pitch}]
    }
    set gap [expr {max(3.0, 2.0 + [dict get $offsets centre:width])}]

    # placement across
    set places {}
    set xmin 0
    set xmax 0
    foreach row $rows {
        set placed [place_row $row $specs $gap]
        dict for {name x} $placed {
            lassign [footprint [dict get $specs $name]] lead width
            set xmin [expr {min($xmin, $x - $lead)}]
            set xmax [expr {max($xmax, $x - $lead + $width)}]
        }
        lappend places $placed
    }

    # the outer left riser at x = -0.5, as the other leaves start near zero
    set shift [expr {-0.5 - ($xmin - 1.0 - [dict get $offsets left:width])}]
    set moved {}
    foreach placed $places {
        dict for {name x} $placed { dict set placed $name [expr {$x + $shift}] }
        lappend moved $placed
    }
    set places $moved
    set xmin [expr {$xmin + $shift}]
    set xmax [expr {$xmax + $shift}]

    set riser_x {}
    foreach {net offset} [dict get $offsets left] {
        dict lappend riser_x $net [expr {$xmin - 1.0 - $offset}]
    }
    foreach {net offset} [dict get $offsets centre] {
        dict lappend riser_x $net [expr {$shift - $gap / 2.0 + 1.0 + $offset}]
    }
    foreach {net offset} [dict get $offsets right] {
        dict lappend riser_x $net [expr {$xmax + 1.0 + $offset}]
    }
    set edge [expr {$xmax + 1.0 + [dict get $offsets right:width] + 0.5}]

    # ends of every bundle, by net
    set reached {}
    set r 0
    foreach row $rows placed $places {
        dict for {name x} $placed {
            foreach end [reach [dict get $specs $name] $x] {
                lassign $end net ex way
                set bundle [expr {$way eq "down" ? "low$r" : "gate$r"}]
                dict lappend reached $bundle $net $ex
            }
        }
        incr r
    }

    # span of a net's track in a bundle
    set spans {}
    foreach bundle [dict keys $reached] {
        set xs {}
        foreach {net ex} [dict get $reached $bundle] { dict lappend xs $net $ex }
        dict for {net list} $xs {
            if {[llength [dict get $member $net]] > 1} { set list [concat $list [dict get $riser_x $net]] }
            set list [lsort -real $list]
            dict set spans $bundle $net [list [expr {[lindex $list 0] - 0.25}] [expr {[lindex $list end] + 0.25}]]
        }
    }

    set segments {}
    set y 0.5
    set port_tracks {}
    foreach net $port_order {
        set list [lsort -real [dict get $riser_x $net]]
        lappend segments $net $y [expr {[lindex $list 0] - 0.25}] $edge
        lappend port_tracks $net $y
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + 1.0}]

    set r 0
    foreach row $rows placed $places {
        set low [pack [dict get $spans low$r] $sensitive]
        set tracks {}
        set used 0
        dict for {net t} $low {
            dict set tracks $net [expr {$y + $t * $track_pitch}]
            set used [expr {max($used, $t + 1)}]
            lassign [dict get $spans low$r $net] a b
            lappend segments $net [dict get $tracks $net] $a $b
        }
        set y [expr {$y + $used * $track_pitch + ([string match c* [lindex $row 0]] ? 2.5 : 1.0)}]

        set ends {}
        set top $y
        dict for {name x} $placed {
            set spec [dict get $specs $name]
            if {[lindex $spec 0] eq "c"} {
                lassign $spec kind pos neg side
                set found [lindex [mim $name $pos $neg $side $x $y] 0]
            } else {
                set found [mos $name $spec $x $y]
            }
            set expected [lsort -real -index 1 [reach $spec $x]]
            foreach end [lsort -real -index 1 $found] want $expected {
                if {abs([lindex $end 1] - [lindex $want 1]) > 0.01 || [lindex $end 0] ne [lindex $want 0]} {
                    error "$name: end [lrange $end 0 1] drawn where [lrange $want 0 1] was planned"
                }
            }
            set ends [concat $ends $found]
            lassign [bbox $name] x1 y1 x2 y2
            set top [expr {max($top, $y2)}]
        }
        drop $ends $tracks down

        if {[dict exists $spans gate$r]} {
            set y [expr {$top + 1.0}]
            set high [pack [dict get $spans gate$r] $sensitive]
            set tracks {}
            set used 0
            dict for {net t} $high {
                dict set tracks $net [expr {$y + $t * $track_pitch}]
                set used [expr {max($used, $t + 1)}]
                lassign [dict get $spans gate$r $net] a b
                lappend segments $net [dict get $tracks $net] $a $b
            }
            drop $ends $tracks up
            set y [expr {$y + $used * $track_pitch + 1.0}]
        }
        incr r
    }

    # tracks and risers
    set levels {}
    foreach {net ty a b} $segments {
        hwire metal4 $ty $a $b 0.3
        dict lappend levels $net $ty $a $b
    }
    dict for {net xs} $riser_x {
        foreach x $xs {
            set ys {}
            foreach {ty a b} [dict get $levels $net] {
                if {$a <= $x - 0.1 && $b >= $x + 0.1} { lappend ys $ty }
            }
            if {[llength $ys] < 2} { error "$net: riser at $x meets [llength $ys] tracks" }
            set ys [lsort -real $ys]
            vwire metal3 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.2
            foreach ty $ys { dot via3 $x $ty 0.2 }
        }
    }

    set leaf_tracks($cell) $port_tracks
    set leaf_edge($cell) $edge
    foreach net $ports {
        pin $net metal4 [expr {$edge - 0.2}] [dict get $port_tracks $net]
    }
    finish $cell
}

# cs1/ci1 array with a ring of dummies
# Neighbours of one kind share topmetal1 and metal5 bridges. Topmetal2 (tops) and metal4 (bottoms)
# straps join the islands and leave the array, tops upward and bottoms downward, onto metal4 tracks.
proc unit_cell {} {
    global unit
    load unitcap -silent
    set half [expr {$unit / 2.0 + 0.6}]
    box values -$half -$half -$half -$half
    magic::gencell sg13g2::cap_cmim c w $unit l $unit
    save unitcap
}

proc caparray {} {
    global array unit unit_pitch unit_top unit_bottom leaf_tracks leaf_edge
    unit_cell
    load caparray -silent
    set rows [lreverse $array]
    set columns [expr {[string length [lindex $rows 0]] + 2}]
    set lines [expr {[llength $rows] + 2}]
    set kinds {}
    for {set j 0} {$j < $lines} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set kind D
            if {$i > 0 && $j > 0 && $i < $columns - 1 && $j < $lines - 1} {
                set kind [string index [lindex $rows [expr {$j - 1}]] [expr {$i - 1}]]
            }
            dict set kinds $i,$j $kind
            box values [expr {$i * $unit_pitch}] [expr {$j * $unit_pitch}] [expr {$i * $unit_pitch}] [expr {$j * $unit_pitch}]
            getcell unitcap child 0 0 parent [expr {$i * $unit_pitch}]um [expr {$j * $unit_pitch}]um
        }
    }
    set p $unit_pitch
    set margin [expr {$unit / 2.0 + 0.3}]
    set plate [expr {$unit / 2.0 + 0.6}]

    # bridges between neighbours of one kind
    for {set j 0} {$j < $lines} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set kind [dict get $kinds $i,$j]
            set x [expr {$i * $p}]
            set y [expr {$j * $p}]
            if {$i + 1 < $columns && [dict get $kinds [expr {$i + 1}],$j] eq $kind} {
                rect metal6 [expr {$x + 5}] [expr {$y - 0.82}] [expr {$x + $p - 5}] [expr {$y + 0.82}]
                rect metal5 [expr {$x + $plate - 0.1}] [expr {$y - 0.5}] [expr {$x + $p - $plate + 0.1}] [expr {$y + 0.5}]
            }
            if {$j + 1 < $lines && [dict get $kinds $i,[expr {$j + 1}]] eq $kind} {
                rect metal6 [expr {$x - 0.82}] [expr {$y + 5}] [expr {$x + 0.82}] [expr {$y + $p - 5}]
                rect metal5 [expr {$x - 0.5}] [expr {$y + $plate - 0.1}] [expr {$x + 0.5}] [expr {$y + $p - $plate + 0.1}]
            }
        }
    }

    # dummy plates both on vss
    dot via5 [expr {$p / 2.0}] 0 0.62

    # ci1 columns next to the dummies
    set top [expr {($lines - 1) * $p}]
    set right [expr {($columns - 1) * $p}]
    foreach {i kind} {1 A 2 B 7 B 8 A} {
        set x [expr {$i * $p}]
        set ys {}
        for {set j 1} {$j < $lines - 1} {incr j} {
            if {[dict get $kinds $i,$j] eq $kind} { lappend ys $j }
        }
        vwire metal7 $x [expr {[lindex $ys 0] * $p - 1.1}] [expr {[lindex $ys end] * $p + 1.1}] 2.2
        vwire metal4 $x [expr {[lindex $ys 0] * $p - $margin - 0.25}] [expr {[lindex $ys end] * $p - $margin + 0.25}] 0.5
        foreach j $ys {
            dot via6 $x [expr {$j * $p}] 1.9
            dot via4 $x [expr {$j * $p - $margin}] 0.2
        }
    }
    # cs1 p side: topmetal2 along its lower row, metal4 along its upper row
    set inner {}
    for {set i 1} {$i < $columns - 1} {incr i} {
        if {[dict get $kinds $i,3] eq "a"} { lappend inner $i }
    }
    set first [lindex $inner 0]
    set last [lindex $inner end]
    hwire metal7 [expr {3 * $p}] [expr {$first * $p - 1.1}] [expr {$last * $p + 1.1}] 2.2
    hwire metal4 [expr {4 * $p - $margin}] [expr {$first * $p - 0.25}] [expr {$last * $p + 0.25}] 0.5
    foreach i $inner {
        dot via6 [expr {$i * $p}] [expr {3 * $p}] 1.9
        dot via4 [expr {$i * $p}] [expr {4 * $p - $margin}] 0.2
    }

    # exits: column, unit row of the first via, net on top, net below
    # the tracks above the array run in mirrored pairs between vss shields, which have no exit.
    set upward {- - shield 3 3 topp 4 4 topn - - shield 8 1 sump 7 2 sumn - - shield}
    set downward {9 0 vss 8 6 outp 7 4 outn 4 3 botn 3 4 botp}
    set tracks {}
    set ty [expr {$top + $plate + 3.5}]
    foreach {i j net} $upward {
        if {$net eq "shield"} {
            lappend tracks $net $ty
            set ty [expr {$ty + 1.0}]
            continue
        }
        set x [expr {$i * $p}]
        dot via6 $x [expr {$j * $p}] 1.9
        vwire metal7 $x [expr {$j * $p - 1.1}] [expr {$ty + 2.3}] 2.2
        rect metal6 [expr {$x - 1.1}] [expr {$ty - 1.4}] [expr {$x + 1.1}] [expr {$ty + 2.3}]
        dot via6 $x [expr {$ty + 1.3}] 1.9
        rect metal5 [expr {$x - 0.5}] [expr {$ty - 1.1}] [expr {$x + 0.5}] [expr {$ty + 0.3}]
        dot via5 $x [expr {$ty - 0.6}] 0.62
        dot via4 $x $ty 0.2
        lappend tracks $net $ty
        set ty [expr {$ty + 1.0}]
    }
    set ty [expr {-$plate - 1.5}]
    foreach {i j net} $downward {
        set x [expr {$i * $p}]
        dot via4 $x [expr {$j * $p - $margin}] 0.2
        vwire metal4 $x [expr {$ty - 0.25}] [expr {$j * $p - $margin + 0.25}] 0.5
        lappend tracks $net $ty
        set ty [expr {$ty - 1.0}]
    }

    set edge [expr {$right + $plate + 2.0}]
    foreach {i j net} [concat $upward $downward] {net ty} $tracks {
        if {$net eq "shield"} {
            hwire metal4 $ty [expr {2 * $p}] $edge 0.3
            continue
        }
        hwire metal4 $ty [expr {$i * $p - 0.25}] $edge 0.3
        pin $net metal4 [expr {$edge - 0.2}] $ty
    }
    set leaf_tracks(caparray) $tracks
    set leaf_edge(caparray) $edge
    finish caparray
}

# the ten switches stacked, their tracks carried to one edge
# a vss shield runs between neighbours and at both ends, since the top track of one switch (a gate
# line) would otherwise run beside the bottom track of the next (a top plate) all the way to the
# spine, and every input or plate track then has the same neighbours.
proc switch_stack {} {
    global switches leaf_tracks leaf_edge cell_box
    load switches -silent
    lassign $cell_box(tgate) x1 y1 x2 y2
    set gap 1.6
    set y [expr {$gap - $y1}]
    set tracks {}
    foreach {name a b en enb} $switches {
        set sy [expr {$y + $y1 - $gap / 2.0}]
        hwire metal4 $sy -1.0 $leaf_edge(tgate) 0.3
        lappend tracks shield $sy
        getcell tgate child 0 0 parent 0um ${y}um
        set map [dict create A $a B $b EN $en ENB $enb VDD vdd VSS vss]
        foreach {net ty} $leaf_tracks(tgate) {
            lappend tracks [dict get $map $net] [expr {$y + $ty}]
        }
        set y [expr {$y + $y2 - $y1 + $gap}]
    }
    set sy [expr {$y + $y1 - $gap / 2.0}]
    hwire metal4 $sy -1.0 $leaf_edge(tgate) 0.3
    lappend tracks shield $sy
    set leaf_tracks(switches) $tracks
    set leaf_edge(switches) $leaf_edge(tgate)
    finish switches
}

proc finish {cell} {
    global cell_box
    select top cell
    set cell_box($cell) [box values]
    select clear
    save $cell
}

# int1: leaves stacked, every port track carried right to a metal5 spine line of its net
# shield tracks run on under every spine line and meet vss and the shield lines.
proc int1 {} {
    global int1_ports spine_order spine_whole leaf_tracks leaf_edge spine_pitch cell_box
    load int1 -silent
    set stack {
        caparray {}
        switches {}
        cmfb {VDD vdd VSS vss OUTP outp OUTN outn CMC cmc CMREF cmref VCM vcm P1 p1 P1B p1b P2 p2 P2B p2b}
        ota {VDD vdd VSS vss INP sumn INN sump OUTP outp OUTN outn CMC cmc CMREF cmref IREF iref}
    }
    set y 0
    set joins {}
    set right 0
    foreach {cell map} $stack {
        lassign $cell_box($cell) x1 y1 x2 y2
        set y [expr {$y - $y1}]
        getcell $cell child 0 0 parent 0um ${y}um
        set edge $leaf_edge($cell)
        set right [expr {max($right, $edge)}]
        foreach {net ty} $leaf_tracks($cell) {
            if {[llength $map]} {
                if {![dict exists $map $net]} continue
                set net [dict get $map $net]
            }
            lappend joins $net [expr {$y + $ty}] $edge
        }
        set y [expr {$y + $y2 + 4.0}]
    }

    set x [expr {$right + 2.0}]
    set spine {}
    set shields {}
    foreach net $spine_order {
        if {$net eq "shield"} {
            lappend shields $x
        } else {
            dict set spine $net $x
        }
        set x [expr {$x + $spine_pitch}]
    }
    set far [expr {$x - $spine_pitch + 0.5}]

    set reach {}
    set low Inf
    set high -Inf
    foreach {net ty edge} $joins {
        set low [expr {min($low, $ty)}]
        set high [expr {max($high, $ty)}]
        if {$net eq "shield"} {
            hwire metal4 $ty [expr {$edge - 0.3}] $far 0.3
            foreach sx [concat [dict get $spine vss] $shields] { dot via4 $sx $ty 0.2 }
            continue
        }
        set sx [dict get $spine $net]
        hwire metal4 $ty [expr {$edge - 0.3}] [expr {$sx + 0.25}] 0.3
        dot via4 $sx $ty 0.2
        dict lappend reach $net $ty
    }
    dict for {net sx} $spine {
        set ys [lsort -real [dict get $reach $net]]
        if {$net in $spine_whole} { set ys [list $low $high] }
        vwire metal5 $sx [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.4
    }
    foreach sx $shields {
        vwire metal5 $sx [expr {$low - 0.3}] [expr {$high + 0.3}] 0.4
    }
    foreach net $int1_ports {
        set ys [lsort -real [dict get $reach $net]]
        pin $net metal5 [dict get $spine $net] [lindex $ys end]
    }
    finish int1
}

# build
random seed 1
drc off
if {[catch {
    mirrored_leaf ota $ota_devices $ota_caps $ota_rows $ota_ports $ota_sides $ota_sensitive $ota_risers $ota_port_order
    leaf cmfb $cmfb_devices $cmfb_caps $cmfb_rows $cmfb_ports
    leaf tgate $tgate_devices {} $tgate_rows $tgate_ports
    caparray
    switch_stack
    int1
    foreach cell {int1 ota cmfb tgate} {
        load $cell
        gds write $cell.gds
    }
} problem]} {
    puts "int1.tcl: $problem"
}
quit -noprompt
