drc off
load laota_ea
set width 156.0

# HELPERS

proc um {v} {format %.3fum $v}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc via {n x y} {
    rect m$n [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect m[expr {$n+1}] [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc pad {layer x y} {
    rect $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        set xc [expr {($x1+$x2)/2.0}]
        rect m1 [expr {$xc-0.13}] $y1 [expr {$xc+0.13}] $y2
        rect $cont [expr {$xc-0.08}] [expr {$y1+0.12}] [expr {$xc+0.08}] [expr {$y2-0.12}]
    } else {
        set yc [expr {($y1+$y2)/2.0}]
        rect m1 $x1 [expr {$yc-0.13}] $x2 [expr {$yc+0.13}]
        rect $cont [expr {$x1+0.12}] [expr {$yc-0.08}] [expr {$x2-0.12}] [expr {$yc+0.08}]
    }
}

proc place {cell name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$cell $name {*}$args doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x-($x2-$x1)/2.0}]] [um [expr {$y-($y2-$y1)/2.0}]]
    select clear
}

# Units are stacked upwards from base, each as {name w left_net right_net}, and each unit's
# centre goes to at(name). ends maps a net to {x via}, and the M1 tail of each source and drain
# runs out to that x, with a via there for a spine. Facing gate strips are joined in M1 and one
# tab takes the gate out.
proc stack {type l x base units ends {tab top} {tabx {}}} {
    set gx [expr {$l/2.0 - 0.02}]
    set y $base
    set strips {}
    foreach unit $units {
        lassign $unit name w left right
        set y [expr {$y + $w/2.0 + 0.37}]
        place $type $name $x $y w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0
        set ::at($name) $y
        set h [expr {$w < 0.4 ? 0.08 : 0.15}]
        foreach net [list $left $right] side {-1 1} {
            lassign [dict get $ends $net] tx v
            rect m1 [expr {$x + $side*($l/2.0 + 0.1)}] [expr {$y-$h}] $tx [expr {$y+$h}]
            if {$v} {via 1 $tx $y}
        }
        set g [expr {max($w/2.0 + 0.22, 0.305)}]
        lappend strips [expr {$y-$g}] [expr {$y+$g}]
        set y [expr {$y + $w/2.0 + 0.59}]
    }
    for {set i 1} {$i < [llength $strips] - 1} {incr i 2} {
        rect m1 [expr {$x-$gx}] [expr {[lindex $strips $i]-0.08}] \
            [expr {$x+$gx}] [expr {[lindex $strips [expr {$i+1}]]+0.08}]
    }
    # An unused end strip of a short gate is below the Metal1 minimum area.
    if {$l < 0.8} {
        if {$tab ne "top"} {
            set s [lindex $strips end]
            rect m1 [expr {$x-$gx}] [expr {$s-0.08}] [expr {$x+$gx}] [expr {$s+0.4}]
        }
        if {$tab ne "bottom"} {
            set s [lindex $strips 0]
            rect m1 [expr {$x-$gx}] [expr {$s-0.4}] [expr {$x+$gx}] [expr {$s+0.08}]
        }
    }
    if {$tabx eq {}} {set tabx $x}
    if {$tab eq "top"} {
        set s [lindex $strips end]
        set ty [expr {$s + 0.4}]
        rect m1 [expr {$tabx-0.15}] [expr {$s-0.08}] [expr {$tabx+0.15}] [expr {$s+0.55}]
    } elseif {$tab eq "bottom"} {
        set s [lindex $strips 0]
        set ty [expr {$s - 0.4}]
        rect m1 [expr {$tabx-0.15}] [expr {$s-0.55}] [expr {$tabx+0.15}] [expr {$s+0.08}]
    } else {
        return [lindex $strips end]
    }
    via 1 $tabx $ty
    return $ty
}

# Units of matched devices in one column, each device at the centres of equal shares of the
# column, so that every device has its centroid in the middle. counts is {name n ...}.
proc interleave {counts} {
    set total 0
    foreach {name n} $counts {incr total $n}
    set slots {}
    foreach {name n} $counts {
        for {set k 0} {$k < $n} {incr k} {
            lappend slots [list [expr {($k + 0.5)*$total/double($n)}] $name]
        }
    }
    set seq {}
    foreach slot [lsort -real -index 0 $slots] {lappend seq [lindex $slot 1]}
    return $seq
}

# Units named after their device and numbered, from a sequence of device names; nets maps a
# device to its {left right} nets.
proc unitlist {seq w nets} {
    set units {}
    foreach name $seq {
        if {![info exists count($name)]} {set count($name) 0}
        lappend units [list ${name}_$count($name) $w {*}[dict get $nets $name]]
        incr count($name)
    }
    return $units
}

# The centre of a device's highest or lowest unit, where a spine to the channel below or above
# starts, so that it passes every other unit's via
proc highest {device} {
    set ys {}
    foreach key [array names ::at ${device}_*] {lappend ys $::at($key)}
    return [tcl::mathfunc::max {*}$ys]
}

proc lowest {device} {
    set ys {}
    foreach key [array names ::at ${device}_*] {lappend ys $::at($key)}
    return [tcl::mathfunc::min {*}$ys]
}

