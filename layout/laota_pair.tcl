load laota_pair
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# A single cut with 0.05 um of metal on every side
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect $upper [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.1}] [expr {max($x1, $x2)}] [expr {$y + 0.1}]
}

proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}]  $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.5}] $y2  [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect m1 [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
        rect $cont [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$c - 0.17}] [expr {$d - 0.17}]
    }
}

proc pin {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    select area label
    port make
}

# DEVICES
# One 1.96/5.6 unit for the pair, replica and dummies, all in one orientation (drain at the
# left, source at the right, gate contacts along both long edges)

set unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.96 l 5.6 nf 1 guard 0 viagate 0 doports 0]
set switch [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.0 l 0.13 nf 1 guard 0 viagate 0 doports 0]

set pitch 7.4
set row_y {7.5 0.0}
set row_units {{D A B Ra B A D} {D B A Rb A B D}}
set nets {A {d1a sum_n vsp} B {d1b sum_p vsp} Ra {rd gr_n vsr} Rb {rd gr_p vsr}}

# Tracks on Metal3. Row 1 reaches its gates above and its sources and drains below, row 2 the
# reverse. d1a and d1b, and sum_n and sum_p, swap their order from row to row, so A and B
# see the same stub lengths and crossings. rd runs on both sides of vsr, so d1a and d1b also
# have the same neighbours.
set track {
    0 {gr_n 11.6 sum_p 11.1 sum_n 10.6 vsp 7.1 d1a 6.6 d1b 6.1 rd 5.6 vsr 5.1}
    1 {vsr 5.1 rd 4.6 d1a 4.1 d1b 3.6 vsp 3.1 sum_p -0.4 sum_n -0.9 gr_p -1.4}
}

# Joins are Metal2 columns outside the tap ring, A's on the left and B's mirrored on the right
set join {vsp -2.4 vsp 53.7 d1a -2.9 d1b 54.2 sum_n -3.4 sum_p 54.7}

set x_left -3.7
set x_right 55.0

for {set row 0} {$row < 2} {incr row} {
    set y0 [lindex $row_y $row]
    set tracks [dict get $track $row]
    for {set column 0} {$column < 7} {incr column} {
        set x0 [expr {$column * $pitch}]
        set kind [lindex $row_units $row $column]
        box values ${x0}um ${y0}um ${x0}um ${y0}um
        getcell $unit
        identify [format "%s_%d_%d" $kind $row $column]

        if {$kind eq "D"} {
            # Gate, source and drain to the well through a Metal1 frame, so LVS drops the unit
            rect m1 [expr {$x0 + 0.31}] [expr {$y0 + 0.07}] [expr {$x0 + 6.59}] [expr {$y0 + 0.23}]
            rect m1 [expr {$x0 + 0.31}] [expr {$y0 + 2.47}] [expr {$x0 + 6.59}] [expr {$y0 + 2.63}]
            rect m1 [expr {$x0 + 0.31}] [expr {$y0 + 0.07}] [expr {$x0 + 0.61}] [expr {$y0 + 2.63}]
            rect m1 [expr {$x0 + 6.29}] [expr {$y0 + 0.07}] [expr {$x0 + 6.59}] [expr {$y0 + 2.63}]
            if {$column == 0} {
                rect m1 -1.25 [expr {$y0 + 1.2}] [expr {$x0 + 0.61}] [expr {$y0 + 1.5}]
            } else {
                rect m1 [expr {$x0 + 6.29}] [expr {$y0 + 1.2}] 52.55 [expr {$y0 + 1.5}]
            }
            continue
        }

        lassign [dict get $nets $kind] drain gate source
        set x_drain [expr {$x0 + 0.46}]
        set x_gate [expr {$x0 + 3.45}]
        set x_source [expr {$x0 + 6.44}]
        if {$row == 0} {
            set y_contact [expr {$y0 + 0.4}]
            set y_gate [expr {$y0 + 2.55}]
        } else {
            set y_contact [expr {$y0 + 2.3}]
            set y_gate [expr {$y0 + 0.15}]
        }

        foreach {x net} [list $x_drain $drain $x_source $source] {
            set y [dict get $tracks $net]
            vwire m2 $x $y_contact $y
            via via2 m2 m3 $x $y
        }
        set y [dict get $tracks $gate]
        via via1 m1 m2 $x_gate $y_gate
        vwire m2 $x_gate $y_gate $y
        via via2 m2 m3 $x_gate $y
    }
}

# The replica's drain stubs meet across the vsr track
vwire m2 [expr {3 * $pitch + 0.46}] 4.6 5.6

# TRACKS AND JOINS

set track_list [concat [dict get $track 0] [dict get $track 1]]
foreach {net y} $track_list {
    if {$net eq "vsr"} {
        hwire m3 $y $x_left 56.2
    } else {
        hwire m3 $y $x_left $x_right
    }
}

foreach {net x} $join {
    set ys {}
    foreach {name y} $track_list {
        if {$name eq $net} {
            lappend ys $y
        }
    }
    vwire m2 $x [expr {[tcl::mathfunc::max {*}$ys] + 0.145}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    foreach y $ys {
        via via2 m2 m3 $x $y
    }
}

# REPLICA SWITCH
# In its own n-well on vdd, at the height of the vsr track

set x_switch 55.6
set y_switch 4.23
box values ${x_switch}um ${y_switch}um ${x_switch}um ${y_switch}um
getcell $switch
identify Mswr
via via2 m2 m3 [expr {$x_switch + 0.46}] 5.1
rect nwell [expr {$x_switch - 0.3}] [expr {$y_switch - 0.3}] [expr {$x_switch + 2.3}] [expr {$y_switch + 2.04}]
rect nsd [expr {$x_switch + 1.6}] [expr {$y_switch + 0.37}] [expr {$x_switch + 1.96}] [expr {$y_switch + 1.37}]
rect nsc [expr {$x_switch + 1.7}] [expr {$y_switch + 0.5}] [expr {$x_switch + 1.86}] [expr {$y_switch + 1.24}]
rect m1 [expr {$x_switch + 0.82}] [expr {$y_switch + 0.44}] [expr {$x_switch + 1.91}] [expr {$y_switch + 1.3}]
rect m1 [expr {$x_switch + 0.585}] [expr {$y_switch + 1.51}] [expr {$x_switch + 0.845}] [expr {$y_switch + 2.2}]
# The generator's lower gate pad alone is under the Metal1 area rule (M1.d)
rect m1 [expr {$x_switch + 0.585}] [expr {$y_switch - 0.2}] [expr {$x_switch + 0.845}] [expr {$y_switch + 0.23}]

# WELL AND RINGS

rect nwell -1.9 -2.8 53.2 13.0
ring nsd nsc -1.5 -2.4 52.8 12.6
ring psd psc -4.8 -4.0 59.1 14.2

# PORTS

pin vdd m1 [expr {$x_switch + 1.4}] [expr {$y_switch + 0.87}]
pin enb m1 [expr {$x_switch + 0.715}] [expr {$y_switch + 2.0}]
pin vsp m2 -2.4 5.1
pin d1a m2 -2.9 5.1
pin d1b m2 54.2 4.85
pin sum_n m2 -3.4 8.0
pin sum_p m2 54.7 8.0
pin gr_n m3 -3.6 11.6
pin gr_p m3 -3.6 -1.4
pin rd m3 54.9 5.6
pin well m1 -1.4 5.1
pin vss m1 -4.7 5.1

select top cell
gds write laota_pair
quit -noprompt
