drc off
load laota_ea
set width 132.0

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
# tab takes the gate out. A unit named gap only adds its w to the height, and the gate strips
# are joined across it.
proc stack {type l x base units ends {tab top} {tabx {}}} {
    set gx [expr {$l/2.0 - 0.02}]
    set y $base
    set strips {}
    foreach unit $units {
        lassign $unit name w left right
        if {$name eq "gap"} {
            set y [expr {$y + $w}]
            continue
        }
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

# The drain of a diode unit of length 0.5 um joined in Metal1 to the gate strip above it, on the
# drain's side (1 right, -1 left)
proc diode {x y w side} {
    set g [expr {max($w/2.0 + 0.22, 0.305)}]
    rect m1 [expr {$x + $side*0.1}] [expr {$y-0.08}] [expr {$x + $side*0.57}] [expr {$y+$g+0.08}]
}

# Channel tracks, bottom up, 0.6 um apart. M2 runs vertically, M3 horizontally in the
# channels, M4 crosses the bands. Two nets share a track where their runs do not overlap, the
# error amplifier's to the left and the clamps' to the right, the lower clamp's left of the
# upper clamp's. The clamps' gain nodes (p2l, n2u) have empty tracks on both sides, and the
# well's nets (ea_out, clamp_lo, clamp_hi) and the gain nodes' inputs (ld, uw) are at least two
# tracks away, because a coupling there is multiplied by the stage's gain and slows the clamp.
set order(c0) {vss vdd33 vhi vhc vdd vlc bn}
set order(c1) {vss ea_out vdd33 {clamp_lo clamp_hi} vdd {rd vhc} c1 {s1 p2l n2u} pd2 {pd1 ld uw}
    x1 x2 blk en33 en33b tie_gate vhi rl tie_ramp}
set base(c0) 46.95
set yn [expr {$base(c0) + 4.5}]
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

# A Metal3 jumper inside a band between two Metal2 straps of one net
proc jumper {x1 x2 y} {
    via 2 $x1 $y
    via 2 $x2 $y
    rect m3 [expr {min($x1,$x2)-0.1}] [expr {$y-0.1}] [expr {max($x1,$x2)+0.1}] [expr {$y+0.1}]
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
# Every segment is 8.5 um, the length of Rum. Three rows of 107 segments, each resistor's
# segments at the centres of equal shares of its rows and the outer rows alike, so that every
# ratio keeps across the array in both directions. A dummy on vss closes each row's ends. Each
# resistor is one series chain from its first terminal to its second, left to right along the
# top row, back along the middle row and on along the bottom row.
set segment 8.5
set pitch 0.98
set rows {39.0 24.1 8.6}
set chains {
    rut {42 41 42} vdd33 vhc
    rum {0 1 0}    vhc   vhi
    rub {11 11 11} vhi   vdd
    rlt {14 15 14} vdd   vlc
    rlb {40 39 40} vlc   vss
}

proc hx {i} {expr {4.0 + $i*$::pitch}}
proc hy {row i end} {expr {[lindex $::rows $row] + $end*($::segment/2.0 + 0.24)}}
proc ht {row end n} {expr {[lindex $::rows $row] + $end*($::segment/2.0 + 1.1 + 0.6*$n)}}

# A terminal at a head that rises to its c0 track on Metal4
proc lift {net x y} {
    via 1 $x $y
    via 2 $x $y
    via 3 $x $y
    pad m2 $x $y
    pad m3 $x $y
    riser $net $x $y [track c0 $net] {c0}
}

foreach y $rows row {0 1 2} {
    set counts {}
    foreach {kind n first last} $chains {
        if {[lindex $n $row] > 0} {lappend counts $kind [lindex $n $row]}
    }
    set seq [list dummy {*}[interleave $counts] dummy]
    set i 0
    foreach kind $seq {
        set x [hx $i]
        place rhigh r${row}_$i $x $y w 0.5 l $segment nx 1 bar 0 guard 0 vias 0
        if {$kind eq "dummy"} {
            set ring [expr {$i == 0 ? 0.3 : $width - 0.3}]
            foreach end {-1 1} {
                set yh [hy $row $i $end]
                rect m1 $ring [expr {$yh-0.145}] $x [expr {$yh+0.145}]
            }
        } else {
            lappend column($kind,$row) $i
        }
        incr i
    }
    set lastcol [expr {$i - 1}]
}

# Series links alternate ends, each resistor on its own Metal3 track above and below each row.
# A chain enters every row at the top. Between rows it turns on a Metal2 line beside the array,
# at the right end below the top row and at the left end below the middle row.
set n 0
foreach {kind count first last} $chains {
    if {$kind eq "rum"} continue
    set path {}
    foreach row {0 1 2} {
        set ids [lsort -integer $column($kind,$row)]
        if {$row == 1} {set ids [lreverse $ids]}
        set end 1
        if {$row > 0} {
            set side [expr {$row == 1 ? [hx $lastcol] + 1.0 + 0.6*$n : [hx 0] - 1.0 - 0.6*$n}]
            set from [ht [expr {$row-1}] $exit $n]
            set to [ht $row 1 $n]
            rect m3 [expr {min($xexit,$side)-0.1}] [expr {$from-0.1}] [expr {max($xexit,$side)+0.1}] [expr {$from+0.1}]
            via 2 $side $from
            strap r$kind $side $from $to
            via 2 $side $to
            set j [lindex $ids 0]
            rect m3 [expr {min([hx $j],$side)-0.1}] [expr {$to-0.1}] [expr {max([hx $j],$side)+0.1}] [expr {$to+0.1}]
            via 1 [hx $j] [hy $row $j 1]
            rect m2 [expr {[hx $j]-0.1}] [hy $row $j 1] [expr {[hx $j]+0.1}] $to
            via 2 [hx $j] $to
        }
        for {set k 0} {$k < [llength $ids] - 1} {incr k} {
            set p [lindex $ids $k]; set q [lindex $ids [expr {$k+1}]]
            set end [expr {-$end}]
            set t [ht $row $end $n]
            foreach j [list $p $q] {
                via 1 [hx $j] [hy $row $j $end]
                rect m2 [expr {[hx $j]-0.1}] [hy $row $j $end] [expr {[hx $j]+0.1}] $t
                via 2 [hx $j] $t
            }
            rect m3 [expr {[hx $p]-0.1}] [expr {$t-0.1}] [expr {[hx $q]+0.1}] [expr {$t+0.1}]
        }
        set exit [expr {-$end}]
        set xexit [hx [lindex $ids end]]
        if {$row < 2} {
            set y [hy $row [lindex $ids end] $exit]
            set t [ht $row $exit $n]
            via 1 $xexit $y
            rect m2 [expr {$xexit-0.1}] $y [expr {$xexit+0.1}] $t
            via 2 $xexit $t
        }
    }
    set j [lindex [lsort -integer $column($kind,0)] 0]
    via 1 [hx $j] [hy 0 $j 1]
    spine $first c0 [hx $j] [hy 0 $j 1]
    set terminal($kind) [hx $j]
    lift $last $xexit [hy 2 [lindex $ids end] $exit]
    set lifted($kind) $xexit
    incr n
}

# Rum is the middle row's centre segment. Its lower terminal steps one pitch aside on a track
# of its own, so that both terminals can rise on Metal4.
set j [lindex $column(rum,1) 0]
lift vhc [hx $j] [hy 1 $j 1]
set y [hy 1 $j -1]
set t [ht 1 -1 4]
via 1 [hx $j] $y
rect m2 [expr {[hx $j]-0.1}] $y [expr {[hx $j]+0.1}] $t
via 2 [hx $j] $t
rect m3 [expr {[hx $j]-0.1}] [expr {$t-0.1}] [expr {[hx [expr {$j+1}]]+0.1}] [expr {$t+0.1}]
pad m3 [hx [expr {$j+1}]] $t
via 3 [hx [expr {$j+1}]] $t
riser vhi [hx [expr {$j+1}]] $t [track c0 vhi] {c0}

riser vdd33 $terminal(rut) [track c0 vdd33] [track c1 vdd33] {c0 c1}
riser vdd 4.0 [track c0 vdd] [track c1 vdd] {c0 c1}
riser vhi 6.0 [track c0 vhi] [track c1 vhi] {c0 c1}
# vhc rises to c1 on the Metal4 of Rut's second terminal.
riser vhc $lifted(rut) [track c0 vhc] [track c1 vhc] {c1}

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
# vdd33: the Mp1/Mp2 mirror (ABBA) above the long Mrl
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
set t [stack sg13_hv_pmos 40 23.0 [expr {$yp+1.405}] {{Mrl 0.15 vdd33 rl}} {vdd33 {2.0 0} rl {44.4 1}} bottom 16.5]
spine vdd c1 16.5 $t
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

# WELL DAMPING
# Rdamp is a short row of the array's segments in an empty part of the nMOS band, linked in
# Metal1 at alternate ends, so that both of its terminals are at the top. It has no ratio to
# keep and no dummies.
set xr 34.0
set yr 64.0
set head [expr {$segment/2.0 + 0.24}]
for {set i 0} {$i < 10} {incr i} {
    set x [expr {$xr + $i*$pitch}]
    place rhigh rdamp_$i $x $yr w 0.5 l $segment nx 1 bar 0 guard 0 vias 0
    if {$i > 0} {
        set yh [expr {$yr + ($i % 2 ? -$head : $head)}]
        rect m1 [expr {$x-$pitch}] [expr {$yh-0.145}] $x [expr {$yh+0.145}]
    }
}
set yh [expr {$yr + $head}]
via 1 $xr $yh
spine ea_out c1 $xr $yh

# Cdamp sits over the resistor array, clear of the clamps, with its bottom plate on vdd. The
# plate's left edge is 0.3 um right of the vdd riser, whose via4 lands in the Metal5 margin.
# The top plate comes down through TopVia1 above the plate, and a Metal4 line rises from there
# to Rdamp's last segment. The kit's Magic generator limits cap_cmim to 30 um a side, though
# the deck allows 5625 um^2 (MIM.g), so its limits are raised here.
set side 51.6
set half [expr {$side/2.0}]
set cx [expr {4.3 + $half}]
set cy [expr {1.5 + $half}]
place cap_cmim Cdamp $cx $cy w $side l $side wmax 75 lmax 75
via 4 4.0 [expr {$cy+$half-1.5}]
set vx [expr {$xr + 9*$pitch}]
set vy [expr {$cy+$half+2.3}]
rect m6 [expr {$vx-0.82}] [expr {$cy+$half-0.4}] [expr {$vx+0.82}] [expr {$vy+0.85}]
rect m5 [expr {$vx-0.31}] [expr {$vy-0.31}] [expr {$vx+0.31}] [expr {$vy+0.31}]
rect via5 [expr {$vx-0.31}] [expr {$vy-0.31}] [expr {$vx+0.31}] [expr {$vy+0.31}]
via 4 $vx $vy
foreach n {1 2 3} {via $n $vx $yh}
pad m2 $vx $yh
pad m3 $vx $yh
riser dmp $vx $vy $yh {}

# CLAMPS
# The lower clamp fills x 77 to 106 and the upper clamp x 106 to 130. In each, the gain node's
# devices in one band sit over or under its devices in the other band, so that n2u and p2l each
# cross c1 in two straight lines joined by a short track. The nMOS hang from the channel above.
# The pMOS stand on the clamps' last track, because c1's upper tracks are the error amplifier's
# alone and end short of the clamps, and every line between the bands is shorter for it.
set yq [expr {[track c1 uw] + 1.0}]
set rail [expr {$yq + 0.5}]
set taps33 {}

# LOWER CLAMP, NMOS
# The pair is two units a side in a common centroid, all in one orientation. Each column's
# lower gate leaves at the bottom, the upper one at the top, and a gate that must reach the
# other channel runs over its column. lt collects both columns' sources and Mlt below.
set xa 90.0
set xb 98.03
set w 4
set l 4
set step [expr {$w + 0.96}]
set yb [hang [list $w $w]]
set nets {Mlw {lt ld} Mlr {lt p2l}}
set gates {Mlw ea_out Mlr vlc}
set channel {ea_out c1 vlc c0}
foreach {x bottom top btab ttab} [list $xa Mlr_0 Mlw_0 $xa $xa $xb Mlw_1 Mlr_1 [expr {$xb+1.0}] [expr {$xb-1.0}]] {
    set ends [list lt [list [expr {$x-2.77}] 1] p2l [list [expr {$x+2.77}] 1] ld [list [expr {$x+3.97}] 1]]
    set device [string range $bottom 0 2]
    set t [stack sg13_hv_nmos $l $x $yb [list [list $bottom $w {*}[dict get $nets $device]]] $ends bottom $btab]
    set gate [dict get $gates $device]
    spine $gate [dict get $channel $gate] $btab $t
    set device [string range $top 0 2]
    set t [stack sg13_hv_nmos $l $x [expr {$yb+$step}] [list [list $top $w {*}[dict get $nets $device]]] $ends top $ttab]
    set gate [dict get $gates $device]
    spine $gate [dict get $channel $gate] $ttab $t
    foreach unit [list $bottom $top] {
        set drain [lindex [dict get $nets [string range $unit 0 2]] 1]
        spine $drain c1 [expr {$x + ($drain eq "p2l" ? 2.77 : 3.97)}] $at($unit)
    }
}
tie hvpsd hvpsc [expr {$xa-3.9}] [expr {$yb+0.2}] [expr {$yb+2*$step-0.2}]
tie hvpsd hvpsc [expr {$xb+5.0}] [expr {$yb+0.2}] [expr {$yb+2*$step-0.2}]

# Mlt stands at the bottom of the band, off the pair's gate lines, with bn from c0 below.
set x 82.5
set t [stack sg13_lv_nmos 8 $x $yn {{Mlt 0.6 vss lt}} [list vss {77.5 0} lt [list [expr {$xa-2.77}] 1]] bottom]
spine bn c0 $x $t
tie psd psc 77.5 [expr {$yn+0.2}] [expr {$yn+1.3}]
set yj [expr {$yb - 1.3}]
strap lt [expr {$xa-2.77}] $at(Mlt) $at(Mlw_0)
strap lt [expr {$xb-2.77}] $yj $at(Mlr_1)
jumper [expr {$xa-2.77}] [expr {$xb-2.77}] $yj

# LOWER CLAMP, PMOS
# The threshold mirror Mlm:Mlb is one column of equal units on vdd33. The output mirror is
# the column to its right, Mlp among Mlk's units in a vdd33 island of its own between the two
# parts of the sk well, which are joined by a strap. Mlx stands in the upper part. The vdd33
# taps of the clamps' pMOS join on a Metal3 rail in the band, so that only one vdd33 line
# crosses c1 among the clamps' lines.
set x1 91.3
set w 0.5
set l 8
set seq [interleave {Mlb 1 Mlm 6}]
set top [expr {$yq + 0.2 + [llength $seq]*($w+0.96)}]
rect nwell [expr {$x1-5.67}] [expr {$yq-0.5}] [expr {$x1+4.96}] [expr {$top+0.62}]
tap hvnsd hvnsc [expr {$x1-5.05}] [expr {$yq+0.37}] [expr {$x1-4.65}] $top
lappend taps33 [list [expr {$x1-4.85}] 1]
set t [stack sg13_hv_pmos $l $x1 $yq [unitlist $seq $w {Mlm {vdd33 ld} Mlb {vdd33 p2l}}] \
           [list vdd33 [list [expr {$x1-4.85}] 0] ld [list [expr {$x1+4.77}] 1] p2l [list [expr {$x1+5.97}] 1]] bottom]
spine ld c1 $x1 $t
spine ld c1 [expr {$x1+4.77}] [highest Mlm]
spine p2l c1 [expr {$x1+5.97}] $at(Mlb_0)

set x2 [expr {$x1 + 9.5}]
set w 0.3
set l 0.5
set seq {}
foreach name [interleave {Mlp 1 Mlk 4}] {
    if {$name eq "Mlp"} {lappend seq gap Mlp gap} else {lappend seq Mlk}
}
set units {}
foreach unit [unitlist [lsearch -all -inline -not $seq gap] $w {Mlk {clamp_lo sk} Mlp {p2l vdd33}}] {
    while {[lindex $seq [llength $units]] eq "gap"} {lappend units {gap 2.2}}
    lappend units $unit
}
set t [stack sg13_hv_pmos $l $x2 $yq $units \
           [list clamp_lo [list [expr {$x2-1.27}] 1] sk [list [expr {$x2+1.35}] 0] \
                p2l [list [expr {$x2-0.45}] 0] vdd33 [list [expr {$x2+1.95}] 1]] bottom]
spine p2l c1 $x2 $t
diode $x2 $at(Mlp_0) $w -1
spine clamp_lo c1 [expr {$x2-1.27}] [highest Mlk]

# The sk well splits around Mlp's island. With two units above Mlp the upper part is shorter
# than Mlx, so it grows upwards to the 3.24 um that Mlx's well needs.
set ym $at(Mlp_0)
set below {}
set above {}
foreach name [array names at Mlk_*] {
    if {$at($name) < $ym} {lappend below $at($name)} else {lappend above $at($name)}
}
set lower [list [expr {[tcl::mathfunc::min {*}$below]-0.77}] [expr {[tcl::mathfunc::max {*}$below]+0.77}]]
set floor [expr {[tcl::mathfunc::min {*}$above]-0.77}]
set upper [list $floor [expr {max([tcl::mathfunc::max {*}$above]+0.77, $floor+3.24)}]]
set xx [expr {$x2 + 3.5}]
rect nwell [expr {$x2-1.21}] [lindex $lower 0] [expr {$x2+2.17}] [lindex $lower 1]
rect nwell [expr {$x2-1.21}] [expr {$ym-0.82}] [expr {$x2+2.17}] [expr {$ym+0.82}]
rect nwell [expr {$x2-1.21}] [lindex $upper 0] [expr {$xx+1.19}] [lindex $upper 1]
foreach part [list $lower $upper] {
    tap hvnsd hvnsc [expr {$x2+1.15}] [expr {[lindex $part 0]+0.62}] [expr {$x2+1.55}] [expr {[lindex $part 1]-0.62}]
}
tap hvnsd hvnsc [expr {$x2+1.15}] [expr {$ym-0.2}] [expr {$x2+1.55}] [expr {$ym+0.2}]
strap vdd33 [expr {$x2+1.95}] $rail $ym
lappend taps33 [list [expr {$x2+1.95}] 0]

set t [stack sg13_hv_pmos 0.45 $xx [expr {([lindex $upper 0]+[lindex $upper 1])/2.0 - 1.37}] {{Mlx 2 sk vdd33}} \
           [list sk [list [expr {$x2+1.35}] 1] vdd33 [list [expr {$xx+1.5}] 1]] bottom]
spine vdd c1 $xx $t
set y [expr {[lindex $lower 1]-0.77}]
via 1 [expr {$x2+1.35}] $y
strap sk [expr {$x2+1.35}] $y $at(Mlx)
strap vdd33 [expr {$xx+1.5}] $rail $at(Mlx)
lappend taps33 [list [expr {$xx+1.5}] 0]

# UPPER CLAMP, NMOS
# The threshold mirror Mup:Mub is one column of equal lv units, the output mirror Mum:Muk a
# column of hv units under the pair's second column, its diode joined to its gate in Metal1.
set xu 113.5
set w 0.5
set l 8
set seq [interleave {Mup 3 Mub 1}]
set yb [hang [lrepeat [llength $seq] $w]]
tie psd psc [expr {$xu-5.0}] [expr {$yb+0.2}] [expr {$yb+0.4+[llength $seq]*($w+0.96)}]
set t [stack sg13_lv_nmos $l $xu $yb [unitlist $seq $w {Mup {vss uw} Mub {vss n2u}}] \
           [list vss [list [expr {$xu-5.0}] 0] uw [list [expr {$xu+4.77}] 1] n2u [list [expr {$xu+5.97}] 1]]]
spine uw c1 $xu $t
spine uw c1 [expr {$xu+4.77}] [lowest Mup]
spine n2u c1 [expr {$xu+5.97}] $at(Mub_0)

set xa [expr {$xu + 3.2}]
set xb [expr {$xa + 7.6}]
set x [expr {$xb + 2.77}]
set w 0.3
set l 0.5
set seq [interleave {Mum 1 Muk 3}]
set yb [hang [lrepeat [llength $seq] $w]]
tie hvpsd hvpsc [expr {$x-1.1}] [expr {$yb+0.2}] [expr {$yb+0.4+[llength $seq]*($w+0.96)}]
set t [stack sg13_hv_nmos $l $x $yb [unitlist $seq $w {Muk {vss clamp_hi} Mum {vss n2u}}] \
           [list vss [list [expr {$x-1.1}] 0] clamp_hi [list [expr {$x+1.27}] 1] n2u [list [expr {$x+0.45}] 0]]]
spine n2u c1 $x $t
diode $x $at(Mum_0) $w 1
spine clamp_hi c1 [expr {$x+1.27}] [lowest Muk]

# UPPER CLAMP, PMOS
# The pair is two units a side in a common centroid in its own well on ut, all in one
# orientation, its tail Mut a column of six long units across the top of both clamps.
set w 2
set l 4
set step [expr {$w + 0.96}]
set top [expr {$yq + 0.2 + 2*$step}]
set yj [expr {$top + 1.0}]
rect nwell [expr {$xa-3.67}] [expr {$yq-0.5}] [expr {$xb+2.96}] [expr {$top+0.62}]
set nets {Muw {ut uw} Mur {ut n2u}}
set gates {Muw ea_out Mur vhc}
foreach {x bottom top_unit} [list $xa Mur_0 Muw_0 $xb Muw_1 Mur_1] {
    set ends [list ut [list [expr {$x-2.85}] 0] n2u [list [expr {$x+2.77}] 1] uw [list [expr {$x+3.97}] 1]]
    tap hvnsd hvnsc [expr {$x-3.05}] [expr {$yq+0.2}] [expr {$x-2.65}] $top
    set device [string range $bottom 0 2]
    set t [stack sg13_hv_pmos $l $x $yq [list [list $bottom $w {*}[dict get $nets $device]]] \
               $ends bottom [expr {$x-0.5}]]
    spine [dict get $gates $device] c1 [expr {$x-0.5}] $t
    set device [string range $top_unit 0 2]
    set t [stack sg13_hv_pmos $l $x [expr {$yq+$step}] [list [list $top_unit $w {*}[dict get $nets $device]]] \
               $ends top [expr {$x+0.5}]]
    spine [dict get $gates $device] c1 [expr {$x+0.5}] $t
    foreach unit [list $bottom $top_unit] {
        set drain [lindex [dict get $nets [string range $unit 0 2]] 1]
        spine $drain c1 [expr {$x + ($drain eq "n2u" ? 2.77 : 3.97)}] $at($unit)
    }
    via 1 [expr {$x-2.85}] [expr {$top-0.15}]
    strap ut [expr {$x-2.85}] [expr {$top-0.15}] $yj
}

# Mut's tap runs along its units above them, and a Metal1 line at the left end joins its
# sources to it.
set xm 108.73
set l 40
set w 0.15
set yt [expr {$yq + 16.8}]
set t [stack sg13_hv_pmos $l $xm $yt [unitlist [lrepeat 6 Mut] $w {Mut {vdd33 ut}}] \
           [list vdd33 [list [expr {$xm-20.8}] 0] ut [list [expr {$xm+20.77}] 1]] bottom 89.0]
spine vdd c1 89.0 $t
set ys [expr {[highest Mut] + 1.3}]
tap hvnsd hvnsc [expr {$xm-21.2}] [expr {$ys-0.2}] [expr {$xm+20.0}] [expr {$ys+0.2}]
rect m1 [expr {$xm-20.9}] [expr {$at(Mut_0)-0.08}] [expr {$xm-20.7}] $ys
rect nwell [expr {$xm-21.85}] [expr {$at(Mut_0)-0.77}] [expr {$xm+21.0}] [expr {$ys+0.82}]
via 1 [expr {$xm-20.8}] $ys
strap vdd33 [expr {$xm-20.8}] $rail $ys
lappend taps33 [list [expr {$xm-20.8}] 0]
strap ut [expr {$xm+20.77}] $yj [highest Mut]
jumper [expr {$xa-2.85}] [expr {$xm+20.77}] $yj
via 2 [expr {$xb-2.85}] $yj

# vdd33 rail
foreach tapx [lsort -real -index 0 $taps33] {
    lassign $tapx x v
    if {$v} {via 1 $x $rail}
    via 2 $x $rail
    pad m2 $x $rail
}
set xs [lsort -real [lmap tapx $taps33 {lindex $tapx 0}]]
rect m3 [expr {[lindex $xs 0]-0.1}] [expr {$rail-0.1}] [expr {[lindex $xs end]+0.1}] [expr {$rail+0.1}]
spine vdd33 c1 [lindex $xs 0] $rail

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
