drc off
load laota_ea
set width 87.5
set height 70.0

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

# Units are stacked upwards from base, each as {name w left_net right_net}. ends maps a net to
# {x via}, and the M1 tail of each source and drain runs out to that x, with a via there for a
# spine. Facing gate strips are joined in M1 and one tab takes the gate out.
proc stack {type l x base units ends {tab top} {tabx {}}} {
    set gx [expr {$l/2.0 - 0.02}]
    set y $base
    set strips {}
    foreach unit $units {
        lassign $unit name w left right
        set y [expr {$y + $w/2.0 + 0.37}]
        place $type $name $x $y w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0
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

# Channel tracks, bottom up, 0.6 um apart. M2 runs vertically, M3 horizontally in the
# channels, M4 crosses the bands.
set order(c0) {vdd33 vhi vdd vlo bn}
set order(c1) {vss c1 su s1 pb rd uk vdd vdd33 ea_out vgp dn vgn blk pd2 vhi pd1 x1 x2 en33}
set base(c0) 23.6
set base(c1) 42.9
set verticals {}

proc track {ch net} {
    expr {$::base($ch) + 0.6*[lsearch -exact $::order($ch) $net]}
}

proc spine {net ch x y} {
    set t [track $ch $net]
    rect m2 [expr {$x-0.1}] [expr {min($y,$t)-0.1}] [expr {$x+0.1}] [expr {max($y,$t)+0.1}]
    via 2 $x $t
    lappend ::span($ch,$net) $x
    lappend ::verticals [list m2 $net $x [expr {min($y,$t)}] [expr {max($y,$t)}]]
}

proc riser {net x y1 y2 channels} {
    rect m4 [expr {$x-0.1}] [expr {$y1-0.1}] [expr {$x+0.1}] [expr {$y2+0.1}]
    foreach ch $channels {
        via 3 $x [track $ch $net]
        lappend ::span($ch,$net) $x
    }
    lappend ::verticals [list m4 $net $x $y1 $y2]
}

# RESISTOR ARRAY
# Rut (61) and Rub (16) are 17.59 um segments interleaved with Rub spread evenly, Rld is
# eight 16.2 um segments at the left end, and a dummy on vss closes each end.
set yr 12.3
set pitch 0.98
set ua 17.59
set ul 16.2
set seq [list dummy]
for {set i 0} {$i < 8} {incr i} {lappend seq rld}
set rub {}
for {set k 0} {$k < 16} {incr k} {lappend rub [expr {int(($k+0.5)*77/16.0)}]}
for {set j 0} {$j < 77} {incr j} {lappend seq [expr {$j in $rub ? "rub" : "rut"}]}
lappend seq dummy

proc hx {i} {expr {1.6 + $i*$::pitch}}
proc hy {i end} {expr {$::yr + $end*$::head($i)}}

set chain(rut) {}; set chain(rub) {}; set chain(rld) {}
set i 0
foreach kind $seq {
    set x [hx $i]
    set l [expr {$kind eq "rld" || $i == 0 ? $ul : $ua}]
    place rhigh r$i $x $yr w 0.5 l $l nx 1 bar 0 guard 0 vias 0
    set head($i) [expr {$l/2.0 + 0.24}]
    if {$kind eq "dummy"} {
        set ring [expr {$i == 0 ? 0.3 : $width - 0.3}]
        foreach end {-1 1} {
            set y [expr {$yr + $end*$head($i)}]
            rect m1 $ring [expr {$y-0.145}] $x [expr {$y+0.145}]
        }
    } else {
        lappend chain($kind) $i
    }
    incr i
}

# Series links alternate ends. Rut and Rub links run on M3 tracks above and below the
# array, Rld links are M1 between neighbouring heads.
foreach {kind first outer} {rut 1 0.0 rub 1 0.6} {
    set end [expr {-$first}]
    set ids $chain($kind)
    for {set n 0} {$n < [llength $ids] - 1} {incr n} {
        set p [lindex $ids $n]; set q [lindex $ids [expr {$n+1}]]
        set t [expr {$yr + $end*(9.9 + $outer)}]
        foreach k [list $p $q] {
            via 1 [hx $k] [hy $k $end]
            rect m2 [expr {[hx $k]-0.1}] [hy $k $end] [expr {[hx $k]+0.1}] $t
            via 2 [hx $k] $t
        }
        rect m3 [expr {[hx $p]-0.1}] [expr {$t-0.1}] [expr {[hx $q]+0.1}] [expr {$t+0.1}]
        set end [expr {-$end}]
    }
}
set ids $chain(rld)
for {set n 0} {$n < 7} {incr n} {
    set p [lindex $ids $n]
    set end [expr {$n % 2 ? 1 : -1}]
    rect m1 [hx $p] [expr {[hy $p $end]-0.145}] [hx [expr {$p+1}]] [expr {[hy $p $end]+0.145}]
}

# terminals
foreach {net k end} [list vdd33 [lindex $chain(rut) 0] 1 \
                         vhi [lindex $chain(rub) end] 1 vdd [lindex $chain(rld) 0] 1 \
                         vlo [lindex $chain(rld) end] 1] {
    via 1 [hx $k] [hy $k $end]
    spine $net c0 [hx $k] [hy $k $end]
}
# Rut's odd count leaves its last free end at the bottom, so it rises to vhi on Metal4
set k [lindex $chain(rut) end]
set y [hy $k -1]
via 1 [hx $k] $y
via 2 [hx $k] $y
via 3 [hx $k] $y
pad m2 [hx $k] $y
pad m3 [hx $k] $y
riser vhi [hx $k] $y [track c0 vhi] {c0}
set k [lindex $chain(rub) 0]
set y [hy $k 1]
via 1 [hx $k] $y
via 2 [hx $k] $y
via 3 [hx $k] $y
pad m2 [hx $k] $y
pad m3 [hx $k] $y
riser vdd [hx $k] $y [track c1 vdd] {c0 c1}
riser vdd33 [hx [lindex $chain(rut) 0]] [track c0 vdd33] [track c1 vdd33] {c0 c1}
riser vhi 84.0 [track c0 vhi] [track c1 vhi] {c0 c1}

# LOW-VOLTAGE NMOS
set yn 27.2
set t [stack sg13_lv_nmos 4 4.8 $yn {
    {Mcl_0 2 ea_out vdd} {Mcl_1 2 ea_out vdd} {Mlo 2 vlo vgn} {Mcl_2 2 ea_out vdd} {Mcl_3 2 ea_out vdd}
} {ea_out {1.43 1} vlo {2.03 1} vgn {7.57 1} vdd {8.17 1}}]
rect m2 4.8 [expr {$t-0.1}] 7.57 [expr {$t+0.1}]
spine ea_out c1 1.43 28.57
spine vlo c0 2.03 34.49
spine vgn c1 7.57 34.49
spine vdd c1 8.17 28.57

set t [stack sg13_lv_nmos 16 18.1 $yn {
    {Mrd_0 1 rd vss} {Mrd_1 1 rd vss} {Mrc 1 c1 vss} {Mrd_2 1 rd vss} {Mrd_3 1 rd vss}
} {rd {9.33 1} c1 {8.73 1} vss {26.95 0}}]
rect m2 9.33 [expr {$t-0.1}] 18.1 [expr {$t+0.1}]
spine rd c1 9.33 28.07
spine c1 c1 8.73 31.99

tap psd psc 26.75 27.4 27.15 37.3
via 1 26.95 37.15
spine vss c1 26.95 37.15

set t [stack sg13_lv_nmos 8 36.0 $yn {
    {Ms 0.5 vss s1} {Mls 0.5 vss vlo}
} {vss {26.95 0} s1 {46.6 1} vlo {40.77 1}} bottom]
spine bn c0 36.0 $t
spine s1 c1 46.6 27.82
spine vlo c0 40.77 29.28

set t [stack sg13_lv_nmos 16 36.0 30.2 {
    {Mpd_0 0.15 vss pb} {Mur 0.15 vss su} {Mub 0.15 vss dn} {Mpd_1 0.15 vss pb}
} {vss {26.95 0} pb {44.8 1} su {45.4 1} dn {46.0 1}}]
rect m2 36.0 [expr {$t-0.1}] 44.8 [expr {$t+0.1}]
spine pb c1 44.8 30.645
spine su c1 45.4 31.755
spine dn c1 46.0 32.865

# THICK-OXIDE NMOS
set t [stack sg13_hv_nmos 1 51.7 $yn {
    {Mrcc 1 c1 pd2} {Msc 1 s1 ea_out} {Musc 1 su vgp}
} {c1 {50.43 1} s1 {49.83 1} su {49.23 1} pd2 {52.97 1} ea_out {53.57 1} vgp {54.17 1}}]
spine vdd c1 51.7 $t
foreach {net x y} {c1 50.43 28.07 s1 49.83 30.03 su 49.23 31.99 pd2 52.97 28.07 ea_out 53.57 30.03 vgp 54.17 31.99} {
    spine $net c1 $x $y
}

# Mum sits in the middle of the 1:12 array of Muk units.
set units {}
foreach n {0 1 2 M 3 4 5} {
    lappend units [expr {$n eq "M" ? {Mum 0.5 vss dn} : "Muk_$n 0.5 vss uk"}]
}
set t [stack sg13_hv_nmos 0.45 56.1 $yn $units {vss {55.0 0} dn {57.1 1} uk {57.7 1}}]
rect m2 56.1 [expr {$t-0.1}] 57.1 [expr {$t+0.1}]
set units {}
foreach n {6 7 8 9 10 11} {lappend units "Muk_$n 0.5 uk vss"}
set s [stack sg13_hv_nmos 0.45 58.7 $yn $units {uk {57.7 1} vss {59.8 0}} none]
rect m1 58.55 [expr {$s-0.08}] 58.85 [expr {$t+0.3}]
rect m1 56.1 $t 58.85 [expr {$t+0.3}]
spine dn c1 57.1 32.2
spine uk c1 57.7 27.82

foreach x {55.0 59.8} {
    tap hvpsd hvpsc [expr {$x-0.2}] 27.4 [expr {$x+0.2}] 37.9
    via 1 $x 37.75
    spine vss c1 $x 37.75
}

set t [stack sg13_hv_nmos 0.45 61.4 $yn {
    {Mbn 0.3 vss blk} {Mue 2 uk ea_out}
} {vss {59.8 0} uk {60.4 1} blk {62.4 1} ea_out {63.0 1}}]
spine vdd33 c1 61.4 $t
spine uk c1 60.4 29.83
spine blk c1 62.4 27.72
spine ea_out c1 63.0 29.83

# THICK-OXIDE PMOS, ONE WELL PER BODY NET
# vdd33: the Mp1/Mp2 mirror (ABBA) above the long Mp3
rect nwell 1.15 55.2 12.1 68.6
rect nwell 1.15 55.2 44.0 56.8
rect nwell 19.35 54.15 40.65 55.2
tap hvnsd hvnsc 1.8 55.85 2.2 67.9
via 1 2.0 56.0
spine vdd33 c1 2.0 56.0
# Mp3 reaches past the latch-up distance of the side tap, so a second tap runs under it.
tap hvnsd hvnsc 20.0 54.8 40.0 55.2
set t [stack sg13_hv_pmos 40 23.0 55.555 {{Mp3 0.15 vdd33 pb}} {vdd33 {2.0 0} pb {43.8 1}} bottom 16.5]
spine vdd c1 16.5 $t
spine pb c1 43.8 56.0
set t [stack sg13_hv_pmos 8 7.1 56.705 {
    {Mp1_0 2 vdd33 pd1} {Mp2_0 2 vdd33 x1} {Mp2_1 2 vdd33 x1} {Mp1_1 2 vdd33 pd1}
} {vdd33 {2.0 0} pd1 {11.87 1} x1 {12.47 1}}]
rect m2 7.1 [expr {$t-0.1}] 11.87 [expr {$t+0.1}]
spine pd1 c1 11.87 $t
spine x1 c1 12.47 63.995

# pd1 and x1: the cascodes, each with its source on its own well
rect nwell 13.9 58.6 20.66 61.84
tap hvnsd hvnsc 14.52 59.22 14.92 61.22
via 1 14.72 59.37
spine pd1 c1 14.72 59.37
set t [stack sg13_hv_pmos 4 17.7 58.85 {{Mp1c 2 pd1 pd2}} {pd1 {14.72 0} pd2 {20.47 1}}]
rect m2 17.7 [expr {$t-0.1}] 20.47 [expr {$t+0.1}]
spine pd2 c1 20.47 $t

rect nwell 22.46 58.6 29.18 61.84
tap hvnsd hvnsc 23.08 59.22 23.48 61.22
via 1 23.28 59.37
spine x1 c1 23.28 59.37
set t [stack sg13_hv_pmos 4 26.22 58.85 {{Mp2c 2 x1 x2}} {x1 {23.28 0} x2 {28.99 1}} bottom]
spine pd2 c1 26.22 $t
spine x2 c1 28.99 60.22

# ea_out: Mblk and Mtie share the tap between them
rect nwell 31.0 58.6 35.73 60.84
tap hvnsd hvnsc 33.17 59.22 33.57 60.22
via 1 33.37 59.72
spine ea_out c1 33.37 59.72
set t [stack sg13_hv_pmos 0.45 32.2 58.85 {{Mblk 1 x2 ea_out}} {x2 {31.2 1} ea_out {33.37 0}} bottom]
spine blk c1 32.2 $t
spine x2 c1 31.2 59.72
set t [stack sg13_hv_pmos 0.45 34.54 58.85 {{Mtie 1 ea_out vdd}} {ea_out {33.37 0} vdd {35.54 1}} bottom]
spine en33 c1 34.54 $t
spine vdd c1 35.54 59.72

# vdd
rect nwell 37.62 58.6 40.79 60.62
tap hvnsd hvnsc 38.24 59.22 38.64 60.0
via 1 38.44 59.37
spine vdd c1 38.44 59.37
set t [stack sg13_hv_pmos 0.45 39.6 58.85 {{Mbp 0.3 vdd blk}} {vdd {38.44 0} blk {40.6 1}} bottom]
spine vdd33 c1 39.6 $t
via 1 39.6 55.0
spine blk c1 40.6 59.37

# vhi: Mud and Muf (ABBA) above Mlf
rect nwell 43.5 58.6 50.66 66.05
tap hvnsd hvnsc 44.12 59.22 44.52 65.4
via 1 44.32 59.37
spine vhi c1 44.32 59.37
set t [stack sg13_hv_pmos 4 47.7 58.875 {
    {Mlf 0.25 vhi vgn} {Mud_0 0.5 vhi vgp} {Muf_0 0.5 ea_out dn} {Muf_1 0.5 ea_out dn} {Mud_1 0.5 vhi vgp}
} {vhi {44.32 0} ea_out {44.93 1} vgp {50.47 1} dn {51.07 1} vgn {51.67 1}}]
rect m2 47.7 [expr {$t-0.1}] 50.47 [expr {$t+0.1}]
spine ea_out c1 44.93 63.625
spine vgp c1 50.47 $t
spine dn c1 51.07 63.625
spine vgn c1 51.67 59.37

# LOW-VOLTAGE TIE AND ITS GATE DRIVE
# Mtl sits more than 5 um from every thick-oxide device, in its own well on ea_out.
rect nwell 54.9 58.6 58.5 61.84
tap nsd nsc 57.5 59.22 57.9 61.22
via 1 57.7 59.37
spine ea_out c1 57.7 59.37
set t [stack sg13_lv_pmos 0.13 56.0 58.85 {{Mtl 2 vdd ea_out}} {vdd {55.2 1} ea_out {57.7 0}}]
# The stack's end strip is narrower than Metal1 allows on a 0.13 um gate.
rect m1 55.85 58.6 56.15 59.08
spine vdd c1 55.2 60.22

rect nwell 60.5 58.6 64.19 60.62
tap hvnsd hvnsc 61.2 59.22 61.6 60.0
via 1 61.4 59.37
spine vdd33 c1 61.4 59.37
set s [stack sg13_hv_pmos 0.45 63.0 58.85 {{Mip 0.3 vdd33 en33b}} {vdd33 {61.4 0} en33b {64.0 1}} bottom]
spine en33 c1 63.0 $s

set g [stack sg13_hv_nmos 0.45 68.0 58.85 {
    {Min 0.3 en33b vss} {Mgu 0.3 tie_gate vhi}
} {en33b {66.9 1} tie_gate {66.3 1} vhi {69.0 1} vss {69.6 0}} bottom]
spine en33 c1 68.0 $g
spine vhi c1 69.0 60.63
set d [stack sg13_hv_nmos 2 72.5 58.85 {{Mgd 0.3 tie_gate vss}} {tie_gate {70.9 1} vss {74.8 0}}]
foreach x {69.6 74.8} {
    tap hvpsd hvpsc [expr {$x-0.2}] 59.0 [expr {$x+0.2}] 60.0
    via 1 $x 59.15
    spine vss c1 $x 59.15
}

# tie_gate and en33b join above the devices on Metal3
proc link {net y points} {
    set xs {}
    foreach {x y0} $points {
        rect m2 [expr {$x-0.1}] [expr {min($y0,$y)-0.1}] [expr {$x+0.1}] [expr {max($y0,$y)+0.1}]
        via 2 $x $y
        lappend xs $x
        lappend ::verticals [list m2 $net $x [expr {min($y0,$y)}] [expr {max($y0,$y)}]]
    }
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0]-0.1}] [expr {$y-0.1}] [expr {[lindex $xs end]+0.1}] [expr {$y+0.1}]
}
link tie_gate 64.5 [list 56.0 $t 66.3 60.63 70.9 59.37]
link en33b 65.1 [list 64.0 59.37 66.9 59.37 72.5 $d]

# SUBSTRATE RING
foreach {x1 y1 x2 y2} [list 0 0 $width 0.6 0 [expr {$height-0.6}] $width $height \
                           0 0 0.6 $height [expr {$width-0.6}] 0 $width $height] {
    tap psd psc $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach x [list 0.3 [expr {$width-0.3}]] {
    via 1 $x [track c1 vss]
    via 2 $x [track c1 vss]
    pad m2 $x [track c1 vss]
    lappend span(c1,vss) $x
}

# TRUNKS
foreach key [array names span] {
    lassign [split $key ,] ch net
    set xs [lsort -real $span($key)]
    set x1 [lindex $xs 0]
    set x2 [expr {max([lindex $xs end], $x1 + 0.8)}]
    set t [track $ch $net]
    rect m3 [expr {$x1-0.1}] [expr {$t-0.1}] [expr {$x2+0.1}] [expr {$t+0.1}]
}

# Two verticals of different nets on one layer must not come within a via pad's clearance.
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
foreach {net ch} {vdd c1 vdd33 c1 rd c1 bn c0 en33 c1 ea_out c1} {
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
