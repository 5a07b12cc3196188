v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MAIN PAIR AND REPLICA, ONE SHARED N-WELL} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vsp}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=enb}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=sum_p}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=sum_n}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=gr_p}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=gr_n}
C {opin.sym} -300 10 0 0 {name=p8 lab=d1a}
C {opin.sym} -300 40 0 0 {name=p9 lab=d1b}
C {opin.sym} -300 70 0 0 {name=p10 lab=rd}
C {iopin.sym} -300 100 0 0 {name=p11 lab=well}
C {iopin.sym} -300 130 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1a l=5.6u w=7.84u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units of 1.96u x 5.6u, W*L 43.9 um2 for offset and flicker noise; W/L 1.4 puts the well that slow_cold and fast_hot need equally far outside the window} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vsp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sum_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d1a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1b l=5.6u w=7.84u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vsp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=sum_p}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=d1b}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1ar l=5.6u w=1.96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 1 uA regulated} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vsr}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gr_n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=rd}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M1br l=5.6u w=1.96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vsr}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=gr_p}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=rd}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mswr l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica switch, 1:4 of the main switch} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vsr}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