# Channel tracks, bottom up, 0.6 um apart. M2 runs vertically, M3 horizontally in the
# channels, M4 crosses the bands. Two nets share a track where their runs do not overlap, the
# error amplifier's to the left and the clamps' to the right. Each clamp's gain node (n2u, p2l)
# keeps a quiet or short track between it and its input node (p1u, n1l), because a coupling
# there is multiplied by the stage's gain and slows the clamp.
set order(c0) {vss vdd33 vhi vhc vdd vlc bn}
set order(c1) {vss ea_out vdd33 pb vdd {rd ut} {c1 clamp_hi} {s1 p1u} {pd2 vlc} {pd1 n2u}
    {x1 p2l} {x2 clamp_lo} {blk n1l} en33 {en33b pg} {tie_gate sg} {vhi p1z} {rl lt} tie_ramp}
set yr 13.0
set base(c0) 26.1
set yn 30.6
set base(c1) [expr {$yn + 23.0}]
set yp [expr {$base(c1) + 0.6*[llength $order(c1)] - 0.5}]
set height [expr {$yp + 26.0}]
set verticals {}

proc track {ch net} {
    set i 0
    foreach entry $::order($ch) {
        if {$net in $entry} {return [expr {$::base($ch) + 0.6*$i}]}
        incr i
    }
    error "no track for $net in $ch"
}

proc spine {net ch x y} {
    set t [track $ch $net]
    rect m2 [expr {$x-0.1}] [expr {min($y,$t)-0.1}] [expr {$x+0.1}] [expr {max($y,$t)+0.1}]
    via 2 $x $t
    lappend ::span($ch,$net) $x
    lappend ::verticals [list m2 $net $x [expr {min($y,$t)}] [expr {max($y,$t)}]]
}

proc riser {net x y1 y2 channels} {
    rect m4 [expr {$x-0.1}] [expr {min($y1,$y2)-0.1}] [expr {$x+0.1}] [expr {max($y1,$y2)+0.1}]
    foreach ch $channels {
        via 3 $x [track $ch $net]
        lappend ::span($ch,$net) $x
    }
    lappend ::verticals [list m4 $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
}

# A Metal2 strap inside a band, joining the vias of one net in a column
proc strap {net x y1 y2} {
    rect m2 [expr {$x-0.1}] [expr {min($y1,$y2)-0.1}] [expr {$x+0.1}] [expr {max($y1,$y2)+0.1}]
    lappend ::verticals [list m2 $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
}

# The base that hangs a column of units of these widths just under the channel above, so that
# its lines to the channel stay short
proc hang {widths} {
    set h 0.0
    foreach w $widths {set h [expr {$h + $w + 0.96}]}
    expr {$::base(c1) - 0.95 - $h}
}

# A substrate tie beside an nMOS column, with its own line to the vss track
proc tie {diff cont x y1 y2} {
    tap $diff $cont [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    via 1 $x [expr {$y2-0.15}]
    spine vss c1 $x [expr {$y2-0.15}]
}

# RESISTOR ARRAY
# Every segment is 17.59 um. The segments of the five resistors sit at the centres of equal
# shares of the array, so both references keep their ratios across it, and a dummy on vss
# closes each end. Each resistor is a series chain from its first terminal to its second.
set segment 17.59
set pitch 0.98
set chains {
    rut 61 vdd33 vhi
    rum 2  vhi   vhc
    rub 14 vhc   vdd
    rlt 16 vdd   vlc
    rlb 60 vlc   vss
}
set counts {}
foreach {kind n first last} $chains {lappend counts $kind $n}
set seq [list dummy {*}[interleave $counts] dummy]

proc hx {i} {expr {1.6 + $i*$::pitch}}
proc hy {i end} {expr {$::yr + $end*($::segment/2.0 + 0.24)}}

set i 0
foreach kind $seq {
    set x [hx $i]
    place rhigh r$i $x $yr w 0.5 l $segment nx 1 bar 0 guard 0 vias 0
    if {$kind eq "dummy"} {
        set ring [expr {$i == 0 ? 0.3 : $width - 0.3}]
        foreach end {-1 1} {
            set y [hy $i $end]
            rect m1 $ring [expr {$y-0.145}] $x [expr {$y+0.145}]
        }
    } else {
        lappend chain($kind) $i
    }
    incr i
}

# Series links alternate ends, each resistor on its own Metal3 track above and below the
# array. The first terminal is at the top, and so is the second for an even count.
set n 0
foreach {kind count first last} $chains {
    set ids $chain($kind)
    set end -1
    for {set k 0} {$k < [llength $ids] - 1} {incr k} {
        set p [lindex $ids $k]; set q [lindex $ids [expr {$k+1}]]
        set t [expr {$yr + $end*(9.9 + 0.6*$n)}]
        foreach j [list $p $q] {
            via 1 [hx $j] [hy $j $end]
            rect m2 [expr {[hx $j]-0.1}] [hy $j $end] [expr {[hx $j]+0.1}] $t
            via 2 [hx $j] $t
        }
        rect m3 [expr {[hx $p]-0.1}] [expr {$t-0.1}] [expr {[hx $q]+0.1}] [expr {$t+0.1}]
        set end [expr {-$end}]
    }
    set j [lindex $ids 0]
    via 1 [hx $j] [hy $j 1]
    spine $first c0 [hx $j] [hy $j 1]
    set j [lindex $ids end]
    if {$end == 1} {
        via 1 [hx $j] [hy $j 1]
        spine $last c0 [hx $j] [hy $j 1]
    } else {
        # An odd count leaves the second terminal at the bottom, and it rises on Metal4.
        set y [hy $j -1]
        via 1 [hx $j] $y
        via 2 [hx $j] $y
        via 3 [hx $j] $y
        pad m2 [hx $j] $y
        pad m3 [hx $j] $y
        riser $last [hx $j] $y [track c0 $last] {c0}
    }
    incr n
}

riser vdd33 [hx [lindex $chain(rut) 0]] [track c0 vdd33] [track c1 vdd33] {c0 c1}
riser vdd 4.0 [track c0 vdd] [track c1 vdd] {c0 c1}
riser vhi 5.0 [track c0 vhi] [track c1 vhi] {c0 c1}
riser vlc 139.5 [track c0 vlc] [track c1 vlc] {c0 c1}

# LOW-VOLTAGE NMOS
set yb [hang {1 1 1 1 1}]
set t [stack sg13_lv_nmos 16 18.1 $yb {
    {Mrd_0 1 rd vss} {Mrd_1 1 rd vss} {Mrc 1 c1 vss} {Mrd_2 1 rd vss} {Mrd_3 1 rd vss}
} {rd {9.33 1} c1 {8.73 1} vss {26.95 0}}]
rect m2 9.33 [expr {$t-0.1}] 18.1 [expr {$t+0.1}]
spine rd c1 9.33 $at(Mrd_0)
spine c1 c1 8.73 $at(Mrc)
# The tie runs down to Ms, whose source shares it.
tie psd psc 26.95 [expr {$yn+0.2}] [expr {$yb+10.1}]

set t [stack sg13_lv_nmos 8 36.0 $yn {{Ms 0.5 vss s1}} {vss {26.95 0} s1 {46.6 1}} bottom]
spine bn c0 36.0 $t
spine s1 c1 46.6 $at(Ms)

# THICK-OXIDE NMOS
set yb [hang {1 1}]
set t [stack sg13_hv_nmos 1 51.7 $yb {
    {Mrcc 1 c1 pd2} {Msc 1 s1 ea_out}
} {c1 {50.43 1} s1 {49.83 1} pd2 {52.97 1} ea_out {53.57 1}}]
spine vdd c1 51.7 $t
spine c1 c1 50.43 $at(Mrcc)
spine s1 c1 49.83 $at(Msc)
spine pd2 c1 52.97 $at(Mrcc)
spine ea_out c1 53.57 $at(Msc)

set yb [hang {0.3}]
tie hvpsd hvpsc 54.9 [expr {$yb+0.2}] [expr {$yb+1.5}]
set t [stack sg13_hv_nmos 0.45 56.0 $yb {{Mbn 0.3 vss blk}} {vss {54.9 0} blk {57.0 1}}]
spine vdd33 c1 56.0 $t
spine blk c1 57.0 $at(Mbn)

# THICK-OXIDE PMOS, ONE WELL PER BODY NET
# vdd33: the Mp1/Mp2 mirror (ABBA) above the long Mp3 and Mrl
set ym [expr {$yp + 3.865}]
rect nwell 1.15 [expr {$yp+1.05}] 12.1 [expr {$ym+12.9}]
rect nwell 1.15 [expr {$yp+1.05}] 45.0 [expr {$yp+3.8}]
rect nwell 19.35 $yp 43.65 [expr {$yp+1.05}]
tap hvnsd hvnsc 1.8 [expr {$yp+1.7}] 2.2 [expr {$ym+12.2}]
via 1 2.0 [expr {$yp+1.85}]
spine vdd33 c1 2.0 [expr {$yp+1.85}]
# The long channels reach past the latch-up distance of the side tap, so a second tap runs
# under them.
tap hvnsd hvnsc 20.0 [expr {$yp+0.65}] 43.0 [expr {$yp+1.05}]
via 1 41.0 [expr {$yp+0.85}]
spine vdd33 c1 41.0 [expr {$yp+0.85}]
set t [stack sg13_hv_pmos 40 23.0 [expr {$yp+1.405}] {
    {Mp3 0.15 vdd33 pb} {Mrl 0.15 vdd33 rl}
} {vdd33 {2.0 0} pb {43.8 1} rl {44.4 1}} bottom 16.5]
spine vdd c1 16.5 $t
spine pb c1 43.8 $at(Mp3)
spine rl c1 44.4 $at(Mrl)
set t [stack sg13_hv_pmos 8 7.1 $ym {
    {Mp1_0 2 vdd33 pd1} {Mp2_0 2 vdd33 x1} {Mp2_1 2 vdd33 x1} {Mp1_1 2 vdd33 pd1}
} {vdd33 {2.0 0} pd1 {11.87 1} x1 {12.47 1}}]
rect m2 7.1 [expr {$t-0.1}] 11.87 [expr {$t+0.1}]
spine pd1 c1 11.87 $t
spine x1 c1 12.47 [highest Mp2]

# pd1 and x1: the cascodes, each with its source on its own well
set yc [expr {$yp + 5.9}]
rect nwell 13.9 [expr {$yc-0.25}] 20.66 [expr {$yc+2.99}]
tap hvnsd hvnsc 14.52 [expr {$yc+0.37}] 14.92 [expr {$yc+2.37}]
via 1 14.72 [expr {$yc+0.52}]
spine pd1 c1 14.72 [expr {$yc+0.52}]
set t [stack sg13_hv_pmos 4 17.7 $yc {{Mp1c 2 pd1 pd2}} {pd1 {14.72 0} pd2 {20.47 1}}]
rect m2 17.7 [expr {$t-0.1}] 20.47 [expr {$t+0.1}]
spine pd2 c1 20.47 $t

rect nwell 22.46 [expr {$yc-0.25}] 29.18 [expr {$yc+2.99}]
tap hvnsd hvnsc 23.08 [expr {$yc+0.37}] 23.48 [expr {$yc+2.37}]
via 1 23.28 [expr {$yc+0.52}]
spine x1 c1 23.28 [expr {$yc+0.52}]
set t [stack sg13_hv_pmos 4 26.22 $yc {{Mp2c 2 x1 x2}} {x1 {23.28 0} x2 {28.99 1}} bottom]
spine pd2 c1 26.22 $t
spine x2 c1 28.99 $at(Mp2c)

# ea_out: Mblk and Mtie share the tap between them, Mts has its own at its drain
rect nwell 31.0 [expr {$yc-0.25}] 39.4 [expr {$yc+10.4}]
tap hvnsd hvnsc 33.17 [expr {$yc+0.37}] 33.57 [expr {$yc+1.37}]
via 1 33.37 [expr {$yc+0.75}]
spine ea_out c1 33.37 [expr {$yc+0.75}]
set t [stack sg13_hv_pmos 0.45 32.2 $yc {{Mblk 1 x2 ea_out}} {x2 {31.2 1} ea_out {33.37 0}} bottom]
spine blk c1 32.2 $t
spine x2 c1 31.2 [expr {$yc+0.87}]
set t [stack sg13_hv_pmos 0.45 34.54 $yc {{Mtie 0.3 ea_out vdd}} {ea_out {33.37 0} vdd {35.54 1}} bottom]
spine en33 c1 34.54 $t

# SOFT TIE RELEASE
tap hvnsd hvnsc 38.35 [expr {$yc+0.4}] 38.75 [expr {$yc+9.7}]
via 1 38.55 [expr {$yc+0.55}]
spine ea_out c1 38.55 [expr {$yc+0.55}]
set t [stack sg13_hv_pmos 0.45 37.2 $yc {
    {Mts_0 4 vdd ea_out} {Mts_1 4 vdd ea_out}
} {vdd {35.54 1} ea_out {38.55 0}} bottom]
spine tie_ramp c1 37.2 $t
spine vdd c1 35.54 $at(Mts_1)

# vdd
rect nwell 46.62 [expr {$yc-0.25}] 49.79 [expr {$yc+1.77}]
tap hvnsd hvnsc 47.24 [expr {$yc+0.37}] 47.64 [expr {$yc+1.15}]
via 1 47.44 [expr {$yc+0.52}]
spine vdd c1 47.44 [expr {$yc+0.52}]
set t [stack sg13_hv_pmos 0.45 48.6 $yc {{Mbp 0.3 vdd blk}} {vdd {47.44 0} blk {49.6 1}} bottom]
spine vdd33 c1 48.6 $t
spine blk c1 49.6 $at(Mbp)

# LOW-VOLTAGE TIE AND ITS GATE DRIVE
# Mtl sits more than 5 um from every thick-oxide device, in its own well on ea_out.
rect nwell 54.9 [expr {$yc-0.25}] 58.5 [expr {$yc+2.99}]
tap nsd nsc 57.5 [expr {$yc+0.37}] 57.9 [expr {$yc+2.37}]
via 1 57.7 [expr {$yc+0.52}]
spine ea_out c1 57.7 [expr {$yc+0.52}]
set t [stack sg13_lv_pmos 0.13 56.0 $yc {{Mtl 2 vdd ea_out}} {vdd {55.2 1} ea_out {57.7 0}} bottom]
# The stack's end strip is narrower than Metal1 allows on a 0.13 um gate.
set s [expr {$at(Mtl) + 1.22}]
rect m1 55.85 [expr {$s-0.08}] 56.15 [expr {$s+0.4}]
spine tie_gate c1 56.0 $t
spine vdd c1 55.2 $at(Mtl)

# vdd33: Mip and Mrs
rect nwell 60.5 [expr {$yc-0.25}] 67.4 [expr {$yc+1.77}]
tap hvnsd hvnsc 61.2 [expr {$yc+0.37}] 61.6 [expr {$yc+1.15}]
via 1 61.4 [expr {$yc+0.52}]
spine vdd33 c1 61.4 [expr {$yc+0.52}]
set t [stack sg13_hv_pmos 0.45 63.0 $yc {{Mip 0.3 vdd33 en33b}} {vdd33 {61.4 0} en33b {64.0 1}} bottom]
spine en33 c1 63.0 $t
spine en33b c1 64.0 $at(Mip)
set t [stack sg13_hv_pmos 0.45 66.0 $yc {{Mrs 0.3 rl tie_ramp}} {rl {65.0 1} tie_ramp {67.0 1}} bottom]
spine en33b c1 66.0 $t
spine rl c1 65.0 $at(Mrs)
spine tie_ramp c1 67.0 $at(Mrs)

set t [stack sg13_hv_nmos 0.45 72.5 $yc {
    {Min 0.3 en33b vss} {Mgu 0.3 tie_gate vhi}
} {en33b {71.4 1} tie_gate {70.8 1} vhi {73.5 1} vss {74.1 0}} bottom]
spine en33 c1 72.5 $t
spine en33b c1 71.4 $at(Min)
spine tie_gate c1 70.8 $at(Mgu)
spine vhi c1 73.5 $at(Mgu)
set t [stack sg13_hv_nmos 2 77.0 $yc {{Mgd 0.3 tie_gate vss}} {tie_gate {75.4 1} vss {79.3 0}} bottom]
spine en33b c1 77.0 $t
spine tie_gate c1 75.4 $at(Mgd)
set t [stack sg13_hv_nmos 0.45 80.4 $yc {{Mrn 0.3 vss tie_ramp}} {vss {79.3 0} tie_ramp {81.4 1}} bottom]
spine en33b c1 80.4 $t
spine tie_ramp c1 81.4 $at(Mrn)
foreach x {74.1 79.3} {
    tap hvpsd hvpsc [expr {$x-0.2}] [expr {$yc+0.2}] [expr {$x+0.2}] [expr {$yc+1.6}]
    via 1 $x [expr {$yc+0.35}]
    spine vss c1 $x [expr {$yc+0.35}]
}

# Cr sits over the tie drive. Its top plate comes down through TopVia1 beside the plate and its
# bottom plate is vss.
set cx 55.1
set cy [expr {$yp + 14.0}]
place cap_cmim Cr $cx $cy w 18 l 18
set vx 43.8
rect m6 [expr {$vx-0.85}] [expr {$cy-0.82}] [expr {$cx-8.6}] [expr {$cy+0.82}]
rect m5 [expr {$vx-0.31}] [expr {$cy-0.31}] [expr {$vx+0.31}] [expr {$cy+0.31}]
rect via5 [expr {$vx-0.31}] [expr {$cy-0.31}] [expr {$vx+0.31}] [expr {$cy+0.31}]
via 4 $vx $cy
riser tie_ramp $vx $cy [track c1 tie_ramp] {c1}
set y [expr {$cy - 9.3}]
via 4 $cx $y
riser vss $cx $y [track c1 vss] {c1}

# CLAMPS
# Each clamp's gain node (p2l, n2u) has its devices within a few um of each other: the lower
# clamp's nMOS mirror sits under the pMOS on pg and beside the output units, the upper clamp's
# pair and output mirror between its pMOS mirror and the lv nMOS on pb. The nMOS hang from the
# channel above, the pMOS stand on it.

# Units, W/L in um, and unit counts
set pg_units {w 0.3 l 2 Mgp 1 Mlt 3 Mlb 14}
set pb_units {w 0.15 l 4 Mpd 2 Mgn 1 Mut 3 Mub 14}
set keepers {Muz {0.15 16} Mlz {0.3 8} Muzc {0.3 1}}
set lower_mirror {w 0.6 l 1 Mln 8 Mlm 1}
set lower_pair {w 1 l 4}
set lower_out {w 0.5 l 1 Mlk 3}
set lower_switch {w 2 l 0.45}
set upper_pair {w 0.15 l 4}
set upper_mirror {w 0.6 l 1 Muq 8 Mup 1}
set upper_out {w 0.5 l 0.5 Muk 3 Mum 1}

# LOWER CLAMP, NMOS
# The 1:8 mirror and its cascode are two columns whose rows face each other, so each
# device's drain meets its cascode's source in Metal1.
set x1 86.0
set x2 88.4
set w [dict get $lower_mirror w]
set l [dict get $lower_mirror l]
set seq [interleave [dict remove $lower_mirror w l]]
set tx [expr {($x1+$x2)/2.0}]
set ends [list vss [list [expr {$x1-1.6}] 0] m1l [list $tx 0] l2c [list $tx 1] \
              n1l [list [expr {$x2+1.27}] 1] p2l [list [expr {$x2+2.47}] 1]]
set yb [hang [lrepeat [llength $seq] $w]]
tie hvpsd hvpsc [expr {$x1-1.6}] [expr {$yb+0.2}] [expr {$yb+0.4+[llength $seq]*($w+0.96)}]
set t [stack sg13_hv_nmos $l $x1 $yb [unitlist $seq $w {Mln {vss l2c} Mlm {vss m1l}}] $ends]
spine n1l c1 $x1 $t
set cascodes {}
foreach name $seq {lappend cascodes ${name}c}
set t [stack sg13_hv_nmos $l $x2 $yb [unitlist $cascodes $w {Mlnc {l2c p2l} Mlmc {m1l n1l}}] $ends]
spine vdd c1 $x2 $t
strap l2c $tx [lowest Mlnc] [highest Mlnc]
spine n1l c1 [expr {$x2+1.27}] [lowest Mlmc]
spine p2l c1 [expr {$x2+2.47}] [lowest Mlnc]

# Mgc and Muzc share a column with the gates on vdd.
set x 94.0
lassign [dict get $keepers Muzc] w l
set t [stack sg13_hv_nmos $l $x [hang [list 1 $w]] [list {Mgc 1 sg pg} [list Muzc $w p1z p1u]] \
           [list sg [list [expr {$x-1.27}] 1] p1z [list [expr {$x-1.87}] 1] \
                pg [list [expr {$x+1.27}] 1] p1u [list [expr {$x+2.47}] 1]]]
spine vdd c1 $x $t
spine sg c1 [expr {$x-1.27}] $at(Mgc)
spine p1z c1 [expr {$x-1.87}] $at(Muzc)
spine pg c1 [expr {$x+1.27}] $at(Mgc)
spine p1u c1 [expr {$x+2.47}] $at(Muzc)

# UPPER CLAMP, NMOS
# The pair is two units a side in a common centroid, each column's lower gate taken out at
# the bottom and run up over the column.
set xa 100.5
set xb 107.5
set w [dict get $upper_pair w]
set l [dict get $upper_pair l]
set step [expr {$w + 0.96}]
set yb [hang [list $w $w]]
set ends [list ut [list [expr {$xa-2.77}] 1] p1u [list [expr {$xa+2.77}] 1] vdd [list [expr {$xa+3.37}] 1]]
set t [stack sg13_hv_nmos $l $xa $yb [list [list Mur_0 $w ut vdd]] $ends bottom]
spine vhc c0 $xa $t
set t [stack sg13_hv_nmos $l $xa [expr {$yb+$step}] [list [list Muw_0 $w ut p1u]] $ends]
spine ea_out c1 $xa $t
spine ut c1 [expr {$xa-2.77}] $at(Mur_0)
spine vdd c1 [expr {$xa+3.37}] $at(Mur_0)
spine p1u c1 [expr {$xa+2.77}] $at(Muw_0)
set ends [list ut [list [expr {$xb-2.77}] 1] p1u [list [expr {$xb+2.77}] 1] vdd [list [expr {$xb+3.37}] 1]]
set t [stack sg13_hv_nmos $l $xb $yb [list [list Muw_1 $w ut p1u]] $ends bottom [expr {$xb+1.0}]]
spine ea_out c1 [expr {$xb+1.0}] $t
set t [stack sg13_hv_nmos $l $xb [expr {$yb+$step}] [list [list Mur_1 $w ut vdd]] $ends top [expr {$xb-1.0}]]
spine vhc c0 [expr {$xb-1.0}] $t
spine ut c1 [expr {$xb-2.77}] $at(Muw_1)
spine p1u c1 [expr {$xb+2.77}] $at(Muw_1)
spine vdd c1 [expr {$xb+3.37}] $at(Mur_1)

set x 114.0
set w [dict get $upper_out w]
set l [dict get $upper_out l]
set seq [interleave [dict remove $upper_out w l]]
set yb [hang [lrepeat [llength $seq] $w]]
tie hvpsd hvpsc [expr {$x-1.1}] [expr {$yb+0.2}] [expr {$yb+0.4+[llength $seq]*($w+0.96)}]
set t [stack sg13_hv_nmos $l $x $yb [unitlist $seq $w {Muk {vss clamp_hi} Mum {vss n2u}}] \
           [list vss [list [expr {$x-1.1}] 0] n2u [list [expr {$x+1.0}] 1] clamp_hi [list [expr {$x+1.6}] 1]]]
spine n2u c1 $x $t
spine n2u c1 [expr {$x+1.0}] [lowest Mum]
spine clamp_hi c1 [expr {$x+1.6}] [lowest Muk]

# CLAMP BIAS, LOW-VOLTAGE NMOS
# Every lv nMOS on pb is a unit in one column, more than 3 um from the thick-oxide ones, and
# n2u keeps an empty pitch beside it. Muz is a quarter unit by length.
set x 121.0
set w [dict get $pb_units w]
set l [dict get $pb_units l]
set seq [interleave [dict remove $pb_units w l]]
tie psd psc [expr {$x-2.85}] [expr {$yn+0.2}] [expr {$yn+0.4+[llength $seq]*($w+0.96)}]
set t [stack sg13_lv_nmos $l $x $yn [unitlist $seq $w {Mpd {vss pb} Mgn {vss sg} Mut {vss ut} Mub {vss n2u}}] \
           [list vss [list [expr {$x-2.85}] 0] n2u [list [expr {$x+2.77}] 1] sg [list [expr {$x+3.97}] 1] \
                pb [list [expr {$x+4.57}] 1] ut [list [expr {$x+5.17}] 1]]]
spine pb c1 $x $t
spine n2u c1 [expr {$x+2.77}] [lowest Mub]
spine sg c1 [expr {$x+3.97}] [lowest Mgn]
spine pb c1 [expr {$x+4.57}] [lowest Mpd]
spine ut c1 [expr {$x+5.17}] [lowest Mut]

lassign [dict get $keepers Muz] w l
set x [expr {127.0 + 0.85 + $l/2.0}]
set yb [hang [list $w]]
tie psd psc 127.0 [expr {$yb+0.2}] [expr {$yb+1.3}]
set t [stack sg13_lv_nmos $l $x $yb [list [list Muz $w vss p1z]] \
           [list vss {127.0 0} p1z [list [expr {$x+$l/2.0+0.77}] 1]]]
spine pb c1 $x $t
spine p1z c1 [expr {$x+$l/2.0+0.77}] $at(Muz)

# LOWER CLAMP, PMOS
# Every hv pMOS on pg is a unit in one column beside Mlp, whose sk well of the output units
# and Mlx follows. The vdd33 taps of the clamps' pMOS join on a Metal3 rail in the band, so
# that only one line drops through the channel among the nMOS lines.
set yq [expr {$yp + 1.0}]
set rail [expr {$yq + 0.5}]
set taps33 {}
rect nwell 84.0 [expr {$yp+0.5}] 94.4 [expr {$yp+24.6}]
set x 87.25
set w [dict get $pg_units w]
set l [dict get $pg_units l]
set seq [interleave [dict remove $pg_units w l]]
tap hvnsd hvnsc [expr {$x-2.05}] [expr {$yq+0.2}] [expr {$x-1.65}] [expr {$yq+0.2+[llength $seq]*($w+0.96)}]
lappend taps33 [expr {$x-1.85}]
set t [stack sg13_hv_pmos $l $x $yq [unitlist $seq $w {Mgp {vdd33 pg} Mlt {vdd33 lt} Mlb {vdd33 p2l}}] \
           [list vdd33 [list [expr {$x-1.85}] 0] lt [list [expr {$x+1.77}] 1] pg [list [expr {$x+2.37}] 1] \
                p2l [list [expr {$x+3.57}] 1]] bottom]
spine pg c1 $x $t
spine lt c1 [expr {$x+1.77}] [highest Mlt]
spine pg c1 [expr {$x+2.37}] [highest Mgp]
spine p2l c1 [expr {$x+3.57}] [highest Mlb]

set x 92.95
set w [dict get $lower_out w]
set l [dict get $lower_out l]
tap hvnsd hvnsc [expr {$x-1.55}] [expr {$yq+0.2}] [expr {$x-1.15}] [expr {$yq+1.6}]
lappend taps33 [expr {$x-1.35}]
set t [stack sg13_hv_pmos $l $x $yq [list [list Mlp $w vdd33 p2l]] \
           [list vdd33 [list [expr {$x-1.35}] 0] p2l [list [expr {$x+1.27}] 1]] bottom [expr {$x+0.3}]]
spine p2l c1 [expr {$x+0.3}] $t
spine p2l c1 [expr {$x+1.27}] $at(Mlp)

rect nwell 96.2 [expr {$yp+0.5}] 101.6 [expr {$yp+6.4}]
set x 100.05
set seq [interleave [dict remove $lower_out w l]]
tap hvnsd hvnsc [expr {$x-1.55}] [expr {$yq+0.2}] [expr {$x-1.15}] [expr {$yq+0.2+[llength $seq]*($w+0.96)}]
set t [stack sg13_hv_pmos $l $x $yq [unitlist $seq $w {Mlk {sk clamp_lo}}] \
           [list sk [list [expr {$x-1.35}] 0] clamp_lo [list [expr {$x+1.27}] 1]] bottom]
spine p2l c1 $x $t
spine clamp_lo c1 [expr {$x+1.27}] [highest Mlk]
set w [dict get $lower_switch w]
set l [dict get $lower_switch l]
set t [stack sg13_hv_pmos $l 97.6 $yq [list [list Mlx $w vdd33 sk]] \
           [list vdd33 {95.9 1} sk [list [expr {$x-1.35}] 0]] bottom]
# Mlx's gate line steps left, off the pair's tail line below.
rect m2 96.9 [expr {$t-0.1}] 97.7 [expr {$t+0.1}]
spine vdd c1 97.0 $t
strap vdd33 95.9 $rail $at(Mlx)
lappend taps33 95.9

# UPPER CLAMP, PMOS
# The 1:8 mirror shares a vdd33 well with the lower clamp's keeper Mlz.
rect nwell 103.4 [expr {$yp+0.5}] 118.7 [expr {$yp+16.2}]
set x 105.6
set w [dict get $upper_mirror w]
set l [dict get $upper_mirror l]
set seq [interleave [dict remove $upper_mirror w l]]
tap hvnsd hvnsc [expr {$x-1.55}] [expr {$yq+0.2}] [expr {$x-1.15}] [expr {$yq+0.2+[llength $seq]*($w+0.96)}]
lappend taps33 [expr {$x-1.35}]
set t [stack sg13_hv_pmos $l $x $yq [unitlist $seq $w {Muq {vdd33 n2u} Mup {vdd33 p1u}}] \
           [list vdd33 [list [expr {$x-1.35}] 0] p1u [list [expr {$x+1.27}] 1] n2u [list [expr {$x+2.47}] 1]] bottom]
spine p1u c1 $x $t
spine p1u c1 [expr {$x+1.27}] [highest Mup]
spine n2u c1 [expr {$x+2.47}] [highest Muq]

lassign [dict get $keepers Mlz] w l
set x [expr {108.9 + 0.85 + $l/2.0}]
tap hvnsd hvnsc 108.7 [expr {$yq+0.2}] 109.1 [expr {$yq+1.6}]
lappend taps33 108.9
set t [stack sg13_hv_pmos $l $x $yq [list [list Mlz $w vdd33 n1l]] \
           [list vdd33 {108.9 0} n1l [list [expr {$x+$l/2.0+0.77}] 1]] bottom]
spine pg c1 $x $t
spine n1l c1 [expr {$x+$l/2.0+0.77}] $at(Mlz)

foreach x $taps33 {
    if {$x != 95.9} {via 1 $x $rail}
    via 2 $x $rail
    pad m2 $x $rail
}
rect m3 [expr {[lindex $taps33 0]-0.1}] [expr {$rail-0.1}] [expr {[lindex $taps33 end]+0.1}] [expr {$rail+0.1}]
spine vdd33 c1 [lindex $taps33 0] $rail

# lt: the lower pair, two units a side in a common centroid
rect nwell 123.5 [expr {$yp+0.5}] 137.2 [expr {$yp+6.4}]
set w [dict get $lower_pair w]
set l [dict get $lower_pair l]
set step [expr {$w + 0.96}]
foreach {x first second} {127.2 Mlr_0 Mlw_0 134.2 Mlw_1 Mlr_1} {
    set nets {Mlw {lt n1l} Mlr {lt vss}}
    set ends [list lt [list [expr {$x-2.85}] 0] n1l [list [expr {$x+2.77}] 1] vss [list [expr {$x+3.37}] 1]]
    tap hvnsd hvnsc [expr {$x-3.05}] [expr {$yq+0.2}] [expr {$x-2.65}] [expr {$yq+0.2+2*$step}]
    via 1 [expr {$x-2.85}] [expr {$yq+0.35}]
    spine lt c1 [expr {$x-2.85}] [expr {$yq+0.35}]
    set t [stack sg13_hv_pmos $l $x $yq [list [list $first $w {*}[dict get $nets [string range $first 0 2]]]] \
               $ends bottom [expr {$x-1.0}]]
    set gate [expr {[string match Mlw* $first] ? "ea_out" : "vlc"}]
    spine $gate c1 [expr {$x-1.0}] $t
    set t [stack sg13_hv_pmos $l $x [expr {$yq+$step}] \
               [list [list $second $w {*}[dict get $nets [string range $second 0 2]]]] $ends top [expr {$x+1.0}]]
    set gate [expr {[string match Mlw* $second] ? "ea_out" : "vlc"}]
    spine $gate c1 [expr {$x+1.0}] $t
    foreach unit [list $first $second] {
        set drain [expr {[string match Mlw* $unit] ? "n1l" : "vss"}]
        set dx [expr {$drain eq "n1l" ? 2.77 : 3.37}]
        spine $drain c1 [expr {$x+$dx}] $at($unit)
    }
}

# SUBSTRATE RING
foreach {x1 y1 x2 y2} [list 0 0 $width 0.6 0 [expr {$height-0.6}] $width $height \
                           0 0 0.6 $height [expr {$width-0.6}] 0 $width $height] {
    tap psd psc $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach x [list 0.3 [expr {$width-0.3}]] {
    foreach ch {c0 c1} {
        via 1 $x [track $ch vss]
        via 2 $x [track $ch vss]
        pad m2 $x [track $ch vss]
        lappend span($ch,vss) $x
    }
}

# TRUNKS
foreach key [array names span] {
    lassign [split $key ,] ch net
    set xs [lsort -real $span($key)]
    set x1 [lindex $xs 0]
    set x2 [expr {max([lindex $xs end], $x1 + 0.8)}]
    set t [track $ch $net]
    rect m3 [expr {$x1-0.1}] [expr {$t-0.1}] [expr {$x2+0.1}] [expr {$t+0.1}]
    lappend runs($ch,$t) [list $net $x1 $x2]
}

# Nets that share a track must leave a gap, and two verticals of different nets on one layer
# must not come within a via pad's clearance.
foreach key [array names runs] {
    foreach a $runs($key) {
        foreach b $runs($key) {
            lassign $a na a1 a2
            lassign $b nb b1 b2
            if {$na ne $nb && $a1 < $b2 + 0.6 && $b1 < $a2 + 0.6} {
                puts stderr "shared track clash: $key $a / $b"
                exit 1
            }
        }
    }
}
foreach a $verticals {
    foreach b $verticals {
        lassign $a la na xa ya1 ya2
        lassign $b lb nb xb yb1 yb2
        if {$la eq $lb && $na ne $nb && abs($xa-$xb) < 0.51 && $ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} {
            puts stderr "clash: $a / $b"
            exit 1
        }
    }
}

# PORTS
foreach {net ch} {vdd c1 vdd33 c1 rd c1 bn c0 en33 c1 ea_out c1 clamp_hi c1 clamp_lo c1} {
    set x [lindex [lsort -real $span($ch,$net)] 0]
    set t [track $ch $net]
    box values [um [expr {$x-0.1}]] [um [expr {$t-0.1}]] [um [expr {$x+0.1}]] [um [expr {$t+0.1}]]
    label $net c m3
    select area label
    port make
    select clear
}
box values 0 0 [um 0.6] [um 0.6]
label vss c m1
select area label
port make
select clear

gds write laota_ea.gds
quit -noprompt
